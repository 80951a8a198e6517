import sys

import klayout.db as db

# SCHEMATIC
# Every device, size and net comes from the netlists; this file only places and routes.
NETLISTS = ["ip/resonator.spice", "ip/integrator.spice"]
TOP = "resonator"
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}


# PLACEMENT
# Device rows from the bottom up. "A+B+C" shares the diffusion along a series chain,
# "dummy" is an end dummy tied to the rail, "|" widens the gap. Each row lists the tracks
# of its channel, bottom track first.
def mirror_row(instance):
    """The two discharge stacks unit by unit in A B B A B A A B order, so both stacks share
    one centroid, with end dummies. The cascodes and the follower sit in front, near DM."""
    order = "XT5_0 XT6_0 XT6_1 XT5_1 XT6_2 XT5_2 XT5_3 XT6_3".split()
    items = " ".join(f"{instance}.{name}" for name in ["XT5F", "XT5C", "XT6C", "XT5N"])
    items += " | dummy " + " ".join(f"{instance}.{name}" for name in order) + " dummy"
    tracks = "DL DM DG VDD T5S1 T6S1 T5S2 T6S2 T5S3 T6S3 DO CAP VSS".split()
    return ("nmos", items, " ".join(net if net in ("VDD", "VSS") else f"{instance}.{net}" for net in tracks))


def integrator_row(instance):
    items = (f"{instance}.XT8C_0 {instance}.XT8C_1 {instance}.XT8 "
             f"{instance}.XH2C {instance}.XH2+{instance}.XH3_0+{instance}.XH3_1+{instance}.XH3_2 "
             f"{instance}.XH4 {instance}.XH8+{instance}.XH9 {instance}.XH7A {instance}.XH7N {instance}.XH6")
    tracks = [f"{instance}.{net}" for net in "F FL HS HC HT HD H7 HL".split()] + ["VDD"]
    tracks[0:0] = ["IT"]
    tracks[2:2] = ["NB"]
    return ("nmos", items, " ".join(tracks))


ROWS = [
    ("nmos", "XNK1C XNK11 XNK12 XNK13 XNK14 XNK2C XNK21 XNK15 XNK16 XNK17 XNK18",
     "VK FK NK1L NK2L NB"),
    ("nmos", "XNR2C1+XNR21",
     "FR IT NB"),
    ("nmos", "XNR2C2+XNR22 XNR2C3+XNR23 XNR2C4+XNR24 XNR1C1+XNR11 XNR1C2+XNR12",
     "FR VB IT NB"),
    ("nmos", "XNR1C3+XNR13 XNR1C4+XNR14 XNR1C5+XNR15 XNR1C6+XNR16 XNR1C7+XNR17",
     "VB IT NB"),
    ("nmos", "XNR1C8+XNR18 XNGC1+XNG1 XNGC2+XNG2 XNGC3+XNG3 XNGC4+XNG4",
     "VB VG IT NB"),
    ("nmos", "XNRC1+XNR1 XNGC5+XNG5 XNRC2+XNR2 XNGC6+XNG6 XNRC3+XNR3",
     "VG NRL IT NB"),
    ("nmos", "XNGC7+XNG7 XNRC4+XNR4 XNGC8+XNG8 XNRC5+XNR5 XNGC9+XNG9",
     "VG NRL IT NB"),
    ("nmos", "XNRC6+XNR6 XNCVC1+XNCV1 XNRC7+XNR7 XNCVC2+XNCV2 XNS1+XNS2+XNS3+XNS4",
     "ICONV NRL IT NB"),
    ("nmos", "XNCVC3+XNCV3 XNB0C1+XNB01 XNB0C2+XNB02 XNYC1+XNY1 XNYC2+XNY2",
     "ICONV INPB INNA IT NB"),
    ("nmos", "XNYC3+XNY3 XNYC4+XNY4 XNYC5+XNY5 XFAB3 XFAB4",
     "INNA FAB IT NB"),
    ("nmos", "XFABC1+XFAB1 XFABC2+XFAB2 XFBAC1+XFBA1 XFBAC2+XFBA2 XFBAC3+XFBA3",
     "INNB FAB IN FBA IT NB"),
    ("nmos", "XFBA4 XFBA5 XFBA6",
     "FBA NB"),
    integrator_row("XA"),
    integrator_row("XB"),
    mirror_row("XA"),
    mirror_row("XB"),
    ("pmos", "dummy XB.XT4 XB.XT3 XB.XT1 XB.XT2 dummy | dummy XA.XT4 XA.XT3 XA.XT1 XA.XT2 dummy | "
             "dummy XK1 XK2 dummy | dummy XPG1 XGAB1 XGBA1 XGQ1 XGBA2 XGAB2 XPG2 dummy",
     "VDD IN VG INNA R0 XA.DM VK INPB FK INNB RK XB.DM FAB XA.CAP OUTA FBA XB.CAP OUTB"),
    ("pmos", "XR1 XR2 XR3 XK3 XKB | XA.XT9 XA.XH1 XA.XH7P XA.XH10 XA.XH5 XA.XL1 | "
             "XB.XT9 XB.XH1 XB.XH7P XB.XH10 XB.XH5 XB.XL1 | XA.XT7 | XB.XT7 | XPS | XKF",
     "VSS VB FR R0 FK GK RK VG XA.F XA.HS XA.HD XA.HL XA.CAP "
     "XB.F XB.HS XB.HD XB.HL XB.CAP OUTA OUTB NB NRL"),
]

