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
          "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "extblock": (111, 0)}
TEXTS = {"m1": (8, 25), "m2": (10, 25)}
METALS = ["m1", "m2", "m3"]
VIAS = ["v1", "v2"]
PAD = {"m1": 0.31, "m2": 0.38, "m3": 0.38}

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

# logic rows (divider and drivers)
HALF_TWINS = {"lo_i": "lo_q", "lo_ib": "lo_qb", "pre_i": "pre_q", "pre_ib": "pre_qb",
              "xi": "xq", "xib": "xqb"}
# nets that cross the whole channel run between vss shields, with the clocks next to the pmos
# row. unshielded, the clocks coupled into one latch's outputs only (0.7 deg at slow_cold), and
# with the clocks at the nmos side the pass-gate clock stubs ran beside the latch nodes (0.4 deg).
SHIELDED = ["i", "q", "ib", "qb", "clkn", "clkp"]
NMOS_EDGE = 15.6
N_FINGER_MAX = 2.5
P_FINGER_MAX = 5.0


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("iq_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: self.layout.layer(*spec) for name, spec in TEXTS.items()}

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


def read_devices(path):
    """Instances of one leaf subcircuit: name, pins, model and sizes."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or "sg13_lv" not in line:
            continue
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        devices[fields[0]] = {"pins": fields[1:5], "model": fields[5], "w": sizes["w"],
                              "l": sizes["l"], "ng": int(sizes.get("ng", "1"))}
    return devices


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


def build_logic(drawing):
    divider = read_devices(CELLS / "lo_divider.spice")
    driver = read_devices(CELLS / "lo_driver.spice")

    def latch(prefix):
        order = ["pass{}n", "pass{}p", "pass{}bn", "pass{}bp", "keep{}an", "keep{}ap",
                 "keep{}bn", "keep{}bp", "out{}an", "out{}ap", "out{}bn", "out{}bp"]
        return [(divider["x" + name.format(prefix)], divider["x" + name.format(prefix)]["pins"])
                for name in order]

    def chain(phase, into, partner):
        rename = {"in": into, "out": "lo_" + phase, "pre": "pre_" + phase,
                  "pre_other": "pre_" + partner, "vdd": "vdd", "vss": "vss"}
        return [(driver[name], [rename[pin] for pin in driver[name]["pins"]])
                for name in ["xstage1n", "xstage1p", "xalignn", "xalignp", "xstage2n", "xstage2p"]]

    # from the centre outward: driver, its complement's driver, then the latch
    left = chain("i", "i", "ib") + [("drop", "lo_i")] + chain("ib", "ib", "i") \
        + [("drop", "lo_ib")] + latch("i")
    right = chain("q", "q", "qb") + [("drop", "lo_q")] + chain("qb", "qb", "q") \
        + [("drop", "lo_qb")] + latch("q")

    rows = {"nmos": [], "pmos": []}
    drops = {}
    half_widths = []
    for side, items in ((-1, left), (1, right)):
        cursor = 0.0
        layouts = []
        for item in items:
            if item[0] == "drop":
                layouts.append(("drop", cursor + DROP_WIDTH / 2, item[1]))
                cursor += DROP_WIDTH
                continue
            spec, nets = item
            kind = "pmos" if "pmos" in spec["model"] else "nmos"
            params = {"w": spec["w"], "l": spec["l"], "ng": str(spec["ng"])}
            cell = drawing.layout.create_cell(kind, "SG13_dev", params)
            stripes = [box.center().x for box in drawing.shapes_of(cell, "m1")]
            activ = drawing.shapes_of(cell, "activ")[0]
            gates = [box for box in drawing.shapes_of(cell, "poly") if box.top > activ.top]
            if len(stripes) != spec["ng"] + 1 or len(gates) != spec["ng"]:
                raise SystemExit(f"{kind} {params}: unexpected PCell geometry")
            gate_column = stripes[-1] + 0.51
            layouts.append(("device", cursor, kind, cell, stripes, activ, gates, gate_column, nets))
            cursor += gate_column + 0.15 + DEVICE_GAP
        half_widths.append(cursor)
        for entry in layouts:
            if entry[0] == "drop":
                drops[entry[2]] = side * (DEVICE_GAP + entry[1])
                continue
            _, start, kind, cell, stripes, activ, gates, gate_column, nets = entry
            if side < 0:
                origin_x, flip_x = -(DEVICE_GAP + start), -1
            else:
                origin_x, flip_x = DEVICE_GAP + start, 1
            rows[kind].append((origin_x, flip_x, cell, stripes, activ, gates, gate_column, nets))
    return rows, drops, max(half_widths) + DEVICE_GAP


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


def draw_logic(drawing):
    rows, drops, half_width = build_logic(drawing)
    stubs = {"nmos": [], "pmos": []}
    nmos_edge = NMOS_EDGE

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
    # local nets of the right half take their left twin's track, so both halves see the same wiring
    assignment, count = pack_tracks({net: spans[net] for net in HALF_TWINS})
    for net, twin in HALF_TWINS.items():
        assignment[twin] = assignment[net]
    shields = []
    for net in SHIELDED:
        shields.append(count)
        assignment[net] = count + 1
        count += 2
    shields.append(count)
    count += 1
    if set(assignment) != set(spans):
        raise SystemExit(f"channel nets without a track: {set(spans) ^ set(assignment)}")
    first_track = nmos_edge + 0.95
    track_y = {net: first_track + TRACK_PITCH * number for net, number in assignment.items()}
    pmos_edge = first_track + TRACK_PITCH * (count - 1) + 0.95

    for net, (low, high) in spans.items():
        drawing.box("m2", low - 0.3, track_y[net] - TRACK_WIDTH / 2,
                    high + 0.3, track_y[net] + TRACK_WIDTH / 2)
    strap_x = half_width + 0.7
    shield_y = [first_track + TRACK_PITCH * number for number in shields]
    for y in shield_y:
        drawing.box("m2", -strap_x - 0.2, y - TRACK_WIDTH / 2, strap_x + 0.2, y + TRACK_WIDTH / 2)
        for x in (-strap_x, strap_x):
            drawing.square("v1", x, y, 0.19)

    for kind, edge, flip_y, finger_max, rail_net in (("nmos", nmos_edge, 1, N_FINGER_MAX, "vss"),
                                                     ("pmos", pmos_edge, -1, P_FINGER_MAX, "vdd")):
        for origin_x, flip_x, cell, stripes, activ, gates, gate_column, nets in rows[kind]:
            point, rotation = frame(origin_x, edge, flip_x, flip_y)
            draw_logic_device(drawing, point, rotation, cell, stripes, activ, gates, gate_column,
                              nets, rail_net, finger_max, stubs[kind])
        for net, x, y in stubs[kind]:
            target = track_y[net]
            drawing.box("m3", x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2,
                        target + flip_y * 0.145)
            drawing.square("v2", x, target, 0.19)

    # rails and ties
    n_rail = (nmos_edge - N_FINGER_MAX - 2.5, nmos_edge - N_FINGER_MAX - 1.8)
    p_rail = (pmos_edge + P_FINGER_MAX + 1.8, pmos_edge + P_FINGER_MAX + 2.8)
    rail_end = half_width + 1.0
    drawing.box("m1", -rail_end - 0.2, n_rail[0], rail_end + 0.2, n_rail[1])
    drawing.box("m1", -rail_end - 2.0, p_rail[0], rail_end + 2.0, p_rail[1])
    tie_x = -half_width + 0.5
    while tie_x < half_width - 0.5:
        drawing.pcell("ptap1", {"w": "0.78u", "l": "0.78u"},
                      db.DTrans(tie_x - 0.39, sum(n_rail) / 2 - 0.39))
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"},
                      db.DTrans(tie_x - 0.5, sum(p_rail) / 2 - 0.5))
        tie_x += 6.0
    drawing.box("nwell", -rail_end - 2.6, pmos_edge - 0.6, rail_end + 2.6, p_rail[1] + 0.9)

    return {"track_y": track_y, "drops": drops, "n_rail": n_rail, "p_rail": p_rail,
            "rail_end": rail_end, "shield_top": max(shield_y)}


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
    resistors = {"vdd": "31.4u", "vss": "10.4u"}
    rail_end = logic["rail_end"]
    for side, pin in ((-1, "ifp"), (1, "ifn")):
        tap_x = side * BIAS_TAP_X
        rotation = db.DTrans.R90 if side < 0 else db.DTrans.M45
        for supply, length in resistors.items():
            y = BIAS_ROWS[supply]
            placement = db.DTrans(rotation, db.DVector(tap_x + side * 0.28, y - 0.25))
            resistor = drawing.pcell("rppd", {"w": "0.5u", "l": length, "b": "0"}, placement)
            # magic writes rppd without its extblock, so the top cell carries one of its own
            marker = resistor.dbbox().transformed(placement)
            drawing.box("extblock", marker.left, marker.bottom, marker.right, marker.top)
            drawing.via(tap_x, y, "m1", "m3")
            far_x = tap_x + side * (float(length.rstrip("u")) + 0.56)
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
        drawing.box("m1", x - 0.3, MIXER_RAIL[0], x + 0.3, logic["shield_top"] + 0.3)


def main():
    drawing = Drawing()
    logic = draw_logic(drawing)
    row_left, row_right = draw_mixer(drawing, logic)
    draw_bias(drawing, logic)

    # ports on metal, plus the LO nets that benches probe
    for net, y in MIXER_TRACKS.items():
        drawing.label("m2", net, row_right, y)
    for net, y in LO_BUSES.items():
        drawing.label("m2", net, logic["drops"][net], y)
    for net in ("clkp", "clkn"):
        y = logic["track_y"][net]
        drawing.label("m2", net, 0.0, y)
    drawing.label("m1", "vss", 0.0, sum(logic["n_rail"]) / 2)
    drawing.label("m1", "vdd", 0.0, sum(logic["p_rail"]) / 2)

    drawing.top.flatten(True)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


main()
