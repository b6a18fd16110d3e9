"""Draws danaif_core from its netlist, with Magic's kit devices in matched rows and straight straps."""

import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

CELL = "danaif_core"
ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / f"{CELL}.spice"
WORK = ROOT / "build" / "layout"
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
MINIMUM = {NFET: (0.42, 0.15), PFET: (0.42, 0.15), MIM: (2.0, 2.0)}
MIM_MAXIMUM = 30.0
SUPPLY = {NFET: "vss", PFET: "vdd"}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
LABEL_TYPE = 5
# cut, the metals below and above, and the square pad drawn on both
VIAS = {"via1": (0.15, "met1", "met2", 0.32), "via2": (0.2, "met2", "met3", 0.37), "via3": (0.2, "met3", "met4", 0.38)}

# Placement groups by instance-name prefix, the longest match winning. The n-channel rows stack down
# from the n-well in this order, each followed by the tails that feed it, and the p-channel rows stack
# up in it. Rows on y come first, so that each tank trunk spans only its own rows.
GROUPS = [
    ("XMGY", "pair"),       # common-mode conductance on y, a diode pair beside a cross-coupled pair
    ("XMA", "pair"),        # gyrator, x to y
    ("XMB", "pair"),        # gyrator, y crossed back to x
    ("XML", "pair"),        # loss element
    ("XMGX", "pair"),       # common-mode conductance on x
    ("XMN", "quad"),        # negative resistor
    ("XMT", "single"),      # tails
    ("XMSW", "single"),     # mode switch
    ("XMP", "mirrored"),    # fixed loads
    ("XMS", "mirrored"),    # steered loads
    ("XC", "capacitors"),   # tank capacitors
]

GRID = 0.005
STRAP = 0.37            # met2 strap height, the via2 pad
STRAP_PITCH = 0.51      # strap height plus met2 spacing
ROW_GAP = 0.6
TRUNK_WIDTH = {"vss": 0.8, "vdd": 0.8}   # signal trunks 0.4, as fringe is most of their capacitance
TRUNK_PITCH = 1.4
AXIS_GAP = 1.5          # first trunk off the axis
BLOCK_GAP = 2.0
WIDE_FINGER = 4.0


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def layer(name):
    if name not in LAYERS:
        raise LayoutError(f"unknown layer '{name}' (known: {', '.join(LAYERS)})")
    return LAYERS[name]


# netlist

@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    nf: int = 1

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def finger(self):
        return snap(self.w / self.nf)


