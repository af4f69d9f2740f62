import math
from pathlib import Path

import klayout.db as db
import pytest

from lipwend import coilcheck, corners, ngspice, ownextract, spiral, stagesize
from lipwend.magicrun import ExtractError
from lipwend.ownextract import K_MIN, extract_cell, schematic_coils
from lipwend.layout import tech
from lipwend.layout.coil import draw_coil
from lipwend.spiral import Coil

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ownextract"
LIB = ROOT / "models" / "spiral.lib"
GDS = ROOT / "build" / "gds" / "pa35_output.gds"
SCHEMATIC = ROOT / "design" / "pa35" / "pa35_output.spice"
PAIR_COIL = Coil(6, 2, 60, 3)  # outer 104 um
TYPICAL = next(corner for corner in corners.load_corners(ROOT / "signoff" / "pa35.limits.toml") if corner.name == "tt")


def near(expected, rel):
    return pytest.approx(expected, rel=rel, abs=0)


def committed_gds():
    if not GDS.is_file():
        pytest.fail(f"{GDS.relative_to(ROOT)} not found; run make extract first (make test does)")
    return GDS


@pytest.fixture(scope="module")
def pa35(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pa35")
    return extract_cell(committed_gds(), "pa35_output", SCHEMATIC, folder, TYPICAL, probed=("D", "X"))


def pair(folder, pitch_um, turns=3, probed=()):
    """Two equal coils side by side in one cell, pins A B and C D, and a schematic naming them XL1 and XL2."""
    layout = tech.new_layout()
    canvas = tech.Canvas(layout, layout.create_cell("pair"))
    draw_coil(canvas, PAIR_COIL, 0, 0, 10, pins=("A", "B"))
    draw_coil(canvas, PAIR_COIL, round(pitch_um * 1000), 0, 10, pins=("C", "D"))
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "pair.gds"
    layout.write(str(gds))
    schematic = folder / "pair.spice"
    schematic.write_text(".subckt pair A B C D\n"
                         f"XL1 A B VSS inductor2 w=6u s=2u d=60u nr_r={turns}\n"
                         "XL2 C D VSS inductor2 w=6u s=2u d=60u nr_r=3\n"
                         ".ends\n")
    return extract_cell(gds, "pair", schematic, folder / "out", TYPICAL, probed)


def pairs(table):
    rows = [line.split() for line in table.read_text().splitlines() if not line.startswith("#")]
    return {tuple(sorted((a, b))): float(k) for a, b, k in rows}


# SCHEMATIC COILS
def test_committed_schematic_coils():
    found = {coil.name: coil for coil in schematic_coils(SCHEMATIC.read_text())}
    assert set(found) == {"XLFEED", "XLSERIES"}
    assert (found["XLFEED"].la, found["XLFEED"].lb, found["XLFEED"].sub) == ("VDD", "D", "VSS")
    sized = stagesize.read_sizing(SCHEMATIC.parent / "sizing.toml")["output"]
    for name, instance in (("feed", "XLFEED"), ("series", "XLSERIES")):
        coil = found[instance].coil
        assert (coil.w, coil.s, coil.d, coil.turns) == (
            near(sized[f"{name}_w_um"], 1e-9), near(sized[f"{name}_s_um"], 1e-9), near(sized[f"{name}_d_um"], 1e-9),
            sized[f"{name}_turns"])


@pytest.mark.parametrize("case, message", [("garbled_coil", "unparsed coil line"), ("no_turns", "lacks nr_r"),
                                           ("bad_unit", "unparsed value")])
def test_garbled_coil_line_refused(case, message):
    with pytest.raises(ExtractError, match=message):
        schematic_coils((CASES / f"{case}.spice").read_text())


@pytest.mark.xfail(strict=True, reason=(
    "a strapped coil (tm1_under) is refused by schematic_coils, because the coil check's model reads it about "
    "20 % off, and measure() cannot tell a strapped coil"))
def test_strapped_coil_kept():
    [found] = schematic_coils((CASES / "strapped.spice").read_text())
    assert found.coil.tm1_under


# OXIDE CAPACITANCE COUNTED ONCE
def capacitance_deck(netlist, instances):
    """Each coil of the schematic at cox=1 beside its extracted lines, both ends of each driven alike."""
    lines = ["* coil capacitance to ground, schematic against extracted", f".include {LIB}",
             f".param rsh_tm1={TYPICAL.params['rsh_tm1']} rsh_tm2={TYPICAL.params['rsh_tm2']}"]
    nodes = []
    for instance in instances:
        name, coil = instance.name.lower(), instance.coil
        lines.append(f"xs_{name} s_{name}_la s_{name}_lb 0 inductor2 w={coil.w:.6g}u s={coil.s:.6g}u "
                     f"d={coil.d:.6g}u nr_r={coil.turns} cox=1")
        [model] = [line.split() for line in netlist if line.split()[:1] == [instance.name]]
        rename = {model[1]: f"e_{name}_la", model[2]: f"e_{name}_lb", model[3]: "0"}
        lines.append(" ".join(["xe_" + name] + [rename[node] for node in model[1:4]] + model[4:]))
        for end in ("LA", "LB"):
            [cap] = [line.split() for line in netlist if line.split()[:1] == [f"C{instance.name}_{end}"]]
            lines.append(" ".join([f"ce_{name}_{end.lower()}", rename[cap[1]], rename[cap[2]], cap[3]]))
        nodes += [f"{side}_{name}_{end}" for side in ("s", "e") for end in ("la", "lb")]
    lines += [f"v{node} {node} 0 dc 0 ac 1" for node in nodes]
    lines += [".control", "set numdgt=12", "ac lin 1 1e9 1e9"]
    lines += [f"let c_{node} = imag(-i(v{node})) / (2 * 3.14159265358979 * 1e9)" for node in nodes]
    lines += ["print " + " ".join(f"c_{node}" for node in nodes), ".endc", ".end", ""]
    return "\n".join(lines), [f"c_{node}" for node in nodes]


def test_oxide_capacitance_counted_once(pa35, tmp_path):
    netlist = pa35.netlist.read_text().splitlines()
    instances = schematic_coils(SCHEMATIC.read_text())
    for instance in instances:
        [line] = [line for line in netlist if line.split()[:1] == [instance.name]]
        assert line.endswith(" cox=0")
        assert sum(line.startswith(f"C{instance.name}_L") for line in netlist) == 2

    deck, names = capacitance_deck(netlist, instances)
    values = ngspice.run(deck, tmp_path / "cox", expect=names)
    for instance in instances:
        half = spiral.oxide_capacitance(instance.coil) / 2
        for end in ("la", "lb"):
            schematic = values[f"c_s_{instance.name.lower()}_{end}"]
            assert schematic == near(half, rel=1e-3)
            assert values[f"c_e_{instance.name.lower()}_{end}"] == near(schematic, rel=0.05)


# COUPLING
def test_committed_pair_coupling(pa35):
    layout = db.Layout()
    layout.read(str(committed_gds()))
    centres = {}
    for site in coilcheck.sites(layout, layout.cell("pa35_output")):
        centre = site.outline.bbox().center()
        centres[coilcheck.measure(site).turns] = (centre.x / 1000, centre.y / 1000)
    feed, series = (instance.coil for instance in schematic_coils(SCHEMATIC.read_text()))
    assert feed.turns != series.turns
    expected = spiral.coupling(feed, *centres[feed.turns], series, *centres[series.turns])
    assert abs(expected) >= K_MIN
    assert pairs(pa35.coupling) == {("XLFEED", "XLSERIES"): pytest.approx(expected, abs=1e-5)}


def test_close_pair_coupled_far_pair_not(tmp_path):
    close = pair(tmp_path / "close", 120)
    expected = spiral.coupling(PAIR_COIL, 0, 0, PAIR_COIL, 120, 0)
    assert abs(expected) >= K_MIN
    assert pairs(close.coupling) == {("XL1", "XL2"): pytest.approx(expected, abs=1e-5)}

    far = pair(tmp_path / "far", 320)
    assert abs(spiral.coupling(PAIR_COIL, 0, 0, PAIR_COIL, 320, 0)) < K_MIN
    assert pairs(far.coupling) == {}


# FAILURES
def test_probed_net_without_label_fails(tmp_path):
    with pytest.raises(ExtractError, match="NOLABEL"):
        pair(tmp_path, 320, probed=("A", "NOLABEL"))


def test_fewer_schematic_coils_than_ind_regions_fails(tmp_path):
    schematic = tmp_path / "pa35_output.spice"
    schematic.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                                   if not line.startswith("XLSERIES")) + "\n")
    with pytest.raises(ExtractError, match="2 IND regions drawn, 1 coils"):
        extract_cell(committed_gds(), "pa35_output", schematic, tmp_path / "out", TYPICAL)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ExtractError, match="not found"):
        extract_cell(tmp_path / "none.gds", "pa35_output", SCHEMATIC, tmp_path / "out", TYPICAL)