# Two rows of the capacitor array, top row first: A B B A over B A A B, with a dummy
# column at each end.
CAPACITORS = [
    "dummy XA.XC1 XB.XC1 XB.XC2 XA.XC2 dummy",
    "dummy XB.XC3 XA.XC3 XA.XC4 XB.XC4 dummy",
]

# Vertical trunks on Metal4, left to right. The two capacitor nets step down on
# TopMetal1, whose 1.64 um spacing needs four trunks between them. Bias trunks separate
# the k-pair inputs, because their coupling raises the extracted Q.
TRUNKS = ("VSS VDD XA.CAP IT NB VG R0 XB.CAP RK IN VB INNA FR INPB VK INNB FK OUTA OUTB "
          "ICONV FAB FBA NRL XA.DM XA.HS XA.HD XA.F XA.HL "
          "XB.DM XB.HS XB.HD XB.F XB.HL").split()

# PITCHES AND LAYERS
GRID = 0.005
TRUNK_PITCH = 1.0
TRACK_PITCH = 0.8
NMOS_GAP = 2.5
PMOS_GAP = 1.5
GROUP_GAP = 4.0
WELL_GAP = 6.0
ROW_SPACE = 1.0
CAP_GAP = 5.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
    "metal4_pin": (50, 2), "metal4_label": (50, 25),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


# NETLIST
def stop(message):
    """KLayout exits 0 and prints nothing on SystemExit with a message, so say it here."""
    sys.stderr.write(f"resonator.py: {message}\n")
    raise SystemExit(1)


class Device:
    """A MIM capacitor keeps its top plate as the drain and its bottom plate as the source."""

    def __init__(self, name, kind, w, l, fingers, nets):
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.fingers = int(fingers)
        self.drain, self.gate, self.source, self.bulk = nets


def read_subcircuits(paths):
    subcircuits, body = {}, None
    for path in paths:
        lines = []
        with open(path) as source:
            for line in source:
                line = line.split(";")[0].strip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                elif line and not line.startswith("*"):
                    lines.append(line)
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                ports, body = words[2:], []
                subcircuits[words[1]] = (ports, body)
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(words)
    return subcircuits


def flatten(subcircuits, cell, prefix="", netmap=None):
    """Devices of one subcircuit, named and wired as in the flat layout: XA.XT1 on XA.DM."""
    ports, body = subcircuits[cell]
    netmap = netmap if netmap is not None else {port: port for port in ports}
    devices = []
    for words in body:
        name = prefix + words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model, nets = nodes[-1], [netmap.get(node, prefix + node) for node in nodes[:-1]]
        if model in subcircuits:
            inner = subcircuits[model][0]
            if len(nets) != len(inner):
                stop(f"{name} has {len(nets)} nets, {model} has {len(inner)} ports")
            devices += flatten(subcircuits, model, name + ".", dict(zip(inner, nets)))
            continue
        kind = KINDS.get(model)
        if kind is None:
            stop(f"{name}: no layout for model {model}")
        if kind == "cmim" and len(nets) == 2:
            nets = [nets[0], "-", nets[1], "-"]
        if len(nets) != 4 or "w" not in parameters or "l" not in parameters:
            stop(f"{name}: cannot read its nets, w and l")
        devices.append(Device(name, kind, parameters["w"], parameters["l"], parameters.get("ng", "1"), nets))
    return devices


