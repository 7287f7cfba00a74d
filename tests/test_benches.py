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


def subcircuits():
    """Port lists of the subcircuits under spice/, by name."""
    ports = {}
    for path in (ROOT / "spice").glob("*.spice"):
        for line in statements(path.read_text()):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def instances(lines, cell):
    """Instance names and nodes of cell in a list of statements."""
    found = []
    for line in lines:
        fields = [f for f in line.split("$")[0].split() if "=" not in f]
        if fields and fields[0].lower().startswith("x") and fields[-1] == cell:
            found.append((fields[0], fields[1:-1]))
    return found


DECKS = sorted((ROOT / "benches").glob("*.sp"))


def test_instances_of_project_cells_have_every_port():
    ports = subcircuits()
    assert {"kolstep_output", "kolstep_mirror", "kolstep_clamp", "kolstep_core"} <= set(ports)
    sources = DECKS + sorted((ROOT / "spice").glob("*.spice"))
    checked = 0
    for path in sources:
        lines = statements(path.read_text())
        for cell, cell_ports in ports.items():
            for name, nodes in instances(lines, cell):
                assert len(nodes) == len(cell_ports), f"{path.name}: {name} has {len(nodes)} nodes, {cell} {len(cell_ports)} ports"
                checked += 1
    assert checked > 20


def test_output_stage_is_reached_at_its_pins_and_named_nets():
    ports = subcircuits()
    core = statements((ROOT / "spice" / "kolstep_core.spice").read_text())
    assert [name for name, _ in instances(core, "kolstep_output")] == ["xoutput"]
    reached = 0
    for path in DECKS:
        text = path.read_text()
        lines = statements(text)
        names = [name for name, _ in instances(lines, "kolstep_output")]
        if re.search(r"kolstep_core\.spice|kolstep\.spice", text):
            names.append("xoutput")
            assert not re.search(r"\bx(mirror|clamp)\.", text), f"{path.name} names a block of the core that the output stage now holds"
        for name in names:
            for inner in re.findall(rf"\b{name}\.([\w.{{}}$]+)", text, re.I):
                assert inner in ("wr_en_f", "wr_en_b"), f"{path.name} probes {name}.{inner} inside the output stage"
                reached += 1
    assert reached >= 10
    assert set(ports["kolstep_output"]) == {"vdd", "vddio", "vss", "iin", "imir", "wr_en", "iout"}


def test_unlisted_blocks_are_included_where_instantiated():
    for path in DECKS:
        text = path.read_text()
        lines = statements(text)
        for cell in ("kolstep_mirror", "kolstep_clamp", "kolstep_ladder", "kolstep_cascode"):
            if instances(lines, cell):
                assert f"$ROOT/spice/{cell}.spice" in text, f"{path.name} instantiates {cell} without including its schematic"


def test_mirror_bench_needs_the_output_stage_alone():
    text = (ROOT / "benches" / "mirror.sp").read_text()
    lines = statements(text)
    assert [nodes for _, nodes in instances(lines, "kolstep_output")] == [["vdd", "vddio", "0", "iin", "imir", "wr_en", "iout"]]
    assert ".include" not in text
    assert "@m." not in text and "xdut." not in text
    assert "sky130_fd_sc_hd__buf_2" in text


def test_mirror_loop_deck_cuts_the_input_at_its_only_gate():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loops", ROOT / "scripts" / "loops.py")
    loops = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loops)
    # the follower's output gin drives the input unit's gate alone, so one cut there opens the loop
    mirror = statements((ROOT / "spice" / "kolstep_mirror.spice").read_text())
    on_gin = [line.split()[0] for line in mirror if line.split()[0].startswith("x") and line.split()[2:3] == ["gin"]]
    assert on_gin == ["xmin"]
    cuts, exposed = loops.CUTS["kolstep_mirror"]
    text, count = loops.open_cell("kolstep_mirror", cuts, exposed)
    assert count == 1
    opened = statements(text)
    assert opened[0].split()[2:] == subcircuits()["kolstep_mirror"] + ["gin", "gin_gate"]
    assert [line.split()[2] for line in opened if line.startswith("xmin ")] == ["gin_gate"]
    # both decks that break the loop place their probe between gin and the cut gate
    for deck in ("mirror_loop.sp", "loop_gain.sp"):
        text = (ROOT / "benches" / deck).read_text()
        assert "$ROOT/build/loops/kolstep_mirror_open.spice" in text
        found = instances(statements(text), "kolstep_mirror_open")
        assert len(found) == 1 and len(found[0][1]) == len(opened[0].split()) - 2
        y, x = found[0][1][-2:]
        assert re.search(rf"^vp\w* {x} {y} dc 0 ac 0$", "\n".join(statements(text)), re.M)
