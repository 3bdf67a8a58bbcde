import math
import os
import re
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

try:
    import klayout.db as db
except ImportError:
    import pya as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# paths are taken from the project root, where make runs, so that a copied tree writes its own GDS
CELLS = Path("cells")
OUTPUT = Path("build/gds/iq_core.gds")

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0),
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0),
          "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
          "extblock": (111, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS = ["v1", "v2", "v3", "v4"]
PAD = {"m1": 0.31, "m2": 0.38, "m3": 0.38, "m4": 0.38, "m5": 0.38}

SUPPLY = ("vdd", "vss")
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB_WIDTH = 0.2
DEVICE_GAP = 0.6
DROP_WIDTH = 1.2

# mixer row
UNIT_PITCH = 1.8
FINGER_W = 6.0
MIXER_TRACKS = {"ip": 0.5, "qp": 1.5, "ifp": 2.5, "ifn": 3.5, "qn": 4.5, "in": 5.5}
# the I pair sits outside the Q pair, so both differential pairs see the same mean riser length
LO_BUSES = {"lo_i": 7.3, "lo_q": 8.0, "lo_qb": 8.7, "lo_ib": 9.4}
MIXER_RAIL = (-2.0, -1.3)
BIAS_ROWS = {"vss": -3.8, "vdd": -5.6}
BIAS_TAP_X = 1.0

# logic rows: drivers, divider and clock buffers
# nets that cross the whole channel run between vss shields, with the clocks next to the pmos
# row. unshielded, the clocks coupled into one latch's outputs only (0.7 deg at slow_cold), and
# with the clocks at the nmos side the pass-gate clock stubs ran beside the latch nodes (0.4 deg).
SHIELDED = ["i", "q", "ib", "qb"]
LEFT_NETS = {"lo_i", "lo_ib", "clkp", "ckp"}
DRIVER_ORDER = ["xstage1n", "xholdn", "xstage1p", "xholdp", "xalignn", "xalignp", "xaligngate",
                "xstage2n", "xstage2p"]
LATCH_ORDER = ["pass{}n", "pass{}p", "pass{}bn", "pass{}bp", "keep{}an", "keep{}ap",
               "keep{}bn", "keep{}bp", "out{}an", "out{}ap", "out{}bn", "out{}bp"]
LO_BUS_TOP = 9.6
CHANNEL_LABELS = ["ckp", "ckn", "lo_hold", "clkout", "ibias", "duty_ctl"]

# clock receivers and their low-passes beside the quads, integrator and limits in rows under
# the core
RES_PITCH = 1.4
RC_TOP = 9.7
CAP_BOTTOM = -4.0
CAP_GAP = 4.0
LANE_TOP = -6.8
LOOP_CELLS = ("duty_sense", "duty_limits")
COMMON_CENTROID = ("duty_sense",)
LOOP_FINGER = 4.0
RECEIVER_GAP = 2.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("iq_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: self.layout.layer(*spec) for name, spec in TEXTS.items()}
        subckts = read_cells()
        self.instances = {name: (pins, ref) for name, pins, ref, _ in subckts["iq_core"][1]}
        self.devices = flatten(subckts, "iq_core")
        self.drawn = set()

    def take(self, *names):
        for name in names:
            if name not in self.devices:
                raise SystemExit(f"iq_core has no device {name}")
        self.drawn.update(names)
        return [self.devices[name] for name in names]

    def members(self, instance, order=()):
        names = [name for name in self.devices if name.startswith(instance + "/")]
        first = [f"{instance}/{name}" for name in order if f"{instance}/{name}" in names]
        return self.take(*first, *[name for name in names if name not in first])

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.text_index[layer]).insert(db.DText(text, db.DTrans(x, y)))

    def via(self, x, y, low, high):
        for level in range(METALS.index(low), METALS.index(high)):
            self.square(VIAS[level], x, y, 0.19)
        for metal in METALS[METALS.index(low):METALS.index(high) + 1]:
            self.square(metal, x, y, PAD[metal])

    def pcell(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"SG13_dev has no cell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.index[layer])).merged()
        return sorted((box.to_dtype(self.layout.dbu) for box in (p.bbox() for p in region.each())),
                      key=lambda box: (box.left, box.bottom))


def read_cells():
    """Ports and instance lines of every subcircuit in cells/."""
    subckts = {}
    for path in sorted(CELLS.glob("*.spice")):
        name = None
        for line in re.sub(r"\n\+", " ", path.read_text().lower()).splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0] == ".subckt":
                name = fields[1]
                subckts[name] = ([field for field in fields[2:] if "=" not in field], [])
            elif fields[0] == ".ends":
                name = None
            elif name and fields[0].startswith("x"):
                words = [field for field in fields[1:] if "=" not in field]
                sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
                subckts[name][1].append((fields[0], words[:-1], words[-1], sizes))
    return subckts


def flatten(subckts, cell, prefix="", nets=None):
    """Leaf devices under one subcircuit; inner nets are named after their instance path."""
    ports, instances = subckts[cell]
    mapping = dict(zip(ports, nets or ports))
    devices = {}
    for name, pins, ref, sizes in instances:
        local = [mapping.get(pin, prefix + pin) for pin in pins]
        if ref in subckts:
            devices.update(flatten(subckts, ref, f"{prefix}{name}/", local))
        else:
            devices[prefix + name] = {"pins": local, "model": ref, "w": sizes.get("w"),
                                      "l": sizes.get("l"), "ng": int(sizes.get("ng", "1"))}
    return devices


def um(value):
    return float(value.rstrip("u"))


def frame(origin_x, origin_y, flip_x, flip_y):
    """Map from a device's own frame (activ top at y = 0, gate side up) to the top cell."""
    def point(x, y):
        return origin_x + flip_x * x, origin_y + flip_y * y
    rotation = {(1, 1): db.DTrans.R0, (-1, 1): db.DTrans.M90,
                (1, -1): db.DTrans.M0, (-1, -1): db.DTrans.R180}[(flip_x, flip_y)]
    return point, rotation


def draw_logic_device(drawing, point, rotation, cell, stripes, activ, gates, gate_column, nets,
                      rail_net, finger_max, stubs):
    """One transistor: PCell, gate strap and contact, source/drain vias or rail straps."""
    drain, gate, source, _ = nets
    origin = point(0.0, -activ.top)
    drawing.top.insert(db.DCellInstArray(cell.cell_index(),
                                         db.DTrans(rotation, db.DVector(*origin))))

    def local_box(layer, x1, y1, x2, y2):
        ax, ay = point(x1, y1)
        bx, by = point(x2, y2)
        drawing.box(layer, ax, ay, bx, by)

    # gate strap and contact
    poly_top = max(box.top for box in gates) - activ.top
    strap_low = poly_top - 0.06
    local_box("poly", gates[0].left, strap_low, gate_column + 0.15, strap_low + 0.30)
    contact_y = strap_low + 0.15
    gx, gy = point(gate_column, contact_y)
    drawing.square("cont", gx, gy, 0.16)
    if gate == rail_net:
        drawing.square("m1", gx, gy, PAD["m1"])
        local_box("m1", gate_column - 0.08, contact_y, gate_column + 0.08, -finger_max - 1.8)
    else:
        drawing.via(gx, gy, "m1", "m3")
        stubs.append((gate, gx, gy))

    # sources on the even stripes, so a two-finger device keeps its drain in the middle
    rail_top = -finger_max - 1.8
    finger = activ.height()
    stripe_top = -0.1
    for index, x in enumerate(stripes):
        net = source if index % 2 == 0 else drain
        if net == rail_net:
            local_box("m1", x - 0.08, stripe_top, x + 0.08, rail_top)
            continue
        via_y = -finger - 0.55 - 0.7 * (index % 2)
        local_box("m1", x - 0.08, stripe_top, x + 0.08, via_y - 0.155)
        sx, sy = point(x, via_y)
        drawing.via(sx, sy, "m1", "m3")
        stubs.append((net, sx, sy))


def place_rows(drawing, left, right, packed=False):
    """Devices and drop columns of two halves, outward from x = 0, one column each. Packed rows
    fill up independently instead, each device moving out until its m3 stubs clear the other
    row's."""
    rows = {"nmos": [], "pmos": []}
    drops = {}
    half_widths = []
    for side, items in ((-1, left), (1, right)):
        cursor = {"nmos": 0.0, "pmos": 0.0}
        stubs = {"nmos": [], "pmos": []}
        layouts = []
        for item in items:
            if not isinstance(item, dict):
                start = max(cursor.values())
                layouts.append(("drop", start + DROP_WIDTH / 2, item[1]))
                cursor = dict.fromkeys(cursor, start + DROP_WIDTH)
                continue
            kind, other = ("pmos", "nmos") if "pmos" in item["model"] else ("nmos", "pmos")
            params = {"w": item["w"], "l": item["l"], "ng": str(item["ng"])}
            cell = drawing.layout.create_cell(kind, "SG13_dev", params)
            stripes = [box.center().x for box in drawing.shapes_of(cell, "m1")]
            activ = drawing.shapes_of(cell, "activ")[0]
            gates = [box for box in drawing.shapes_of(cell, "poly") if box.top > activ.top]
            if len(stripes) != item["ng"] + 1 or len(gates) != item["ng"]:
                raise SystemExit(f"{kind} {params}: unexpected PCell geometry")
            gate_column = stripes[-1] + 0.51
            drain, gate, source, _ = item["pins"]
            rail = "vss" if kind == "nmos" else "vdd"
            marks = [x for index, x in enumerate(stripes)
                     if (drain if index % 2 else source) != rail]
            marks += [gate_column] if gate != rail else []
            start = cursor[kind] if packed else max(cursor.values())
            while any(abs(start + mark - taken) < 0.5 for mark in marks for taken in stubs[other]):
                start += 0.05
            stubs[kind] += [start + mark for mark in marks]
            layouts.append(("device", start, kind, cell, stripes, activ, gates, gate_column,
                            item["pins"]))
            end = start + gate_column + 0.15 + DEVICE_GAP
            cursor = {kind: end, other: cursor[other] if packed else end}
        half_widths.append(max(cursor.values()))
        for entry in layouts:
            if entry[0] == "drop":
                drops.setdefault(entry[2], side * (DEVICE_GAP + entry[1]))
                continue
            _, start, kind, cell, stripes, activ, gates, gate_column, pins = entry
            if side < 0:
                origin_x, flip_x = -(DEVICE_GAP + start), -1
            else:
                origin_x, flip_x = DEVICE_GAP + start, 1
            rows[kind].append((origin_x, flip_x, cell, stripes, activ, gates, gate_column, pins))
    return rows, drops, max(half_widths) + DEVICE_GAP


def mirror_twins(left, right):
    """Inner nets of one half and their twins in the other, which take the same track."""
    def nets(items):
        return {net for item in items for net in (item["pins"][:3] if isinstance(item, dict)
                                                  else item[1:])} - set(SUPPLY)
    crossing = nets(left) & nets(right)
    twins = {}
    if len(left) != len(right):
        raise SystemExit("the halves differ in length")
    for first, second in zip(left, right):
        pairs = zip(first["pins"][:3], second["pins"][:3]) if isinstance(first, dict) \
            else [(first[1], second[1])]
        for net, twin in pairs:
            if net in crossing or net in SUPPLY:
                continue
            if twins.setdefault(net, twin) != twin:
                raise SystemExit(f"the halves differ at {net}")
    return twins


def pack_tracks(nets):
    """Left-edge assignment of channel nets to M2 tracks."""
    tracks = []
    assignment = {}
    for net, (low, high) in sorted(nets.items(), key=lambda item: item[1][0]):
        for number, end in enumerate(tracks):
            if end + 0.9 < low:
                tracks[number] = high
                assignment[net] = number
                break
        else:
            assignment[net] = len(tracks)
            tracks.append(high)
    return assignment, len(tracks)


def plan_rows(drawing, left, right, twins=None, shielded=(), packed=False):
    """Placement and channel tracks of one block of mirrored nmos and pmos rows."""
    rows, drops, half_width = place_rows(drawing, left, right, packed)
    twins = twins or {}
    finger_max = {kind: max(activ.height() for _, _, _, _, activ, *_ in rows[kind])
                  for kind in rows}

    # channel height follows from the number of tracks, so place the nets first
    spans = {}
    columns = {"nmos": [], "pmos": []}
    for kind in ("nmos", "pmos"):
        rail_net = "vss" if kind == "nmos" else "vdd"
        for origin_x, flip_x, cell, stripes, activ, gates, gate_column, nets in rows[kind]:
            drain, gate, source, _ = nets
            columns[kind].append((origin_x + flip_x * gate_column, gate))
            for index, x in enumerate(stripes):
                net = source if index % 2 == 0 else drain
                if net != rail_net:
                    columns[kind].append((origin_x + flip_x * x, net))
    for net, x in drops.items():
        columns["nmos"].append((x, net))
    for kind in columns:
        for x, net in columns[kind]:
            if net in SUPPLY:
                continue
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

    # twins first, then the other nets, then the shielded ones
    assignment, count = pack_tracks({net: spans[net] for net in twins})
    for net, twin in twins.items():
        assignment[twin] = assignment[net]
    others, extra = pack_tracks({net: span for net, span in spans.items()
                                 if net not in assignment and net not in shielded})
    assignment.update({net: count + number for net, number in others.items()})
    count += extra
    shields = []
    for net in shielded:
        shields.append(count)
        assignment[net] = count + 1
        count += 2
    if shielded:
        shields.append(count)
        count += 1
    if set(assignment) != set(spans):
        raise SystemExit(f"channel nets without a track: {set(spans) ^ set(assignment)}")
    channel = 1.9 + TRACK_PITCH * (count - 1)
    return {"rows": rows, "drops": drops, "half_width": half_width, "finger_max": finger_max,
            "spans": spans, "assignment": assignment, "shields": shields, "channel": channel,
            "height": finger_max["nmos"] + 2.5 + channel + finger_max["pmos"] + 3.7}


def draw_rows(drawing, plan, nmos_edge, rail_end, up=1):
    """The rows of a plan, with the channel above the nmos row, or below it for up = -1."""
    rows, finger_max = plan["rows"], plan["finger_max"]
    first_track = nmos_edge + up * 0.95
    track_y = {net: first_track + up * TRACK_PITCH * number
               for net, number in plan["assignment"].items()}
    pmos_edge = nmos_edge + up * plan["channel"]

    for net, (low, high) in plan["spans"].items():
        drawing.box("m2", low - 0.3, track_y[net] - TRACK_WIDTH / 2,
                    high + 0.3, track_y[net] + TRACK_WIDTH / 2)
    strap_x = rail_end - 0.3
    shield_y = [first_track + up * TRACK_PITCH * number for number in plan["shields"]]
    for y in shield_y:
        drawing.box("m2", -strap_x - 0.2, y - TRACK_WIDTH / 2, strap_x + 0.2, y + TRACK_WIDTH / 2)
        for x in (-strap_x, strap_x):
            drawing.square("v1", x, y, 0.19)

    stubs = {"nmos": [], "pmos": []}
    for kind, edge, flip_y, rail_net in (("nmos", nmos_edge, up, "vss"),
                                         ("pmos", pmos_edge, -up, "vdd")):
        for origin_x, flip_x, cell, stripes, activ, gates, gate_column, nets in rows[kind]:
            point, rotation = frame(origin_x, edge, flip_x, flip_y)
            draw_logic_device(drawing, point, rotation, cell, stripes, activ, gates, gate_column,
                              nets, rail_net, finger_max[kind], stubs[kind])
        for net, x, y in stubs[kind]:
            target = track_y[net]
            drawing.box("m3", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2,
                        target + flip_y * 0.145)
            drawing.square("v2", x, target, 0.19)

    # rails and ties
    n_rail = sorted((nmos_edge - up * (finger_max["nmos"] + 2.5),
                     nmos_edge - up * (finger_max["nmos"] + 1.8)))
    p_rail = sorted((pmos_edge + up * (finger_max["pmos"] + 1.8),
                     pmos_edge + up * (finger_max["pmos"] + 2.8)))
    drawing.box("m1", -rail_end - 0.2, n_rail[0], rail_end + 0.2, n_rail[1])
    drawing.box("m1", -rail_end - 2.0, p_rail[0], rail_end + 2.0, p_rail[1])
    tie_x = -rail_end + 1.5
    while tie_x < rail_end - 1.5:
        drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"},
                      db.DTrans(tie_x - 0.39, sum(n_rail) / 2 - 0.39))
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"},
                      db.DTrans(tie_x - 0.5, sum(p_rail) / 2 - 0.5))
        tie_x += 6.0
    drawing.box("nwell", -rail_end - 2.6, pmos_edge - up * 0.6, rail_end + 2.6,
                p_rail[(up + 1) // 2] + up * 0.9)

    return {"track_y": track_y, "spans": plan["spans"], "drops": plan["drops"], "n_rail": n_rail,
            "p_rail": p_rail, "rail_end": rail_end, "shield_y": shield_y}


def plan_logic(drawing):
    instances = drawing.instances
    divider = next(name for name, (_, ref) in instances.items() if ref == "lo_divider")

    def latch(phase):
        return drawing.take(*[f"{divider}/x" + name.format(phase) for name in LATCH_ORDER])

    # from the centre outward: driver, its complement's driver, the latch, then the clock
    # buffer. the internal clock drops to its receiver and low-pass beside the drivers' drops.
    def half(left):
        chosen = [name for name, (pins, _) in instances.items()
                  if bool(set(pins) & LEFT_NETS) == left]
        receiver, = [instances[name][0] for name in chosen
                     if instances[name][1] == "clock_receiver"]
        items = []
        for name in chosen:
            if instances[name][1] == "lo_driver":
                items += drawing.members(name, DRIVER_ORDER) + [("drop", instances[name][0][1])]
        items += [("drop", receiver[1])] + latch("i" if left else "q")
        for name in chosen:
            if instances[name][1] == "clock_buffer":
                items += drawing.members(name)
        return items

    left, right = half(True), half(False)
    clocks = instances[divider][0][:2]
    plan = plan_rows(drawing, left, right, mirror_twins(left, right), SHIELDED + clocks[::-1])
    plan["clocks"] = clocks
    plan["receivers"] = {-1 if set(pins) & LEFT_NETS else 1: name
                         for name, (pins, ref) in instances.items() if ref == "clock_receiver"}
    plan["limits"] = {side: instances[name][0][2:4] for side, name in plan["receivers"].items()}
    return plan


def draw_receiver(drawing, name, side, anchor):
    """One clock receiver as a cell of its own on the quads' vss rail: pmos over nmos in
    columns, the output column under the clock's drop at anchor and the input outermost.
    Returns the ends of its limit nets on m3 and its outer edge.

    The receiver is kept out of the logic rows because the wiring on its adjustable stage's
    output sets the duty loop's gain: the rows' channel put 11 fF there, 2.7 times the loop
    gain of the schematic and 37 deg of phase margin."""
    devices = drawing.members(name)
    nmos = [device for device in devices if "pmos" not in device["model"]]
    columns = []
    for top in [device for device in devices if "pmos" in device["model"]]:
        bottom = next((device for device in nmos if device["pins"][1] == top["pins"][1]), None) \
            or next(device for device in nmos if device["pins"][0] == top["pins"][0])
        nmos.remove(bottom)
        columns.append({"pmos": top, "nmos": bottom})

    finger = {kind: max(um(column[kind]["w"]) for column in columns) for kind in ("nmos", "pmos")}
    edge = {"nmos": MIXER_RAIL[1] + 0.75 + finger["nmos"]}
    edge["pmos"] = edge["nmos"] + RECEIVER_GAP
    middle = edge["nmos"] + RECEIVER_GAP / 2
    outer = {"nmos": edge["nmos"] - finger["nmos"] - 0.4, "pmos": edge["pmos"] + finger["pmos"] + 0.4}
    rail = (outer["pmos"] + 0.35, outer["pmos"] + 1.35)
    if rail[1] + 0.3 > RC_TOP:
        raise SystemExit(f"{name}: the receiver's vdd rail reaches the clock's feed")

    def x_at(u):
        return anchor + side * u

    # output column first, each column's gate contacts on its outer side
    inputs, reach, drains, u = {}, {"nmos": {}, "pmos": {}}, {}, 0.0
    for column in reversed(columns):
        stripes = {}
        for kind, flip_y, ground in (("nmos", 1, "vss"), ("pmos", -1, "vdd")):
            device = column[kind]
            if device["ng"] != 1:
                raise SystemExit(f"{name}: the receiver cell is drawn for single fingers")
            cell = drawing.layout.create_cell(kind, "SG13_dev",
                                              {"w": device["w"], "l": device["l"], "ng": "1"})
            stripes[kind] = [box.center().x for box in drawing.shapes_of(cell, "m1")]
            activ = drawing.shapes_of(cell, "activ")[0]
            gates = [box for box in drawing.shapes_of(cell, "poly") if box.top > activ.top]
            origin = u + stripes[kind][1]
            point, rotation = frame(x_at(origin), edge[kind], -side, flip_y)
            drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(
                rotation, db.DVector(*point(0.0, -activ.top)))))

            def local_box(layer, x1, y1, x2, y2):
                drawing.box(layer, *point(x1, y1), *point(x2, y2))

            # gate strap out to the contact column on the outer side
            strap = max(box.top for box in gates) - activ.top - 0.06
            local_box("poly", -0.51, strap, gates[0].right, strap + 0.3)
            contact = point(stripes[kind][0] - 0.51, strap + 0.15)
            drawing.square("cont", *contact, 0.16)
            drawing.square("m1", *contact, PAD["m1"])
            inputs.setdefault(device["pins"][1], []).append(contact)

            # source to its rail or outer strap, drain to the middle or outer strap
            drain, _, source, _ = device["pins"]
            for x, net in zip(stripes[kind], (source, drain)):
                far = (MIXER_RAIL[1] if kind == "nmos" else rail[0]) if net == ground \
                    else outer[kind]
                if net == ground or net != column["pmos" if kind == "nmos" else "nmos"]["pins"][0]:
                    drawing.box("m1", *point(x - 0.08, -0.1), point(x + 0.08, 0)[0], far)
                    if net != ground:
                        reach[kind].setdefault(net, []).append(x_at(origin - x))
            drains[drain] = x_at(origin - stripes[kind][1])
        if stripes["nmos"] != stripes["pmos"]:
            raise SystemExit(f"{name}: a column's nmos and pmos differ in length")
        drain = column["nmos"]["pins"][0]
        if drain == column["pmos"]["pins"][0]:
            drawing.box("m1", drains[drain] - 0.08, edge["nmos"] - 0.1, drains[drain] + 0.08,
                        edge["pmos"] + 0.1)
        u += stripes["nmos"][1] + 1.0 + 0.51
    outer_u = u - 1.0

    # straps of the stacks on the outer sides
    for kind, nets in reach.items():
        for net, xs in nets.items():
            drawing.box("m1", min(xs) - 0.08, outer[kind] - 0.1, max(xs) + 0.08, outer[kind] + 0.1)

    # gates: shared ones joined, the stage inputs from the previous column's drain
    limits = {}
    for net, contacts in inputs.items():
        if len(contacts) == 2 and contacts[0][0] == contacts[1][0]:
            x = contacts[0][0]
            drawing.box("m1", x - 0.08, contacts[0][1], x + 0.08, contacts[1][1])
            if net in drains:
                drawing.box("m1", drains[net], middle - 0.1, x, middle + 0.1)
            else:
                drawing.via(x, middle, "m1", "m2")
                drawing.label("m2", net, x, middle)
        else:
            limits[net] = contacts[0]
    low, high = sorted(limits.items(), key=lambda item: item[1][1])
    drawing.via(*low[1], "m1", "m3")
    aside = x_at(outer_u + 0.9)
    drawing.via(*high[1], "m1", "m2")
    drawing.box("m2", high[1][0], high[1][1] - 0.15, aside, high[1][1] + 0.15)
    drawing.via(aside, high[1][1], "m2", "m3")

    # output up to the drop, rails, ties and well
    drawing.via(anchor, middle, "m1", "m3")
    drawing.box("m3", anchor - 0.1, middle, anchor + 0.1, RC_TOP)
    drawing.box("m1", x_at(-0.8), rail[0], x_at(outer_u + 0.5), rail[1])
    supply = x_at(outer_u + 0.3)
    drawing.via(supply, sum(rail) / 2, "m1", "m3")
    drawing.box("m3", supply - 0.1, sum(rail) / 2, supply + 0.1, BIAS_ROWS["vdd"])
    drawing.via(supply, BIAS_ROWS["vdd"], "m2", "m3")
    for u in [0.5 + 3.0 * k for k in range(int(outer_u / 3.0) + 1)]:
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"},
                      db.DTrans(x_at(u) - 0.5, sum(rail) / 2 - 0.5))
        drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"},
                      db.DTrans(x_at(u) - 0.39, sum(MIXER_RAIL) / 2 - 0.39))
    drawing.box("nwell", x_at(-1.0), edge["pmos"] - 0.31, x_at(outer_u + 0.6), rail[1] + 0.35)
    return {low[0]: low[1], high[0]: (aside, high[1][1])}, outer_u + 0.9