# LABEL TRACING THROUGH POLY
def poly_resistor():
    """A poly strip whose middle is under SalBlock, a contacted head at each end on Metal1 A and B."""
    layout = tech.new_layout()
    top = layout.create_cell("rppd")

    def draw(name, box):
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

    draw("GatPoly", db.Box(0, 0, 10000, 500))
    draw("SalBlock", db.Box(2000, -200, 8000, 700))
    for name, left in (("A", 0), ("B", 9500)):
        draw("Cont", db.Box(left + 170, 170, left + 330, 330))
        draw("Metal1", db.Box(left, 0, left + 500, 500))
        top.shapes(layout.layer(*tech.LAYERS["Metal1.text"])).insert(db.Text(name, db.Trans(left + 250, 250)))
    return layout, top


def test_poly_heads_apart_under_salblock():
    layout, top = poly_resistor()
    points = {"left": ("GatPoly", db.Point(1000, 250)), "right": ("GatPoly", db.Point(9000, 250)),
              "body": ("Metal1", db.Point(5000, 250))}
    assert ownextract.label_nets(layout, top, points, poly=True) == {"left": "A", "right": "B", "body": None}


# DRAWN UNLIKE THE SCHEMATIC
def test_drawn_unlike_schematic_reported(tmp_path):
    result = pair(tmp_path, 320, turns=4)
    agrees = {instance.name: (drawn.turns, ok) for instance, drawn, ok in result.geometry}
    assert agrees == {"XL1": (3, False), "XL2": (3, True)}
    netlist = result.netlist.read_text().splitlines()
    assert "XL1 A B VSS inductor2 w=6u s=2u d=60u nr_r=3 cox=0" in netlist
    assert math.isclose(float(next(line for line in netlist if line.startswith("CXL1_LA")).split()[3]),
                        spiral.oxide_capacitance(PAIR_COIL) / 2, rel_tol=1e-5)


