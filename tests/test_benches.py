import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def statements(text):
    """SPICE lines with their continuations joined, comments and control blocks left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return [" ".join(line.split()) for line in lines]


def test_linearity_deck_wires_the_core():
    core = statements((ROOT / "spice" / "kolstep_core.spice").read_text())
    deck = set(statements((ROOT / "benches" / "linearity.sp").read_text()))
    body = [line for line in core if not line.startswith(".")]
    assert body
    for line in body:
        expected = re.sub(r"\bvss\b", "0", line)
        if expected.startswith("xarray "):
            expected = re.sub(r"\bb([pn])(\d)\b", r"g\1\2", expected)
        assert expected in deck, f"linearity deck lacks: {expected}"
