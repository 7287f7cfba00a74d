"""Model include lists for the kit's combined SPICE models at the locked corners."""

import csv
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": {"process": "tt", "rescap": "nom", "rescap_file": "res_typical__cap_typical", "vdd": 1.8, "vddio": 3.3, "temp": 27},
    "ss_cold": {"process": "ss", "rescap": "high", "rescap_file": "res_high__cap_high", "vdd": 1.62, "vddio": 3.0, "temp": -40},
    "ff_hot": {"process": "ff", "rescap": "low", "rescap_file": "res_low__cap_low", "vdd": 1.98, "vddio": 3.6, "temp": 105},
}


def header(corner, mismatch=False):
    c = CORNERS[corner]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0} MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{c['process']}.spice",
        f".include {COMBINED}/continuous/parameters_res_{c['rescap']}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{c['rescap']}.spice",
    ]
    for name in ("models_global", "models_fet", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{c['process']}.spice",
        f".include {COMBINED}/rescap/{c['rescap_file']}.spice",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vddio={c['vddio']}",
    ]
    return "\n".join(lines) + "\n"


def write_table(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