def resistor(drawing, device, x, y, direction, count=1):
    """rppd from the head at (x, y), folded into count horizontal segments with the rows going
    down. Returns the far head and the direction of the last row."""
    if device["w"] != "0.5u":
        raise SystemExit(f"rppd of width {device['w']}: the heads are placed for 0.5u")
    segment = round(um(device["l"]) / count, 2)
    for row in range(count):
        rotation = db.DTrans.M45 if direction > 0 else db.DTrans.R90
        placement = db.DTrans(rotation, db.DVector(x + direction * 0.28, y - 0.25))
        cell = drawing.pcell("rppd", {"w": device["w"], "l": f"{segment:g}u", "b": "0"},
                             placement)
        # magic writes rppd without its extblock, so the top cell carries one of its own
        marker = cell.dbbox().transformed(placement)
        drawing.box("extblock", marker.left, marker.bottom, marker.right, marker.top)
        x += direction * (segment + 0.56)
        if row < count - 1:
            drawing.box("m1", x - 0.15, y, x + 0.15, y - RES_PITCH)
            y -= RES_PITCH
            direction = -direction
    return (x, y), direction


def capacitor(drawing, device, x, y, tab_side, tab_y):
    """cap_cmim with its MIM's lower left corner at (x, y); the top plate comes out on m4 at a
    TopVia1 beside the bottom plate, level with tab_y."""
    width, length = um(device["w"]), um(device["l"])
    drawing.pcell("cmim", {"w": device["w"], "l": device["l"]}, db.DTrans(x, y))
    if not y + 0.82 <= tab_y <= y + length - 0.82:
        raise SystemExit(f"top plate tab at {tab_y} outside the capacitor")
    edge = x + width if tab_side > 0 else x
    island = edge + tab_side * 1.21
    drawing.box("tm1", edge - tab_side * 0.5, tab_y - 0.82, island + tab_side * 0.82, tab_y + 0.82)
    drawing.square("m5", island, tab_y, 0.62)
    drawing.square("tv1", island, tab_y, 0.42)
    drawing.via(island, tab_y, "m4", "m5")
    return island, tab_y