# RPPD BODY NODES

BODY_LINES = [
    "X1 VB.t0 G.t0 VSS rppd l=1u w=2u",
    "X2 D G VSS VSS sg13_lv_nmos w=2u l=0.13u",
    "C1 a_n4897_909# VSS 0.26f",
    "C2 a_n4897_909# D 0.08f",
    "C3 a_n4897_909# G.t0 0.05f",
    "C4 RFIN VSS 1f",
]


def test_node_point_reads_magic_names():
    assert ownextract.node_point("a_n4897_909#") == (-4897 * 5, 909 * 5)
    assert ownextract.node_point("a_12_n3#") == (60, -15)
    assert ownextract.node_point("VB.t0") is None


def test_rppd_body_capacitance_goes_half_to_each_terminal():
    lines = ownextract.rehome_rppd_bodies(BODY_LINES, lambda point: True, connected={"RFIN"})
    assert "C1_0 VB.t0 VSS 1.3e-16" in lines and "C1_1 G.t0 VSS 1.3e-16" in lines
    assert "C2_0 VB.t0 D 4e-17" in lines and "C2_1 G.t0 D 4e-17" in lines
    assert not any("a_n4897_909#" in line for line in lines)
    # the body's capacitance to one terminal lands between the two terminals, half of it
    assert "C3_0 VB.t0 G.t0 2.5e-17" in lines and not any(line.startswith("C3_1") for line in lines)
    assert "C4 RFIN VSS 1f" in lines


def test_netlist_without_floating_nodes_is_unchanged():
    lines = [line for line in BODY_LINES if "a_n4897" not in line]
    assert ownextract.rehome_rppd_bodies(lines, lambda point: False, connected={"RFIN"}) == lines


def test_floating_node_outside_every_body_is_kept():
    assert ownextract.rehome_rppd_bodies(BODY_LINES, lambda point: False, connected={"RFIN"}) == BODY_LINES
    # a port is never taken for a body, even where the predicate would say so
    lines = ownextract.rehome_rppd_bodies(BODY_LINES, lambda point: True)
    assert "C4 RFIN VSS 1f" in lines


def test_body_node_with_two_resistors_is_refused():
    lines = BODY_LINES + ["X3 VB G VSS rppd l=1u w=2u"]
    with pytest.raises(ownextract.ExtractError, match="2 rppd devices"):
        ownextract.rehome_rppd_bodies(lines, lambda point: True, connected={"RFIN"})


def test_garbled_body_capacitance_is_refused():
    lines = [line.replace("0.26f", "lots") for line in BODY_LINES]
    with pytest.raises(ownextract.ExtractError, match="unparsed capacitor line"):
        ownextract.rehome_rppd_bodies(lines, lambda point: True, connected={"RFIN"})
