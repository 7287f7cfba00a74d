#!/usr/bin/env python3
"""Write delay and slew tables of the switch driver stages against load capacitance."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LOADS_FF = [2, 5, 10, 20, 50]
INPUT_SLEW_PS = 50

# stage name: (devices with the input at "a" and the output at "y", pfet width, nfet width)
STAGES = {
    "inv_in": (1.0, 0.5),
    "pass_gate": (1.0, 0.5),
    "inv_out": (2.0, 0.42),
}

COLUMNS = ["stage", "wp_um", "wn_um", "cload_ff", "delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps"]


def device(name, drain, gate, source, body, kind, width):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width} l=0.15 nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}\n")


def stage_netlist(stage, wp, wn):
    if stage == "pass_gate":
        return (device("xn", "y", "vdd", "a", "0", "nfet_01v8", wn)
                + device("xp", "y", "0", "a", "vdd", "pfet_01v8", wp))
    return (device("xp", "y", "a", "vdd", "vdd", "pfet_01v8", wp)
            + device("xn", "y", "a", "0", "0", "nfet_01v8", wn))


def deck(corner, stage, wp, wn, cload_ff):
    vdd = kit.CORNERS[corner]["vdd"]
    slew = INPUT_SLEW_PS / 0.6  # 20-80 % slew to a full ramp
    inverting = stage != "pass_gate"
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    # input driven by a minimum inverter from a ramp, so the edge has a real source impedance
    return (
        f"* driver stage {stage} {corner} {cload_ff} fF\n"
        + kit.header(corner)
        + "vdd vdd 0 {vdd}\n"
        + f"vin src 0 pwl(0 0 1n 0 {1 + slew * 1e-3:.4f}n {vdd} 3n {vdd} {3 + slew * 1e-3:.4f}n 0)\n"
        + device("xdp", "a", "srcb", "vdd", "vdd", "pfet_01v8", 2.0)
        + device("xdn", "a", "srcb", "0", "0", "nfet_01v8", 1.0)
        + device("xsp", "srcb", "src", "vdd", "vdd", "pfet_01v8", 2.0)
        + device("xsn", "srcb", "src", "0", "0", "nfet_01v8", 1.0)
        + stage_netlist(stage, wp, wn)
        + f"cload y 0 {cload_ff}f\n"
        + ".save v(a) v(y)\n"
        + ".control\nset num_threads=1\n"
        + "tran 1p 5n\n"
        + (f"meas tran d_fall trig v(a) val={half} rise=1 targ v(y) val={half} fall=1\n"
           f"meas tran d_rise trig v(a) val={half} fall=1 targ v(y) val={half} rise=1\n" if inverting else
           f"meas tran d_rise trig v(a) val={half} rise=1 targ v(y) val={half} rise=1\n"
           f"meas tran d_fall trig v(a) val={half} fall=1 targ v(y) val={half} fall=1\n")
        + f"meas tran s_rise trig v(y) val={low} rise=1 targ v(y) val={high} rise=1\n"
        + f"meas tran s_fall trig v(y) val={high} fall=1 targ v(y) val={low} fall=1\n"
        + 'echo "result $&d_rise $&d_fall $&s_rise $&s_fall"\n'
        + ".endc\n.end\n"
    )


def measure(corner, stage, wp, wn, cload_ff, workdir):
    path = Path(workdir) / "stage.sp"
    path.write_text(deck(corner, stage, wp, wn, cload_ff))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    results = [line for line in run.stdout.splitlines() if line.startswith("result ")]
    if run.returncode != 0 or len(results) != 1 or "failed" in run.stdout:
        raise RuntimeError(f"driver_delay: {stage} {corner} {cload_ff} fF did not measure:\n{run.stdout[-1500:]}")
    values = [float(x) * 1e12 for x in results[0].split()[1:]]
    if len(values) != 4 or min(values) <= 0:
        raise RuntimeError(f"driver_delay: bad values {values} for {stage} {corner} {cload_ff} fF")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as workdir:
        for corner in args.corners:
            rows = []
            for stage, (wp, wn) in STAGES.items():
                for cload in LOADS_FF:
                    rise, fall, slew_rise, slew_fall = measure(corner, stage, wp, wn, cload, workdir)
                    rows.append([stage, wp, wn, cload, f"{rise:.1f}", f"{fall:.1f}", f"{slew_rise:.1f}", f"{slew_fall:.1f}"])
            target = out / f"driver_delay_{corner}.csv"
            kit.write_table(target, COLUMNS, rows)
            print(f"driver_delay: wrote {len(rows)} rows to {target}")


if __name__ == "__main__":
    main()