def jog(drawing, start, end, lane):
    """m3 from start to the lane, m4 along it, m3 on to end; both ends already on m3. Ends
    closer than a via pitch meet on m3 alone."""
    (x1, y1), (x2, y2) = start, end
    drawing.box("m3", x1 - 0.1, y1, x1 + 0.1, lane)
    drawing.box("m3", x2 - 0.1, lane, x2 + 0.1, y2)
    if abs(x2 - x1) < 0.6:
        drawing.box("m3", min(x1, x2) - 0.19, lane - 0.19, max(x1, x2) + 0.19, lane + 0.19)
        return
    drawing.box("m4", x1 - 0.19, lane - 0.15, x2 + 0.19, lane + 0.15)
    drawing.via(x1, lane, "m3", "m4")
    drawing.via(x2, lane, "m3", "m4")


def sense_networks(drawing, clocks):
    """Resistors and capacitors reached from each internal clock through nets of their own."""
    networks = []
    for clock in clocks:
        reached, names, grown = {clock}, [], True
        while grown:
            grown = False
            for name, device in drawing.devices.items():
                if device["model"] in ("rppd", "cap_cmim") and name not in drawing.drawn \
                        and reached & set(device["pins"][:2]):
                    drawing.take(name)
                    names.append(name)
                    reached |= set(device["pins"][:2]) - set(SUPPLY)
                    grown = True
        outside = {net for name, device in drawing.devices.items() if name not in names
                   for net in device["pins"]}
        sensed, = (reached - {clock}) & outside
        networks.append(([drawing.devices[name] for name in names], sensed))
    return networks