def read_netlist():
    subcircuits = read_subcircuits(NETLISTS)
    if TOP not in subcircuits:
        stop(f"no subcircuit {TOP} in {' '.join(NETLISTS)}")
    devices = {}
    for device in flatten(subcircuits, TOP):
        if device.name in devices:
            stop(f"{device.name} appears twice in the netlist")
        devices[device.name] = device
    return devices, subcircuits[TOP][0]


def row_names(items):
    return [name for token in items.split() if token not in ("|", "dummy") for name in token.split("+")]


def check_placement(devices):
    """Every device of the netlist is placed once, among its own kind, and nothing else is."""
    placed = [(name, kind) for kind, items, _ in ROWS for name in row_names(items)]
    placed += [(name, "cmim") for row in CAPACITORS for name in row_names(row)]
    names = [name for name, _ in placed]
    problems = [
        ("placed twice", sorted({name for name in names if names.count(name) > 1})),
        ("placed but not in the netlist", sorted(set(names) - set(devices))),
        ("in the netlist but not placed", sorted(set(devices) - set(names))),
    ]
    found = [f"{label}: {' '.join(group)}" for label, group in problems if group]
    if found:
        stop("placement does not match the netlist; " + "; ".join(found))
    for name, kind in placed:
        if devices[name].kind != kind:
            stop(f"{name} is a {devices[name].kind}, placed among {kind}")


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("resonator")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, half_width, half_height=None):
        half_height = half_width if half_height is None else half_height
        self.box(layer, x - half_width, y - half_height, x + half_width, y + half_height)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pcell(self, kind, w, l, fingers):
        key = (kind, w, l, fingers)
        if key not in self.cells:
            if kind == "cmim":
                params = {"w": w, "l": l}
            else:
                params = {"w": w, "l": l, "ng": str(fingers)}
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                stop(f"no PCell {kind} in SG13_dev")
            self.cells[key] = (cell, Footprint(self.layout, cell))
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


class Footprint:
    """Contact columns, gates and diffusion of a MOS PCell, read from its shapes."""

    def __init__(self, layout, cell):
        def boxes(layer):
            index = layout.find_layer(*LAYERS[layer])
            found = []
            if index is not None:
                for shape in cell.each_shape(index):
                    if shape.is_box() or shape.is_polygon():
                        found.append(shape.dbbox())
            return found

        columns = {}
        for box in boxes("metal1"):
            columns[round(box.center().x, 3)] = box
        self.columns = [columns[x] for x in sorted(columns)]
        gates = {}
        for box in boxes("poly"):
            gates[round(box.center().x, 3)] = box
        self.gates = [gates[x] for x in sorted(gates)]
        activ = db.DBox()
        for box in boxes("activ"):
            activ += box
        self.activ = activ
        self.width = activ.right
        self.pitch = self.columns[-1].center().x - self.columns[0].center().x if self.columns else 0


def via_stack(drawing, x, y, lower, upper):
    """Vias from metal 'lower' to metal 'upper' (1..5) with pads, at one point."""
    for level in range(lower, upper + 1):
        drawing.square(f"metal{level}", x, y, 0.2)
        if level < upper:
            drawing.square(f"via{level}", x, y, 0.095)


# ROWS
class Terminal:
    def __init__(self, x, net, kind, box, shared=False):
        self.x, self.net, self.kind, self.box, self.shared = x, net, kind, box, shared


def parse_items(text, devices):
    items = []
    for token in text.split():
        if token == "|":
            items.append("gap")
        elif token == "dummy":
            items.append("dummy")
        else:
            chain = [devices[name] for name in token.split("+")]
            items.append(chain)
    return items


def chain_columns(chain):
    """Net of each contact column and each gate along a series chain of devices."""
    if len(chain) == 1:
        device = chain[0]
        columns = [device.source if index % 2 == 0 else device.drain
                   for index in range(device.fingers + 1)]
        return columns, [device.gate] * device.fingers
    links = []
    for first, second in zip(chain, chain[1:]):
        shared = {first.drain, first.source} & {second.drain, second.source}
        if len(shared) != 1 or first.fingers != 1 or second.fingers != 1 or first.w != second.w:
            stop(f"cannot share a diffusion between {first.name} and {second.name}")
        links.append(shared.pop())
    ends = []
    for device, inner in ((chain[0], links[0]), (chain[-1], links[-1])):
        ends.append(device.source if device.drain == inner else device.drain)
    return [ends[0]] + links + [ends[1]], [device.gate for device in chain]


