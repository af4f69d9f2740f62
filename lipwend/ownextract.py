"""Own extraction of cells with coils: coil check, Magic on the rest, the spiral model attached."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import coilcheck, magicrun, spiral
from .magicrun import ExtractError
from .layout.tech import LAYERS

K_MIN = 0.005
COIL_MODEL = "inductor2"
COIL_INDUCTOR = "L1"  # the series inductor inside the model, for K lines

MAGIC_SCRIPT = magicrun.OPEN + """extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o {cell}.magic.spice
puts "EXTRACTED {cell}"
quit -noprompt
"""

# METAL STACK FOR LABEL TRACING, bottom up, each metal with its text layer
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]
INSTANCE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+" + COIL_MODEL + r"\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}


@dataclass(frozen=True)
class CoilInstance:
    name: str
    la: str
    lb: str
    sub: str
    coil: spiral.Coil


@dataclass(frozen=True)
class PlacedCoil:
    name: str  # the schematic instance it stands for
    la: str
    lb: str
    coil: spiral.Coil  # as measured from the polygons
    x_um: float
    y_um: float  # centre of the turns
    verdict: coilcheck.Verdict


def schematic_coils(text: str) -> list[CoilInstance]:
    """inductor2 instances of a schematic netlist, w, s and d in um."""
    found = []
    for line in text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            if COIL_MODEL in line.lower() and not line.lstrip().startswith("*"):
                raise ExtractError(f"unparsed coil line: {line!r}")
            continue
        values = {}
        for key, number, unit in PARAMETER.findall(match[5]):
            if unit.lower() not in SCALE:
                raise ExtractError(f"unparsed value {key}={number}{unit} in {line!r}")
            values[key.lower()] = float(number) * SCALE[unit.lower()]
        missing = [key for key in ("w", "s", "d", "nr_r") if key not in values]
        if missing:
            raise ExtractError(f"{match[1]} lacks {', '.join(missing)}")
        # the coil check's model reads a strapped coil about 20 % off, so such a coil is refused, not misjudged
        if values.get("tm1_under", 0):
            raise ExtractError(f"{match[1]}: coils with TopMetal1 under the turns (tm1_under) are not extracted yet")
        try:
            coil = spiral.Coil(w=values["w"] * 1e6, s=values["s"] * 1e6, d=values["d"] * 1e6,
                               turns=int(round(values["nr_r"])))
        except spiral.SpiralError as error:
            raise ExtractError(f"{match[1]}: {error}") from error
        found.append(CoilInstance(match[1], match[2], match[3], match[4], coil))
    return found


def schematic_ports(text: str, cell_name: str) -> list:
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return words[2:]
    raise ExtractError(f"the schematic holds no .subckt {cell_name}")


def label_nets(layout: db.Layout, cell: db.Cell, points: dict, poly=False) -> dict:
    """Name of the labelled net under each (layer name, db.Point); None where the net has no label.

    With poly the gate poly and the contacts join the metal stack. The poly is taken without SalBlock and the
    active is left out, so that every rppd head and every diffusion strip stays a net of its own.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name in STACK:
        layers[name] = l2n.make_layer(layout.layer(*LAYERS[name]), name)
    for name in STACK[0::2]:
        layers[name + ".text"] = l2n.make_text_layer(layout.layer(*LAYERS[name + ".text"]), name + ".text")
        l2n.connect(layers[name])
        l2n.connect(layers[name], layers[name + ".text"])
    for below, cut, above in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(layers[below], layers[cut])
        l2n.connect(layers[cut], layers[above])

    if poly:
        layers["GatPoly"] = (l2n.make_layer(layout.layer(*LAYERS["GatPoly"]))
                             - l2n.make_layer(layout.layer(*LAYERS["SalBlock"])))
        l2n.register(layers["GatPoly"], "GatPoly")
        layers["Cont"] = l2n.make_layer(layout.layer(*LAYERS["Cont"]), "Cont")
        l2n.connect(layers["GatPoly"])
        l2n.connect(layers["GatPoly"], layers["Cont"])
        l2n.connect(layers["Cont"], layers["Metal1"])
    l2n.extract_netlist()

    names = {}
    for key, (layer, point) in points.items():
        net = l2n.probe_net(layers[layer], point)
        names[key] = net.name if net is not None and net.name else None
    return names