def read_netlist(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == CELL:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends":
            inside = False
        elif not inside:
            continue
        elif head.startswith("cw"):
            continue  # estimated wire loads, replaced by the drawn wires
        elif head.startswith("x"):
            params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            plain = [word for word in words[1:] if "=" not in word]
            nets, model = plain[:-1], plain[-1]
            if model not in MINIMUM:
                raise LayoutError(f"{words[0]}: no drawn form for model {model}")
            devices.append(Device(words[0], model, nets, float(params["w"]), float(params["l"]), int(params.get("nf", 1))))
        else:
            raise LayoutError(f"{words[0]}: an ideal element has no drawn form")
    if ports is None:
        raise LayoutError(f"no .subckt {CELL} in {path}")
    return ports, devices


def check_sizes(devices):
    for device in devices:
        width, length = MINIMUM[device.model]
        size, what = (device.w, "W") if device.model == MIM else (device.finger, "W/nf")
        if size < width or device.l < length:
            raise LayoutError(f"{device.name}: {what}={size:g} L={device.l:g} is below the kit's minimum {width:g}/{length:g}")
        if device.model == MIM and max(device.w, device.l) > MIM_MAXIMUM:
            raise LayoutError(f"{device.name}: a MIM side over {MIM_MAXIMUM:g} um must be split in the netlist")
        if device.model != MIM and device.nets[3] != SUPPLY[device.model]:
            raise LayoutError(f"{device.name}: body on {device.nets[3]}, but every guard ring is tied to {SUPPLY[device.model]}")


# placement groups

@dataclass
class Group:
    kind: str       # single, pair, quad, mirrored, capacitors
    devices: list


def image_of(nets, sided):
    return [sided.get(net, net) for net in nets]


def left_first(pair, sided):
    """The device on the p nets goes left."""
    first = next(net for net in pair[0].nets if net in sided)
    return pair if first.endswith("p") else pair[::-1]


def role(device):
    matches = [(prefix, kind) for prefix, kind in GROUPS if device.name.upper().startswith(prefix)]
    if not matches:
        raise LayoutError(f"{device.name}: no placement group in GROUPS matches it")
    return max(matches, key=lambda match: len(match[0]))


def grouped(devices, sided):
    """The groups in table order. Partners are the devices whose nets mirror each other, p for n."""
    taken, groups = set(), []
    for prefix, kind in GROUPS:
        for device in devices:
            if device.name in taken or role(device) != (prefix, kind):
                continue
            image = image_of(device.nets, sided)
            if kind == "single":
                if image != device.nets:
                    raise LayoutError(f"{device.name}: a single row sits on the axis, so its nets must be their own mirror")
                taken.add(device.name)
                groups.append(Group(kind, [device]))
                continue
            partners = [other for other in devices if other.name not in taken and other is not device
                        and other.nets == image and role(other) == (prefix, kind)
                        and (other.model, other.w, other.l, other.nf) == (device.model, device.w, device.l, device.nf)]
            if not partners:
                raise LayoutError(f"{device.name}: no device of the same size mirrors it, so it has no symmetric place")
            first, second = pair = left_first([device, partners[0]], sided)
            taken |= {first.name, second.name}
            crossed = first.gate == second.drain and second.gate == first.drain
            if kind in ("pair", "quad") and first.source != second.source:
                raise LayoutError(f"{first.name} and {second.name} share no source, so they can't be interleaved")
            if kind == "quad" and (not crossed or first.nf % 2):
                raise LayoutError(f"{first.name} and {second.name}: a quad needs a cross-coupled pair with even nf")
            if (kind == "capacitors") != (device.model == MIM):
                raise LayoutError(f"{device.name}: {device.model} can't be placed as {kind}")
            groups.append(Group(kind, pair))
    return groups


# finger patterns: a gate net for every finger and a net for every diffusion strip

def single(device):
    strips = [device.source if index % 2 == 0 else device.drain for index in range(device.nf + 1)]
    return [device.gate] * device.nf, strips


def interleaved(first, second, count):
    """count fingers of each, drains apart, sharing the source strips, with a dummy at both ends
    where the row ends on its source."""
    units = [(first, 2), (second, 2)] * (count // 2)
    if count % 2:
        units = [(first, 1)] + [(second, 2), (first, 2)] * (count // 2) + [(second, 1)]
    source = first.source
    strips = [source if units[0][1] == 2 else first.drain]
    gates = []
    for device, size in units:
        for _ in range(size):
            gates.append(device.gate)
            strips.append(device.drain if strips[-1] == source else source)
    # An odd count ends on the drains. A dummy there would hang its gate and junction on a tank
    # node, about 15 fF each, so such rows (the quad's halves, the conductance pairs) go without.
    if strips[0] != source:
        return gates, strips
    # The dummies take the source on every terminal, so LVS drops them.
    return [source] + gates + [source], [source] + strips + [source]


# Magic's devices

def generate(kinds):
    """Runs Magic's device generator once for every distinct device and reads the cells back."""
    WORK.mkdir(parents=True, exist_ok=True)
    script = []
    for name, (model, params) in kinds.items():
        settings = " ".join(f"dict set p {key} {value};" for key, value in params.items())
        script.append(f"load {name}\nbox 0 0 0 0\nset p [sky130::{model}_defaults]\n{settings}\n"
                      f"magic::gencell sky130::{model} device {{*}}$p\ngds write {name}.gds\n")
    (WORK / "devices.tcl").write_text("".join(script) + "quit -noprompt\n")
    for old in WORK.glob("*.gds"):
        old.unlink()
    rc = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "devices.tcl"], cwd=WORK,
                         capture_output=True, text=True, timeout=600)
    (WORK / "devices.log").write_text(run.stdout + run.stderr)
    cells = {}
    for name in kinds:
        path = WORK / f"{name}.gds"
        if not path.exists():
            raise LayoutError(f"Magic made no {name}; see {WORK / 'devices.log'}")
        leaves = [cell for cell in gdstk.read_gds(str(path)).cells if not cell.references]
        if len(leaves) != 1:
            raise LayoutError(f"{path} holds {len(leaves)} device cells, expected one")
        # Each device's own boundary layer only makes Magic warn when the cell is flattened.
        leaves[0].filter([(235, 4)])
        leaves[0].name = name
        cells[name] = leaves[0]
    return cells


def device_kind(device, fingers):
    if device.model == MIM:
        return f"mim_w{device.w:g}_l{device.l:g}".replace(".", "p"), (MIM, {"w": device.w, "l": device.l})
    name = f"{device.model.split('__')[1]}_w{device.finger:g}_l{device.l:g}_nf{fingers}".replace(".", "p")
    # Contacts and metal on half of a wide finger: full-length strips add about 20 fF at each x node
    # through their sidewalls, and the straps need no more.
    cover = 50 if device.finger >= WIDE_FINGER else 100
    return name, (device.model, {"w": device.finger, "l": device.l, "nf": fingers, "guard": 1,
                                 "viagt": 100, "viagb": 100, "viasrc": cover, "viadrn": cover})


def boxes(cell, name):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer(name):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


@dataclass
class Shape:
    """A device's fingers, strips, gate pads and guard ring sides, in its own frame."""
    cell: gdstk.Cell
    diff: tuple = None
    fingers: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    pads: dict = field(default_factory=dict)     # side: {finger index: met1 box}
    ring: dict = field(default_factory=dict)     # side: met1 box
    box: tuple = None


def mos_shape(cell, fingers):
    shape = Shape(cell)
    (x0, y0), (x1, y1) = cell.bounding_box()
    shape.box = (x0, y0, x1, y1)
    diff = boxes(cell, "diff")
    if len(diff) != 1:
        raise LayoutError(f"{cell.name}: {len(diff)} diffusions")
    dx0, dy0, dx1, dy1 = shape.diff = diff[0]
    shape.fingers = sorted(box for box in boxes(cell, "poly") if box[1] <= dy0 and box[3] >= dy1)
    metal = boxes(cell, "met1")
    shape.strips = sorted(box for box in metal if box[1] < (dy0 + dy1) / 2 < box[3])
    if len(shape.fingers) != fingers or len(shape.strips) != fingers + 1:
        raise LayoutError(f"{cell.name}: {len(shape.fingers)} fingers and {len(shape.strips)} strips, expected {fingers}")
    for side, outside in (("top", lambda box: box[1] >= dy1), ("bottom", lambda box: box[3] <= dy0)):
        beyond = [box for box in metal if outside(box)]
        rings = [box for box in beyond if box[2] - box[0] > dx1 - dx0]
        if len(rings) != 1:
            raise LayoutError(f"{cell.name}: no metal on the {side} side of the guard ring")
        shape.ring[side] = rings[0]
        shape.pads[side] = {index: box for box in beyond if box not in rings
                            for index, finger in enumerate(shape.fingers) if box[0] < finger[2] and box[2] > finger[0]}
    return shape


# drawing

class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell(CELL)
        self.straps = []      # [net, y, x0, x1, side]
        self.trunks = {}      # net: [x, ...]

    def rect(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = layer(name)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def via(self, kind, x, y):
        cut, below, above, pad = VIAS[kind]
        x, y = snap(x), snap(y)
        self.rect(kind, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        self.rect(below, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.rect(above, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def label(self, name, text, x, y):
        number, _ = layer(name)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL_TYPE))

    def strap(self, net, y, x0, x1, side):
        self.straps.append([net, snap(y), min(x0, x1), max(x0, x1), side])


class Placed:
    """A device cell at (x, y), mirrored about its vertical axis when flip is set."""

    def __init__(self, drawing, shape, x, y, flip=False):
        self.shape, self.x, self.y, self.flip = shape, x, y, flip
        drawing.cell.add(gdstk.Reference(shape.cell, (x, y), rotation=math.pi if flip else 0, x_reflection=flip))

    def box(self, box):
        x0, y0, x1, y1 = box
        xs = sorted((self.x - x0, self.x - x1) if self.flip else (self.x + x0, self.x + x1))
        return xs[0], self.y + y0, xs[1], self.y + y1

    def cx(self, box):
        x0, _, x1, _ = self.box(box)
        return (x0 + x1) / 2


def dummies(gates, strips):
    """The end fingers whose gate and both strips share one net."""
    last = len(gates) - 1
    return [index in (0, last) and gate == strips[index] == strips[index + 1] for index, gate in enumerate(gates)]


def pad_level(box, side):
    """Where a gate pad, grown away from the channel to hold a via, takes its via."""
    return box[1] + 0.16 if side == "top" else box[3] - 0.16


def draw_row(drawing, shape, gates, strips, supply, x, y, flip, side):
    """Places one device and straps its strips, gates and guard ring on met2."""
    placed = Placed(drawing, shape, x, y, flip)
    dx0, dy0, dx1, dy1 = placed.box(shape.diff)
    dummy = dummies(gates, strips)

    # source and drain straps across the strips' metal
    nets = list(dict.fromkeys(strips))
    _, sy0, _, sy1 = placed.box(shape.strips[0])
    pitch = (sy1 - sy0) / len(nets)
    if pitch < STRAP_PITCH:
        raise LayoutError(f"{shape.cell.name}: fingers of {dy1 - dy0:g} um are too narrow for {len(nets)} straps")
    for order, net in enumerate(nets):
        level = sy0 + (order + 0.5) * pitch
        spots = [placed.cx(strip) for strip, owner in zip(shape.strips, strips) if owner == net]
        for spot in spots:
            drawing.via("via1", spot, level)
        drawing.strap(net, level, min(spots), max(spots), side)

    # gate pads grown to hold a via and to pass the met1 area rule
    for pad_side, pads in shape.pads.items():
        for pad in pads.values():
            px0, py0, px1, py1 = placed.box(pad)
            level = pad_level((px0, py0, px1, py1), pad_side)
            drawing.rect("met1", px0, level - 0.16, px1, level + 0.16)

    # gates: two nets in a row take one side each, a lone net takes both
    gate_nets = list(dict.fromkeys(net for net, end in zip(gates, dummy) if not end))
    if len(gate_nets) > 2:
        raise LayoutError(f"{shape.cell.name}: {len(gate_nets)} gate nets in one row")
    sides = {gate_nets[0]: ["top", "bottom"]} if len(gate_nets) == 1 else {gate_nets[0]: ["top"], gate_nets[1]: ["bottom"]}
    for net, wanted in sides.items():
        for pad_side in wanted:
            spots = []
            for index, gate in enumerate(gates):
                if gate != net or dummy[index]:
                    continue
                if index not in shape.pads[pad_side]:
                    if len(wanted) == 1:
                        raise LayoutError(f"{shape.cell.name}: finger {index} has no {pad_side} gate contact")
                    continue
                box = placed.box(shape.pads[pad_side][index])
                level = pad_level(box, pad_side)
                spots.append((box[0] + box[2]) / 2)
                drawing.via("via1", spots[-1], level)
            if spots:
                drawing.strap(net, level, min(spots), max(spots), side)

    # dummy gates to their outer strip
    for index in (0, len(gates) - 1):
        if not dummy[index]:
            continue
        pad_side = "top" if index in shape.pads["top"] else "bottom"
        px0, py0, px1, py1 = box = placed.box(shape.pads[pad_side][index])
        ox0, _, ox1, _ = placed.box(shape.strips[0 if index == 0 else -1])
        level = pad_level(box, pad_side)
        drawing.rect("met1", min(ox0, px0), level - 0.16, max(ox1, px1), level + 0.16)
        drawing.rect("met1", ox0, sy1 - 0.2 if pad_side == "top" else sy0 + 0.2, ox1, level)

    # guard ring to the supply
    for ring_side, ring in shape.ring.items():
        rx0, ry0, rx1, ry1 = placed.box(ring)
        outward = 1 if ring_side == "top" else -1
        edge = ry1 if ring_side == "top" else ry0
        drawing.rect("met1", rx0, edge - outward * 0.23, rx1, edge + outward * 0.3)
        level = edge + outward * 0.14
        count = max(2, int((rx1 - rx0) / 1.5))
        for step in range(count):
            drawing.via("via1", rx0 + 0.4 + step * (rx1 - rx0 - 0.8) / (count - 1), level)
        drawing.strap(supply, level, rx0, rx1, side)


def lines_of(group):
    """The rows of a group: each a list of (device, gate nets, strip nets, side) placed side by side."""
    first, *rest = group.devices
    if group.kind == "single":
        return [[(first, *single(first), "both")]]
    if group.kind == "mirrored":
        return [[(device, *single(device), side) for device, side in zip(group.devices, ("left", "right"))]]
    if group.kind == "pair":
        return [[(first, *interleaved(first, rest[0], first.nf), "both")]]
    if group.kind == "quad":
        half = first.nf // 2
        return [[(first, *interleaved(first, rest[0], half), "both")], [(first, *interleaved(rest[0], first, half), "both")]]
    raise LayoutError(f"no rows for a {group.kind} group")


def stacked(groups):
    """The two blocks in table order, each group followed by the tails that feed it."""
    singles = [group for group in groups if group.kind == "single"]
    blocks, seen = {NFET: [], PFET: []}, set()

    def visit(group):
        if id(group) in seen:
            return
        seen.add(id(group))
        blocks[group.devices[0].model].append(group)
        for tail in singles:
            if tail.devices[0].drain == group.devices[0].source:
                visit(tail)

    for group in groups:
        if group.kind != "capacitors":
            visit(group)
    return blocks[NFET], blocks[PFET]


def tank_pairs(nets):
    """Each p net of a node pair mapped to its n net and back (xp and xn, yp and yn)."""
    sided = {}
    for net in nets:
        stem = net[:-1]
        if net.endswith("p") and stem + "n" in nets:
            sided[net], sided[stem + "n"] = stem + "n", net
    return sided


def stack(drawing, block, y, direction, shape_of):
    """Rows of a block from y, upwards or downwards; returns where the next row would start."""
    for group in block:
        for line in lines_of(group):
            height = max(row_height(shape_of(device, len(gates))) for device, gates, *_ in line)
            y += direction * height / 2
            for device, gates, strips, side in line:
                shape = shape_of(device, len(gates))
                half = (shape.box[2] - shape.box[0]) / 2
                x = {"both": 0.0, "left": -(AXIS_GAP / 2 + half), "right": AXIS_GAP / 2 + half}[side]
                draw_row(drawing, shape, gates, strips, SUPPLY[device.model], x, y, side == "right", side)
            y += direction * (height / 2 + ROW_GAP)
    return y


def row_height(shape):
    return shape.box[3] - shape.box[1] + 0.7


def assign_trunks(drawing, extent, sided, links):
    """Trunk slots off the axis: tank node pairs innermost with vss between them, the other nets
    packed into the slots where their extents don't overlap."""
    units = sorted(([net, sided[net]] for net in sided if net.endswith("p")), key=lambda unit: -links.get(unit[0], -math.inf))
    # vss between neighbouring tank trunks shields them, so x and y couple only through the devices
    for index in range(len(units) - 1, 0, -1):
        units.insert(index, [SUPPLY[NFET]])
    others = sorted(([net] for net in extent if net not in sided and [net] not in units), key=lambda unit: extent[unit[0]][0])
    slots = []
    for unit in units + others:
        low, high = min(extent[net][0] for net in unit), max(extent[net][1] for net in unit)
        free = [index for index, taken in enumerate(slots) if all(high + 1.0 < lo or low > hi + 1.0 for lo, hi in taken)]
        index = free[0] if free and unit in others else len(slots)
        if index == len(slots):
            slots.append([])
        slots[index].append((low, high))
        offset = AXIS_GAP + index * TRUNK_PITCH
        for net in unit:
            drawing.trunks[net] = [-offset if net.endswith("p") else offset] if net in sided else [-offset, offset]


def draw_wiring(drawing, extent, ports):
    """Every strap out to its net's trunks on its own side, then the trunks and the port labels."""
    for net, level, x0, x1, side in drawing.straps:
        reach = [x for x in drawing.trunks[net] if side == "both" or (x < 0) == (side == "left")]
        if not reach:
            raise LayoutError(f"a {side} row reaches {net}, whose trunk is across the axis")
        drawing.rect("met2", min([x0] + reach) - 0.2, level - STRAP / 2, max([x1] + reach) + 0.2, level + STRAP / 2)
        for x in reach:
            drawing.via("via2", x, level)

    for net, spots in drawing.trunks.items():
        low, high = extent[net]
        half = TRUNK_WIDTH.get(net, 0.4) / 2
        for x in spots:
            drawing.rect("met3", x - half, low, x + half, high)
        if net in ports:
            drawing.label("met3", net, spots[0], (low + high) / 2)
    missing = [port for port in ports if port not in drawing.trunks]
    if missing:
        raise LayoutError(f"ports with no metal to label: {', '.join(missing)}")


def place_capacitors(drawing, caps, cells, links, bar):
    """Mirrored pairs outwards from the axis, top plates down to their trunks on met4, bottom plates on a vss bar."""
    edge, base = BLOCK_GAP / 2, bar + 1.0
    for group in caps:
        cell = cells[device_kind(group.devices[0], 1)[0]]
        (x0, y0), (x1, y1) = cell.bounding_box()
        plate = max(boxes(cell, "met4"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        for device, flip in zip(group.devices, (False, True)):
            x = edge + x1 if flip else -edge - x1
            drawing.cell.add(gdstk.Reference(cell, (x, base - y0), rotation=math.pi if flip else 0, x_reflection=flip))
            spot = x - (plate[0] + plate[2]) / 2 if flip else x + (plate[0] + plate[2]) / 2
            trunk, link = drawing.trunks[device.nets[0]][0], links[device.nets[0]]
            drawing.via("via3", trunk, link)
            drawing.rect("met4", trunk, link - 0.5, spot, link + 0.5)
            drawing.rect("met4", spot - 0.5, link - 0.5, spot + 0.5, base - y0 + plate[1] + 1.0)
        edge += x1 - x0 + BLOCK_GAP
    if caps:
        drawing.rect("met3", -edge + BLOCK_GAP, bar, edge - BLOCK_GAP, base + 0.3)


def write(drawing):
    library = gdstk.Library(CELL)
    library.add(drawing.cell, *drawing.cell.dependencies(True))
    for cell in library.cells:
        for shape in cell.polygons:
            if (shape.layer, shape.datatype) not in LAYERS.values():
                raise LayoutError(f"{cell.name}: unknown layer {shape.layer}/{shape.datatype}")
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(GDS))


def main(netlist=NETLIST):
    GDS.unlink(missing_ok=True)
    ports, devices = read_netlist(netlist)
    check_sizes(devices)
    nets = sorted({net for device in devices for net in device.nets})
    sided = tank_pairs(nets)
    groups = grouped(devices, sided)
    nmos, pmos = stacked(groups)
    caps = [group for group in groups if group.kind == "capacitors"]
    for group in caps:
        for device in group.devices:
            if device.nets[0] not in sided or device.nets[1] != SUPPLY[NFET]:
                raise LayoutError(f"{device.name}: a tank capacitor runs from a tank node to {SUPPLY[NFET]}")

    # one Magic cell for every distinct row device and capacitor
    kinds = dict(device_kind(device, len(gates)) for group in nmos + pmos
                 for line in lines_of(group) for device, gates, *_ in line)
    kinds.update(device_kind(group.devices[0], 1) for group in caps)
    cells = generate(kinds)
    shapes = {}

    def shape_of(device, fingers):
        name = device_kind(device, fingers)[0]
        if name not in shapes:
            shapes[name] = mos_shape(cells[name], fingers)
        return shapes[name]

    # n-channel rows down from zero, bus lines for nets that only the halves use, the n-well block above
    drawing = Drawing()
    stack(drawing, nmos, 0.0, -1, shape_of)
    centred = {net for net, *_, side in drawing.straps if side == "both"}
    y = BLOCK_GAP
    for net in nets:
        if net not in sided and net not in centred:
            drawing.strap(net, y, 0.0, 0.0, "both")
            y += STRAP_PITCH + 0.2
    well = [y + BLOCK_GAP]
    first = len(drawing.cell.references)
    well.append(stack(drawing, pmos, well[0], 1, shape_of) - ROW_GAP)
    if pmos:
        spans = [reference.bounding_box() for reference in drawing.cell.references[first:]]
        drawing.rect("nwell", min(box[0][0] for box in spans), well[0] - 0.2, max(box[1][0] for box in spans), well[1] + 0.2)

    # each tank node rises to a met4 link under its capacitor, outer capacitors lower
    links = {}
    for index, group in enumerate(caps):
        for device in group.devices:
            links[device.nets[0]] = well[1] + BLOCK_GAP + (len(caps) - 1 - index) * 1.6
    bar = well[1] + BLOCK_GAP + len(caps) * 1.6

    extent = {}
    for net in nets:
        levels = [level for name, level, *_ in drawing.straps if name == net]
        if not levels:
            raise LayoutError(f"net {net} reaches no row")
        extent[net] = [min(levels) - 0.4, max(levels) + 0.4]
        if net in links:
            extent[net][1] = links[net] + 0.2
        if net == SUPPLY[NFET] and caps:
            extent[net][1] = bar + 0.5
    assign_trunks(drawing, extent, sided, links)
    draw_wiring(drawing, extent, ports)
    place_capacitors(drawing, caps, cells, links, bar)
    write(drawing)
    (x0, y0), (x1, y1) = drawing.cell.bounding_box()
    print(f"{GDS.relative_to(ROOT)}: {len(devices)} devices, {x1 - x0:.1f} by {y1 - y0:.1f} um")


if __name__ == "__main__":
    try:
        main(*map(Path, sys.argv[1:2]))
    except LayoutError as error:
        sys.exit(f"danaif_core layout: {error}")