def gate_groups(gates):
    """Neighbouring short gates on one net share one poly bar, contacted over its middle gate."""
    groups = []
    for net, box in gates:
        short = box.width() < 0.5
        if groups and groups[-1][0] == net and short and box.left - groups[-1][1][-1].right < 0.8:
            groups[-1][1].append(box)
        else:
            groups.append([net, [box]])
    found = []
    for net, boxes in groups:
        bar = boxes[0].dup()
        for box in boxes[1:]:
            bar += box
        found.append((net, bar, boxes[len(boxes) // 2].center().x, len(boxes) > 1))
    return found


def net_uses(devices):
    uses = {}
    for device in devices.values():
        for net in (device.drain, device.gate, device.source):
            if net != "-":
                uses[net] = uses.get(net, 0) + 1
    return uses


def draw_row(drawing, kind, items_text, tracks, y_base, x_start, devices, uses, trunk_x, trunk_points):
    items = parse_items(items_text, devices)
    rail = "VSS" if kind == "nmos" else "VDD"
    gap = NMOS_GAP if kind == "nmos" else PMOS_GAP
    tracks = tracks.split()

    # dummies copy the nearest device
    for index, item in enumerate(items):
        if item == "dummy":
            neighbour = next((other for other in items[index + 1:] if isinstance(other, list)), None)
            if neighbour is None:
                neighbour = next(other for other in reversed(items[:index]) if isinstance(other, list))
            model = neighbour[0]
            dummy = Device(f"dummy{index}", model.kind, model.w, model.l, model.fingers,
                           [rail, rail, rail, rail])
            items[index] = [dummy]
    height = 0.0
    for item in items:
        if isinstance(item, list):
            for device in item:
                cell, footprint = drawing.pcell(device.kind, device.w, device.l, device.fingers)
                height = max(height, footprint.activ.top)

    rail_height = 0.6
    y_device = y_base + rail_height + 1.0
    y_via = y_device + height + 0.6
    y_top_rail = y_via + 0.6 if kind == "pmos" else None
    y_channel = (y_top_rail + rail_height if y_top_rail else y_via + 0.2) + 1.0
    track_y = {net: y_channel + index * TRACK_PITCH for index, net in enumerate(tracks)}

    # devices
    x = x_start
    terminals = []
    runs = []
    for item in items:
        if item == "gap":
            x += GROUP_GAP
            continue
        well = item[0].bulk if kind == "pmos" else rail
        if runs and runs[-1][0] != well:
            x += WELL_GAP
        if not runs or runs[-1][0] != well:
            runs.append([well, x, x])
        columns, gates = chain_columns(item)
        x_item = x
        column_boxes, gate_boxes = [], []
        for device in item:
            cell, footprint = drawing.pcell(device.kind, device.w, device.l, device.fingers)
            drawing.place(cell, x, y_device)
            start = 0 if not column_boxes else 1
            column_boxes += [box.moved(db.DVector(x, y_device)) for box in footprint.columns[start:]]
            gate_boxes += [box.moved(db.DVector(x, y_device)) for box in footprint.gates]
            x += footprint.pitch
            width_end = x - footprint.pitch + footprint.width
        if len(column_boxes) != len(columns) or len(gate_boxes) != len(gates):
            stop(f"unexpected PCell shape for {item[0].name}")
        for index, (net, box) in enumerate(zip(columns, column_boxes)):
            shared = 0 < index < len(columns) - 1
            terminals.append(Terminal(box.center().x, net, "column", box, shared))
        for net, box, x_contact, bar in gate_groups(zip(gates, gate_boxes)):
            terminals.append(Terminal(x_contact, net, "gate", box, bar))
        x = width_end
        runs[-1][2] = x
        x += gap
    x_end = x - gap

    # taps and wells
    for well, x0, x1 in runs:
        rails = [y_base] + ([y_top_rail] if y_top_rail is not None and well == rail else [])
        for y in rails:
            drawing.box("activ", x0 - 0.3, y, x1 + 0.3, y + rail_height)
            count = int((x1 - x0 + 0.6 - 0.4) / 1.0) + 1
            for step in range(count):
                drawing.square("cont", x0 - 0.1 + step * 1.0, y + rail_height / 2, 0.08)
            if kind == "nmos":
                drawing.box("psd", x0 - 0.4, y - 0.1, x1 + 0.4, y + rail_height + 0.1)
            if well != rail:
                drawing.box("metal1", x0 - 0.3, y, x1 + 0.3, y + rail_height)
        if kind == "pmos":
            top = (y_top_rail + rail_height if well == rail else y_via) + 0.5
            drawing.box("nwell", x0 - 1.0, y_base - 0.5, x1 + 1.0, top)
    wells = [run[0] for run in runs]
    last_main = len(wells) - 1 - wells[::-1].index(rail)
    if rail not in wells or any(well != rail for well in wells[:last_main]):
        stop("a well island must come after the rail's own devices")
    rail_end = runs[last_main][2] + 0.3
    x_rail = trunk_x[rail]
    for y in [y_base] + ([y_top_rail] if y_top_rail is not None else []):
        drawing.box("metal1", x_rail - 0.3, y, rail_end, y + rail_height)
        via_stack(drawing, x_rail, y + rail_height / 2, 1, 4)
        trunk_points.setdefault(rail, []).append(y + rail_height / 2)

    # terminals
    run_of = lambda x: next(run for run in runs if run[1] - 0.5 <= x <= run[2] + 0.5)
    routed = []
    for terminal in terminals:
        box = terminal.box
        if terminal.kind == "column":
            well = run_of(terminal.x)[0] if kind == "pmos" else rail
            if terminal.net == well:
                drawing.box("metal1", box.left, y_base + rail_height - 0.1, box.right, box.bottom + 0.1)
            if terminal.net == rail or uses.get(terminal.net, 0) <= (2 if terminal.shared else 1):
                continue
        if terminal.net not in track_y:
            stop(f"row at y={y_base:.1f}: no track for net {terminal.net}")
        routed.append(terminal)

    # Short gates put the stubs of one device closer than a 0.3 um pad allows, so those
    # stubs narrow to 0.21 um, the least that still encloses a via by 0.01 um. Their
    # Metal1 pads grow taller to keep the minimum area.
    xs = sorted(terminal.x for terminal in routed)
    stubs = {}
    for terminal in routed:
        box = terminal.box
        nearest = min((abs(terminal.x - x) for x in xs if x != terminal.x), default=10.0)
        half = 0.105 if nearest < 0.6 else 0.15
        if terminal.kind == "column":
            drawing.box("metal1", box.left, box.top - 0.1, box.right, y_via)
        else:
            left, right = terminal.x - 0.25, terminal.x + 0.25
            if terminal.shared:
                left, right = min(left, box.left), max(right, box.right)
            drawing.box("poly", left, box.top - 0.05, right, y_via + 0.25)
            drawing.square("cont", terminal.x, y_via, 0.08)
        drawing.square("metal1", terminal.x, y_via, half, 0.25 if half < 0.15 else 0.2)
        y_track = track_y[terminal.net]
        drawing.square("via1", terminal.x, y_via, 0.095)
        drawing.box("metal2", terminal.x - half, y_via - 0.2, terminal.x + half, y_track + 0.15)
        drawing.square("via2", terminal.x, y_track, 0.095)
        stubs.setdefault(terminal.net, []).append(terminal.x)

    # channel
    for net, y_track in track_y.items():
        xs = stubs.get(net, [])
        if net in trunk_x:
            xs = xs + [trunk_x[net]]
            drawing.square("via3", trunk_x[net], y_track, 0.095)
            trunk_points.setdefault(net, []).append(y_track)
        if not stubs.get(net):
            stop(f"row at y={y_base:.1f}: track {net} has no terminal")
        drawing.box("metal3", min(xs) - 0.15, y_track - 0.15, max(xs) + 0.15, y_track + 0.15)

    return y_channel + (len(tracks) - 1) * TRACK_PITCH + 0.15 + ROW_SPACE, x_end


# CAPACITOR ARRAY
def draw_capacitors(drawing, y_base, x_start, devices, trunk_x, trunk_points):
    rows = [row.split() for row in CAPACITORS]
    units = [devices[name] for row in rows for name in row if name != "dummy"]
    nets = sorted({unit.drain for unit in units})
    bottom = {unit.source for unit in units}
    if len({(unit.w, unit.l) for unit in units}) != 1 or len(nets) != 2 or len(bottom) != 1:
        stop("the capacitor array takes units of one size, two top plate nets and one bottom plate net")
    bottom = bottom.pop()
    if bottom not in trunk_x:
        stop(f"no trunk for the capacitors' bottom plate net {bottom}")
    unit = units[0]
    cell, footprint = drawing.pcell("cmim", unit.w, unit.l, 1)
    w, l = microns(unit.w), microns(unit.l)
    margin = 6.0
    y0 = y_base + margin
    x_end = x_start + len(rows[0]) * (w + CAP_GAP) - CAP_GAP
    y_end = y0 + len(rows) * (l + CAP_GAP) - CAP_GAP

    # One Metal5 sheet is the bottom plate of every unit, dummies too. It joins the trunk
    # of the plates' net on the left: VDD, which R0, RK and VG follow.
    drawing.box("metal5", x_start - 0.6, y0 - margin + 1.0, x_end + 0.6, y_end + margin - 1.0)
    drawing.box("metal5", trunk_x[bottom] - 0.5, y0 - margin + 1.0, x_start, y0 - margin + 3.0)
    drawing.square("via4", trunk_x[bottom], y0 - margin + 2.0, 0.095)
    trunk_points.setdefault(bottom, []).append(y0 - margin + 2.0)

    strips = {net: [] for net in nets}
    for row_index, row in enumerate(rows):
        y = y_end - (row_index + 1) * l - row_index * CAP_GAP
        for column, name in enumerate(row):
            x = x_start + column * (w + CAP_GAP)
            drawing.place(cell, x, y)
            if name == "dummy":
                # top plate tied to the bottom plate through a tab outside the MIM
                outward = 1 if row_index == 0 else -1
                edge = y + l if outward > 0 else y
                drawing.box("topmetal1", x + 8, edge - outward * 2, x + w - 8, edge + outward * 4.5)
                for step in range(3):
                    drawing.square("topvia1", x + 12 + step * 4, edge + outward * 3.2, 0.21)
                continue
            net = devices[name].drain
            strip_y = y + l * (0.3 if nets.index(net) == 0 else 0.7)
            strips[net].append((strip_y, x))
            for step in range(6):
                drawing.square("topvia2", x + 3.5 + step * 5, strip_y, 0.45)

    for net, placed in strips.items():
        xt = trunk_x[net]
        ys = sorted({y for y, _ in placed})
        for y in ys:
            right = max(x for y_strip, x in placed if y_strip == y) + w - 1.0
            drawing.box("topmetal2", xt - 1.2, y - 1.2, right, y + 1.2)
            drawing.square("topvia2", xt, y, 0.45)
        drawing.box("topmetal1", xt - 1.1, ys[0] - 1.1, xt + 1.1, ys[-1] + 1.1)
        drawing.square("topvia1", xt, ys[0], 0.21)
        drawing.square("metal5", xt, ys[0], 0.5)
        drawing.square("via4", xt, ys[0], 0.095)
        trunk_points.setdefault(net, []).append(ys[0])
    return y_end + margin, x_end


# TOP
def main(output):
    devices, ports = read_netlist()
    check_placement(devices)
    uses = net_uses(devices)
    drawing = Drawing()

    trunk_x = {net: 1.0 + index * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    x_start = 1.0 + len(TRUNKS) * TRUNK_PITCH + 3.0
    trunk_points = {}

    y = 0.0
    width = 0.0
    for kind, items, tracks in ROWS:
        y, x_end = draw_row(drawing, kind, items, tracks, y, x_start, devices, uses, trunk_x, trunk_points)
        width = max(width, x_end)
    y, x_end = draw_capacitors(drawing, y, x_start, devices, trunk_x, trunk_points)
    width = max(width, x_end)

    # trunks and port labels
    for net, points in trunk_points.items():
        x = trunk_x[net]
        drawing.box("metal4", x - 0.2, min(points) - 0.3, x + 0.2, max(points) + 0.3)
    for port in ports:
        if port not in trunk_points:
            stop(f"port {port} has no trunk")
        x, y_pin = trunk_x[port], min(trunk_points[port])
        drawing.box("metal4_pin", x - 0.2, y_pin - 0.3, x + 0.2, y_pin + 0.3)
        drawing.label("metal4_label", port, x, y_pin)

    drawing.top.flatten(-1, True)
    drawing.layout.cleanup()
    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print(f"resonator: {box.width():.1f} um x {box.height():.1f} um, {len(devices)} devices -> {output}")


main(globals().get("output", "build/layout/resonator.gds"))