def strip_coils(layout: db.Layout, cell: db.Cell, sites: list) -> None:
    """Coil metal inside each IND region removed, the pin boxes kept as stubs."""
    cell.flatten(True)
    for site in sites:
        keep = db.Region()
        for _, polygon in site.pins.values():
            keep.insert(polygon)
        cut = site.outline - keep
        for name in ("TopMetal2", "TopVia2", "TopMetal1"):
            layer = layout.find_layer(*LAYERS[name])
            if layer is None:
                continue
            shapes = cell.shapes(layer)
            remaining = db.Region(shapes) - cut
            shapes.clear()
            shapes.insert(remaining)
    for name in ("IND", "IND.pin", "IND.text"):
        layer = layout.find_layer(*LAYERS[name])
        if layer is not None:
            cell.shapes(layer).clear()


def centre_of_turns(site: coilcheck.Site, coil: spiral.Coil):
    """Centre of the turns, um: the metal's box less the leads, on the side where the pins are."""
    box = site.tm2.bbox()
    pins = db.Region([polygon for _, polygon in site.pins.values()]).bbox().center()
    x, y = box.center().x / 1000, box.center().y / 1000
    across_x, across_y = (box.width() / 1000 - coil.outer) / 2, (box.height() / 1000 - coil.outer) / 2
    if abs(pins.x - box.center().x) > abs(pins.y - box.center().y):
        return x + (across_x if pins.x < box.center().x else -across_x), y
    return x, y + (across_y if pins.y < box.center().y else -across_y)


def coupling(placed: list[PlacedCoil]) -> list[tuple]:
    """Every pair at |k| >= K_MIN, as (name a, name b, k), by the Neumann sum over the drawn centre lines."""
    pairs = []
    for index, first in enumerate(placed):
        for second in placed[index + 1:]:
            k = spiral.coupling(first.coil, first.x_um, first.y_um, second.coil, second.x_um, second.y_um)
            if abs(k) >= K_MIN:
                pairs.append((first.name, second.name, k))
    return pairs


MAGIC_NODE = re.compile(r"^a_(n?)(\d+)_(n?)(\d+)#$")
MAGIC_UNIT_NM = 5  # Magic's internal unit in the kit's tech file, as its node names give it


def node_point(name: str):
    """Position in nm that Magic's generated node name a_X_Y# encodes (n for minus), or None."""
    match = MAGIC_NODE.match(name)
    if not match:
        return None
    x = int(match[2]) * (-1 if match[1] else 1)
    y = int(match[4]) * (-1 if match[3] else 1)
    return x * MAGIC_UNIT_NM, y * MAGIC_UNIT_NM


def floating_nodes(lines) -> set:
    """Nodes that only capacitors touch; ngspice has no DC path to them and stops on a singular matrix."""
    touched, capacitive = set(), set()
    for line in lines:
        if not line or line[0] in "*.+":
            continue
        words = [word for word in line.split()[1:] if "=" not in word]
        if line[0] in "Cc":
            capacitive.update(words[:2])
        else:
            touched.update(words)
    return capacitive - touched