def draw_sense(drawing, logic, networks, starts):
    """Low-pass of each internal clock beside its receiver, mirrored, with the resistors folded
    outward and the capacitors over them. Returns the sensed node of each side on m3."""
    ends = {}
    for side, clock, (parts, sensed) in zip((-1, 1), logic["clocks"], networks):
        anchor, edge = starts[side]
        nets = {net for device in parts for net in device["pins"][:2]} - {clock}
        inner = edge + side * TRACK_PITCH * (len(nets) + 1)
        room = logic["rail_end"] - abs(inner) - 3.0
        drawing.via(anchor, RC_TOP, "m2", "m3")
        drawing.box("m2", anchor, RC_TOP - 0.15, inner, RC_TOP + 0.15)
        drawing.via(inner, RC_TOP, "m1", "m2")

        heads, y = [], RC_TOP
        for device in parts:
            if device["model"] == "rppd":
                heads.append((device["pins"][0], y))
                count = 2 * math.ceil(um(device["l"]) / (2 * room))
                (_, y), _ = resistor(drawing, device, inner, y, side, count)
                heads.append((device["pins"][1], y))
                y -= RES_PITCH
        if y + RES_PITCH - 0.41 < MIXER_RAIL[1]:
            raise SystemExit("the low-pass resistors reach the quads' rail")

        # every head on one column, each net on an m3 column inside it
        columns = {}
        for net, head_y in heads:
            if net == clock:
                continue
            column = columns.setdefault(net, inner - side * TRACK_PITCH * (len(columns) + 1))
            drawing.via(inner, head_y, "m1", "m2")
            drawing.box("m2", inner, head_y - 0.15, column, head_y + 0.15)
            drawing.via(column, head_y, "m2", "m3")
        for net, column in columns.items():
            levels = [head_y for other, head_y in heads if other == net]
            low = sum(MIXER_RAIL) / 2 if net == "vss" else min(levels)
            drawing.box("m3", column - 0.1, low, column + 0.1, max(levels))
        drawing.via(columns["vss"], sum(MIXER_RAIL) / 2, "m1", "m3")

        cap_edge = inner + side * 2.0
        for device in parts:
            if device["model"] != "cap_cmim":
                continue
            net, ground = device["pins"][:2]
            if ground != "vss":
                raise SystemExit(f"low-pass capacitor to {ground}: drawn for vss only")
            width, length = um(device["w"]), um(device["l"])
            mim_x = cap_edge if side > 0 else cap_edge - width
            tab_y = next(head_y for other, head_y in heads if other == net
                         and CAP_BOTTOM + 0.82 <= head_y <= CAP_BOTTOM + length - 0.82)
            island, _ = capacitor(drawing, device, mim_x, CAP_BOTTOM, -side, tab_y)
            drawing.box("m4", island, tab_y - 0.15, columns[net], tab_y + 0.15)
            drawing.via(columns[net], tab_y, "m3", "m4")
            drawing.via(mim_x + width / 2, sum(MIXER_RAIL) / 2, "m1", "m5")
            cap_edge += side * (width + CAP_GAP)
        ends[sensed] = (columns[sensed], min(head_y for net, head_y in heads if net == sensed))
    return ends