def rehome_rppd_bodies(lines, inside_body, connected=()) -> list:
    """Magic gives an rppd's body a node of its own that only its parasitic capacitors touch. Each such
    capacitor is split in two halves onto the resistor's terminals, as the body's distributed RC has it.
    Floating nodes elsewhere (a metal island) are kept as Magic gives them; a body with more than one rppd
    in the cell is refused."""
    floating = {node for node in floating_nodes(lines) - set(connected)
                if node_point(node) and inside_body(node_point(node))}
    if not floating:
        return list(lines)
    resistors = [line.split() for line in lines if line and line[0] in "Xx" and " rppd " in f" {line} "]
    if len(resistors) != 1:
        raise ExtractError(f"{len(floating)} rppd body nodes and {len(resistors)} rppd devices; each body needs "
                           "its own device to take its capacitance")
    first, second = resistors[0][1:3]
    result = []
    for line in lines:
        words = line.split()
        if not line or line[0] not in "Cc" or not set(words[1:3]) & floating:
            result.append(line)
            continue
        other = words[2] if words[1] in floating else words[1]
        if other in floating:
            continue
        value = magicrun.parse_caps(line)[tuple(sorted(words[1:3]))]
        for index, terminal in enumerate((first, second)):
            if terminal != other:
                result.append(f"{words[0]}_{index} {terminal} {other} {value / 2:.6g}")
    return result


@dataclass
class Extraction:
    netlist: Path
    coupling: Path
    placed: list
    geometry: list  # (schematic instance, drawn Coil, agrees)
    magic_nets: set


def extract_cell(gds: Path, cell_name: str, schematic: Path, folder: Path, corner, probed=()) -> Extraction:
    """Our netlist of a cell with coils, in folder/<cell>.spice, and its coupling table beside it.

    The coil check holds each coil's DC resistance at the sheet resistances of corner (tt), at 27 C where
    they are given.
    """
    gds, schematic, folder = Path(gds), Path(schematic), Path(folder)
    for path in (gds, schematic):
        if not path.is_file():
            raise ExtractError(f"{path} not found")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractError(f"{gds} holds no cell {cell_name}")
    instances = schematic_coils(schematic.read_text())
    try:
        rsh_tm1, rsh_tm2 = corner.params["rsh_tm1"], corner.params["rsh_tm2"]
    except KeyError as error:
        raise ExtractError(f"corner {corner.name} has no sheet resistance {error}") from None

    # COIL CHECK
    sites = coilcheck.sites(layout, cell)
    if len(sites) != len(instances):
        raise ExtractError(f"{cell_name}: {len(sites)} IND regions drawn, {len(instances)} coils in the schematic")
    measured, verdicts = [], []
    for site in sites:
        coil = coilcheck.measure(site)
        model = spiral.dc_resistance(coil, rsh_tm2, rsh_tm1, spiral.T_NOMINAL)
        verdict = coilcheck.check(site, model, rsh_tm2, rsh_tm1)
        if not verdict.passed:
            raise ExtractError(f"{cell_name}: coil check failed at IND region {site.index} "
                               f"{site.centre}: {verdict.reason}")
        measured.append(coil)
        verdicts.append(verdict)

    # NETS AT THE PINS, ON THE LAYOUT WITHOUT COIL METAL
    strip_coils(layout, cell, sites)
    points = {}
    for site in sites:
        for terminal, (layer, polygon) in site.pins.items():
            points[(site.index, terminal)] = (layer, polygon.bbox().center())
    nets = label_nets(layout, cell, points)
    placed, geometry = [], []
    free = list(instances)
    for site, coil, verdict in zip(sites, measured, verdicts):
        la, lb = nets[(site.index, "LA")], nets[(site.index, "LB")]
        if la is None or lb is None:
            raise ExtractError(f"{cell_name}: a terminal of the coil at {site.centre} is on a net with no label")
        match = [instance for instance in free if {instance.la.upper(), instance.lb.upper()} == {la.upper(), lb.upper()}]
        if len(match) != 1:
            raise ExtractError(f"{cell_name}: the coil from {la} to {lb} matches {len(match)} schematic coils")
        instance = match[0]
        free.remove(instance)
        x, y = centre_of_turns(site, coil)
        placed.append(PlacedCoil(instance.name, la, lb, coil, x, y, verdict))
        agrees = all(math.isclose(getattr(coil, key), getattr(instance.coil, key), rel_tol=1e-3)
                     for key in ("w", "s", "d")) and coil.turns == instance.coil.turns
        geometry.append((instance, coil, agrees))

    # MAGIC ON THE REST
    folder.mkdir(parents=True, exist_ok=True)
    stripped = folder / f"{cell_name}.stripped.gds"
    layout.write(str(stripped))
    text = magicrun.run_magic(stripped, cell_name, folder / "magic", MAGIC_SCRIPT, f"{cell_name}.magic.spice")
    lines = text.splitlines()
    ports = schematic_ports(schematic.read_text(), cell_name)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {cell_name.lower()} ")]
    if len(heads) != 1:
        raise ExtractError(f"{cell_name}: Magic's netlist holds {len(heads)} .subckt {cell_name} lines, need one")
    # Magic makes every labelled net a port; the schematic's ports and order are kept, probed nets stay inside
    found = lines[heads[0]].split()[2:]
    missing = [port for port in ports if port not in found]
    if missing:
        raise ExtractError(f"{cell_name}: ports {', '.join(missing)} have no label in the layout")
    lines[heads[0]] = f".subckt {cell_name} {' '.join(ports)}"
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".ends"]
    if len(ends) != 1:
        raise ExtractError(f"{cell_name}: Magic's netlist holds {len(ends)} .ends lines, need one")
    magic_nets = set()
    for line in lines:
        if line and line[0] in "XxCcRrMm":
            magic_nets.update(word for word in line.split()[1:] if "=" not in word)
    missing = [name for name in probed if name not in magic_nets]
    if missing:
        raise ExtractError(f"{cell_name}: probed nets {', '.join(missing)} have no label in the extracted netlist")

    # RPPD BODIES: THEIR CAPACITANCE ONTO THE RESISTOR'S TERMINALS
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["PolyRes"]))).merged()
    inside = lambda point: not bodies.interacting(db.Region(db.Box(point[0], point[1], point[0] + 1,
                                                                   point[1] + 1))).is_empty()
    body = lines[heads[0] + 1:ends[0]]
    connected = set(ports) | {net for placed_coil in placed for net in (placed_coil.la, placed_coil.lb)}
    kept = rehome_rppd_bodies(body, inside, connected)
    lines = lines[:heads[0] + 1] + kept + lines[ends[0]:]
    ends = [heads[0] + 1 + len(kept)]

    # SPIRAL MODEL, OXIDE CAPACITANCE OUTSIDE IT
    added = [f"* coils by lipwend.ownextract, drawn geometry, oxide capacitance as explicit capacitors"]
    for placed_coil, (instance, coil, _) in zip(placed, geometry):
        order = (placed_coil.la, placed_coil.lb)
        half = spiral.oxide_capacitance(coil) / 2
        added.append(f"{instance.name} {order[0]} {order[1]} {instance.sub} {COIL_MODEL} w={coil.w:.6g}u "
                     f"s={coil.s:.6g}u d={coil.d:.6g}u nr_r={coil.turns} cox=0")
        added.append(f"C{instance.name}_LA {order[0]} {instance.sub} {half:.6g}")
        added.append(f"C{instance.name}_LB {order[1]} {instance.sub} {half:.6g}")
    lines[ends[0]:ends[0]] = added
    netlist = folder / f"{cell_name}.spice"
    netlist.write_text(f"* {cell_name}: own extraction by lipwend.ownextract from {gds.name}\n"
                       + "\n".join(lines) + "\n")

    # COUPLING, FOR OUR OWN BENCHES
    table = folder / f"{cell_name}.coupling"
    table.write_text("# coil pairs at |k| >= 0.005, Neumann sum over the drawn centre lines\n"
                     + "".join(f"{a} {b} {k:.5f}\n" for a, b, k in coupling(placed)))
    return Extraction(netlist, table, placed, geometry, magic_nets)