def same_size(first, second):
    return all(first[key] == second[key] for key in ("model", "w", "l", "ng"))


def pair_up(devices):
    """Devices whose names differ only in the last letter and whose sizes agree, and the rest."""
    pairs, singles, used = [], [], set()
    for index, name in enumerate(devices):
        if name in used:
            continue
        mate = next((other for other in list(devices)[index + 1:] if other not in used
                     and other[:-1] == name[:-1] and same_size(devices[name], devices[other])),
                    None)
        used.update((name, mate))
        if mate:
            pairs.append((name, mate))
        else:
            singles.append(name)
    return pairs, singles


def halved(device):
    ng = device["ng"]
    return dict(device, w=f"{um(device['w']) / 2:g}u", ng=ng // 2 if ng % 2 == 0 else ng)


def dummy(device):
    rail = "vdd" if "pmos" in device["model"] else "vss"
    return dict(device, pins=[rail] * 4)


def fingered(device):
    """Long fingers split, so that the loop's rows stay low."""
    count = max(device["ng"], math.ceil(um(device["w"]) / LOOP_FINGER))
    return dict(device, ng=count)


def plan_loop(drawing, sensed, limits):
    """Integrator and limit mirrors in rows under the core, with their resistors and
    capacitors."""
    loop = [name for name, (_, ref) in drawing.instances.items() if ref in LOOP_CELLS]
    centre, outer = [], {-1: [], 1: []}
    near = {side: set(limits[side]) | {sensed[side]} for side in (-1, 1)}

    def pull(device, side):
        pins = set(device["pins"][:3])
        return len(pins & near[side]) - len(pins & near[-side])

    def width(side):
        return sum(um(device["l"]) * device["ng"] + 2.0 for device in outer[side])

    for name in loop:
        mos = {key: device for key, device in drawing.devices.items()
               if key.startswith(name + "/") and device["model"].startswith("sg13_lv")}
        pairs, alone = pair_up(mos)
        groups = [[fingered(device)] for device in drawing.take(*alone)]
        if drawing.instances[name][1] in COMMON_CENTROID:
            # halves of each pair on both sides of the axis; the input pair, whose gates
            # differ, goes next to the axis between dummies
            pairs.sort(key=lambda pair: mos[pair[0]]["pins"][1] == mos[pair[1]]["pins"][1])
            for number, pair in enumerate(pairs):
                first, second = [fingered(halved(device)) for device in drawing.take(*pair)]
                centre += [second, first] + ([dummy(first), "sensed"] if number == 0 else [])
        else:
            groups += [[fingered(device) for device in drawing.take(*pair)] for pair in pairs]

        # the rest goes to the side whose receiver or low-pass it serves, the closest ones
        # outermost; pairs split between the sides
        placed = {-1: [], 1: []}
        while groups:
            group = max(groups, key=lambda group: max(abs(pull(device, 1)) for device in group))
            groups.remove(group)
            if len(group) == 2 and pull(group[0], 1) > pull(group[1], 1):
                group.reverse()
            if len(group) == 2:
                sides = zip((-1, 1), group)
            else:
                side = max((-1, 1), key=lambda side: (pull(group[0], side), -width(side)))
                sides = [(side, group[0])]
            for side, device in sides:
                placed[side].append(device)
                near[side] |= set(device["pins"][:3]) - set(SUPPLY)
        for side in (-1, 1):
            outer[side] += placed[side][::-1]

    # resistors under the rows: a matched pair mirrored from the axis, the others centred
    others = [name for name, device in drawing.devices.items()
              if name.split("/")[0] in loop and name not in drawing.drawn]
    resistors = {name: drawing.devices[name] for name in others
                 if drawing.devices[name]["model"] == "rppd"}
    capacitors = drawing.take(*[name for name in others
                                if drawing.devices[name]["model"] == "cap_cmim"])
    pairs, alone = pair_up(resistors)
    strings = [[(device, side) for device, side in zip(drawing.take(*pair), (-1, 1))]
               for pair in pairs] + [[(device, 0)] for device in drawing.take(*alone)]

    # resistors with a vss end go above the rows, next to their vss rail, the others below.
    # nets that leave the rows go up to the low-passes, the receivers and the upper resistors,
    # and down to the lower ones; the integrator's own leave next to it.
    upper = [string for string in strings
             if any("vss" in device["pins"][:2] for device, _ in string)]
    lower = [string for string in strings if string not in upper]

    def leaving(group):
        found = {-1: [], 1: []}
        for string in group:
            for device, side in string:
                for net in device["pins"][:2]:
                    if net not in SUPPLY + tuple(found[-1] + found[1]):
                        found[side or -1].append(net)
        return found
    up = {side: [sensed[side]] + limits[side] for side in (-1, 1)}
    above, below = leaving(upper), leaving(lower)
    # the sensed nodes come down just outside the input pair
    inner = {net for device in centre if device != "sensed" for net in device["pins"][:3]}
    left, right = [], []
    for side, items in ((-1, left), (1, right)):
        items += [("drop", sensed[side]) if item == "sensed" else item for item in centre]
        leave = up[side][1:] + above[side] + below[side]
        items += [("drop", net) for net in leave if net in inner]
        items += outer[side]
        items += [("drop", net) for net in leave if net not in inner]
    left += [("drop", device["pins"][0]) for device in capacitors]
    plan = plan_rows(drawing, left, right, shielded=list(sensed.values()), packed=True)
    plan.update(up=up, above=above[-1] + above[1], below=below[-1] + below[1], upper=upper,
                lower=lower, capacitors=capacitors)
    return plan


def fold(device, side, room):
    """Smallest odd number of rows in which the resistor fits the room beside the axis."""
    return 2 * math.ceil(um(device["l"]) / (2 * room * (1 if side else 2)) - 0.5) + 1


def draw_string(drawing, string, y, rows, lane, room, taken):
    """A mirrored pair of resistors meeting at the axis, or one centred, folded so that the
    ends sit at opposite sides. Supply ends strap to their rail on m1, the others jog to their
    drops once their columns clear the ones taken. Returns the rows used."""
    heads = []
    for device, side in string:
        pins = device["pins"][:2]
        if side:
            shared, = set(pins) & set(string[1 - (side + 1) // 2][0]["pins"][:2])
            pins = [shared] + [net for net in pins if net != shared]
        else:
            pins.sort(key=lambda net: {"vdd": 0, "vss": 2}.get(net, 1))
        count = fold(device, side, room)
        segment = round(um(device["l"]) / count, 2) + 0.56
        start = side * 0.3 if side else -segment / 2
        heads.append((device, side, pins, count, start, start + (side or 1) * segment))
    shift = 0.0
    while any(abs(x + (side or 1) * shift - other) < 0.6 for _, side, pins, _, *ends in heads
              for net, x in zip(pins, ends) if net not in SUPPLY for other in taken):
        shift += 0.05
    for device, side, pins, count, start, far in heads:
        start, far = start + (side or 1) * shift, far + (side or 1) * shift
        (_, last_y), _ = resistor(drawing, device, start, y, side or 1, count)
        for net, x, head_y in zip(pins, (start, far), (y, last_y)):
            if net in SUPPLY:
                rail = rows["n_rail"][1] if net == "vss" else rows["p_rail"][0]
                drawing.box("m1", x - 0.15, head_y, x + 0.15, rail)
            else:
                taken.append(x)
                drawing.via(x, head_y, "m1", "m3")
                jog(drawing, (rows["drops"][net], rows["track_y"][net]), (x, head_y), lane[net])
    return max(count for *_, count, _, _ in heads)


def draw_loop(drawing, plan, logic, targets):
    """The loop's rows upside down, nmos on top, so that their vss rail faces the core's."""
    # lanes above: the sensed node and the limits of each side level with their mirror images,
    # then one for each upper resistor net; lanes below, one for each lower resistor net
    up = plan["up"]
    lane = {net: LANE_TOP - TRACK_PITCH * number
            for side in (-1, 1) for number, net in enumerate(up[side])}
    first = max(len(up[-1]), len(up[1]))
    lane.update({net: LANE_TOP - TRACK_PITCH * (first + number)
                 for number, net in enumerate(plan["above"])})
    lane_low = min(lane.values())
    upper_top = lane_low - 1.0
    room = logic["rail_end"] - 3.0
    upper_rows = sum(max(fold(device, side, room) for device, side in string)
                     for string in plan["upper"])
    top = upper_top - RES_PITCH * upper_rows + 0.3
    nmos_edge = top - plan["finger_max"]["nmos"] - 2.5
    rows = draw_rows(drawing, plan, nmos_edge, logic["rail_end"], up=-1)
    bottom = nmos_edge - plan["height"] + plan["finger_max"]["nmos"] + 2.5
    track_y, drops = rows["track_y"], rows["drops"]
    for net in drops:
        drawing.via(drops[net], track_y[net], "m2", "m3")

    # shields of the sensed nets
    for side in (-1, 1):
        x = side * (rows["rail_end"] - 0.3)
        drawing.box("m1", x - 0.3, rows["n_rail"][0], x + 0.3, min(rows["shield_y"]) - 0.3)

    for side in (-1, 1):
        for net in up[side]:
            jog(drawing, (drops[net], track_y[net]), targets[net], lane[net])
    taken = list(drops.values())
    y = upper_top
    for string in plan["upper"]:
        y -= RES_PITCH * draw_string(drawing, string, y, rows, lane, room, taken)

    lane.update({net: bottom - TRACK_PITCH * (number + 1)
                 for number, net in enumerate(plan["below"])})
    y = bottom - TRACK_PITCH * (len(plan["below"]) + 1) - 0.6
    for string in plan["lower"]:
        y -= RES_PITCH * draw_string(drawing, string, y, rows, lane, room, taken)

    # integrating capacitors over the rows, top plate out at the left
    for device in plan["capacitors"]:
        width, length = um(device["w"]), um(device["l"])
        net = device["pins"][0]
        rail_y = sum(rows["n_rail"]) / 2
        island, tab_y = capacitor(drawing, device, -width / 2, rail_y + 1.0 - length, -1,
                                  track_y[net])
        drawing.box("m4", drops[net] - 0.19, tab_y - 0.15, island, tab_y + 0.15)
        drawing.via(drops[net], tab_y, "m3", "m4")
        for x in (-width / 2 + 1.0, width / 2 - 1.0):
            drawing.via(x, rail_y, "m1", "m5")
    return rows


SWITCHES = {
    "s1": ("ip", "lo_i", "ifp"), "s2": ("in", "lo_i", "ifn"),
    "s3": ("in", "lo_ib", "ifp"), "s4": ("ip", "lo_ib", "ifn"),
    "t1": ("qp", "lo_q", "ifp"), "t2": ("qn", "lo_q", "ifn"),
    "t3": ("qn", "lo_qb", "ifp"), "t4": ("qp", "lo_qb", "ifn"),
}
# left half from the outer end inward; each unit is one I finger and one Q finger on a shared IF stripe
LEFT_UNITS = [("s1", "t1"), ("s4", "t4"), ("s3", "t3"), ("s2", "t2"),
              ("s3", "t3"), ("s2", "t2"), ("s1", "t1"), ("s4", "t4")]


def draw_mixer(drawing, logic):
    for name, (_, ref) in drawing.instances.items():
        if ref == "mixer_quad":
            for switch in drawing.members(name):
                if um(switch["w"]) != 4 * FINGER_W or switch["ng"] != 4 or switch["l"] != "0.13u":
                    raise SystemExit(f"{name}: the quad row is drawn for four {FINGER_W} um fingers")
    units = []
    for number, (first, second) in enumerate(LEFT_UNITS):
        units.append((number, (first, second)))
        units.append((15 - number, (second, first)))
    gate_xs = {net: [] for net in LO_BUSES}
    for number, (first, second) in sorted(units):
        x0 = (number - 8) * UNIT_PITCH + 0.24
        drawing.pcell("nmos", {"w": f"{2 * FINGER_W:g}u", "l": "0.13u", "ng": "2"},
                      db.DTrans(x0, 0.0))
        outer, lo_first, shared = SWITCHES[first]
        other, lo_second, shared_too = SWITCHES[second]
        assert shared == shared_too
        for x, net in ((x0 + 0.15, outer), (x0 + 0.66, shared), (x0 + 1.17, other)):
            y = MIXER_TRACKS[net]
            drawing.box("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            drawing.square("v1", x, y, 0.19)
        for x, net in ((x0 + 0.405, lo_first), (x0 + 0.915, lo_second)):
            drawing.box("poly", x - 0.065, 6.1, x + 0.065, 6.4)
            drawing.box("poly", x - 0.15, 6.33, x + 0.15, 6.63)
            drawing.square("cont", x, 6.48, 0.16)
            drawing.square("m1", x, 6.48, 0.31)
            bus = LO_BUSES[net]
            drawing.box("m1", x - 0.08, 6.48, x + 0.08, bus)
            drawing.box("m1", x - 0.105, bus - 0.145, x + 0.105, bus + 0.145)
            drawing.square("v1", x, bus, 0.19)
            gate_xs[net].append(x)

    # dummy fingers, every terminal on vss
    row_left = -8 * UNIT_PITCH + 0.24
    for x0, flip in ((row_left - 1.2, 1), (-row_left + 1.2, -1)):
        origin = x0 if flip > 0 else x0 - 0.81
        drawing.pcell("nmos", {"w": f"{FINGER_W:g}u", "l": "0.13u", "ng": "1"},
                      db.DTrans(origin, 0.0))
        for x in (origin + 0.15, origin + 0.66):
            drawing.box("m1", x - 0.08, 0.0, x + 0.08, MIXER_RAIL[1])
        gate = origin + 0.405
        contact = origin + 0.15 - 0.51 if flip > 0 else origin + 0.66 + 0.51
        drawing.box("poly", min(gate - 0.065, contact - 0.15), -0.48,
                    max(gate + 0.065, contact + 0.15), -0.15)
        drawing.square("cont", contact, -0.33, 0.16)
        drawing.box("m1", contact - 0.155, -0.175, contact + 0.155, MIXER_RAIL[1])

    # source, drain and LO buses
    row_right = -row_left
    for net, y in MIXER_TRACKS.items():
        drawing.box("m2", row_left - 0.3, y - 0.2, row_right + 0.3, y + 0.2)
    for net, y in LO_BUSES.items():
        xs = gate_xs[net] + [logic["drops"][net]]
        drawing.box("m2", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
        x = logic["drops"][net]
        top = logic["track_y"][net]
        drawing.box("m3", x - STUB_WIDTH / 2, y - 0.145, x + STUB_WIDTH / 2, top + 0.145)
        drawing.square("v2", x, y, 0.19)
        drawing.square("v2", x, top, 0.19)

    # substrate rail under the row
    drawing.box("m1", -logic["rail_end"] - 0.2, MIXER_RAIL[0], logic["rail_end"] + 0.2,
                MIXER_RAIL[1])
    x = row_left - 1.0
    while x < row_right + 1.0:
        drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"},
                      db.DTrans(x - 0.39, sum(MIXER_RAIL) / 2 - 0.39))
        x += 3.6
    return row_left, row_right


def draw_bias(drawing, logic):
    """IF pin dividers: ifp on the left, ifn mirrored on the right."""
    rail_end = logic["rail_end"]
    for side, pin in ((-1, "ifp"), (1, "ifn")):
        tap_x = side * BIAS_TAP_X
        for supply in ("vdd", "vss"):
            name, = [name for name, device in drawing.devices.items()
                     if device["model"] == "rppd" and device["pins"][:2] == [pin, supply]]
            y = BIAS_ROWS[supply]
            (far_x, _), _ = resistor(drawing, *drawing.take(name), tap_x, y, side)
            drawing.via(tap_x, y, "m1", "m3")
            if supply == "vss":
                drawing.box("m1", far_x - 0.15, y, far_x + 0.15, MIXER_RAIL[1])
            else:
                drawing.via(far_x, y, "m1", "m2")
                strap_x = side * (rail_end + 1.0)
                drawing.box("m2", far_x, y - 0.2, strap_x, y + 0.2)
                drawing.via(strap_x, y, "m2", "m3")
                drawing.via(strap_x, sum(logic["p_rail"]) / 2, "m1", "m3")
                drawing.box("m3", strap_x - 0.2, y, strap_x + 0.2, sum(logic["p_rail"]) / 2)
        track = MIXER_TRACKS[pin]
        drawing.box("m3", tap_x - 0.1, BIAS_ROWS["vdd"], tap_x + 0.1, track + 0.145)
        drawing.square("v2", tap_x, track, 0.19)

    # vss straps join the mixer rail, the logic rail and the channel shields
    for side in (-1, 1):
        x = side * (rail_end - 0.3)
        drawing.box("m1", x - 0.3, MIXER_RAIL[0], x + 0.3, max(logic["shield_y"]) + 0.3)


def main():
    drawing = Drawing()
    logic_plan = plan_logic(drawing)
    networks = sense_networks(drawing, logic_plan["clocks"])
    loop_plan = plan_loop(drawing, {side: net for side, (_, net) in zip((-1, 1), networks)},
                          logic_plan["limits"])
    rail_end = max(logic_plan["half_width"], loop_plan["half_width"]) + 1.0
    logic = draw_rows(drawing, logic_plan, LO_BUS_TOP + 3.5 + logic_plan["finger_max"]["nmos"],
                      rail_end)
    logic.update(clocks=logic_plan["clocks"], limits=logic_plan["limits"])
    row_left, row_right = draw_mixer(drawing, logic)
    draw_bias(drawing, logic)

    # receivers under their clocks' drops, each low-pass beyond its receiver
    starts, targets = {}, {}
    for side, name in logic_plan["receivers"].items():
        clock = drawing.instances[name][0][1]
        anchor, track = logic["drops"][clock], logic["track_y"][clock]
        limits, extent = draw_receiver(drawing, name, side, anchor)
        targets.update(limits)
        drawing.box("m3", anchor - 0.1, track, anchor + 0.1, RC_TOP)
        drawing.via(anchor, track, "m2", "m3")
        starts[side] = (anchor, anchor + side * extent)
    targets.update(draw_sense(drawing, logic, networks, starts))
    loop = draw_loop(drawing, loop_plan, logic, targets)

    # the loop's rails join the core's straps
    for side in (-1, 1):
        x = side * (rail_end - 0.3)
        drawing.box("m1", x - 0.3, MIXER_RAIL[0], x + 0.3, loop["n_rail"][0])
        strap, y = side * (rail_end + 1.0), sum(loop["p_rail"]) / 2
        drawing.box("m3", strap - 0.2, y, strap + 0.2, BIAS_ROWS["vdd"])
        drawing.via(strap, y, "m1", "m3")

    # ports on metal, plus the nets that benches probe
    for net, y in MIXER_TRACKS.items():
        drawing.label("m2", net, row_right, y)
    for net, y in LO_BUSES.items():
        drawing.label("m2", net, logic["drops"][net], y)
    for net in CHANNEL_LABELS:
        for rows in (logic, loop):
            if net in rows["track_y"]:
                drawing.label("m2", net, rows["spans"][net][0], rows["track_y"][net])
                break
    drawing.label("m1", "vss", 0.0, sum(logic["n_rail"]) / 2)
    drawing.label("m1", "vdd", 0.0, sum(logic["p_rail"]) / 2)

    missing = set(drawing.devices) - drawing.drawn
    if missing:
        raise SystemExit(f"devices of iq_core not drawn: {sorted(missing)}")

    drawing.top.flatten(True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


main()
