# DAC1 layout
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "TopMetal2": (134, 0), "NWell": (31, 0)}
TEXT_DATATYPE = 25

# array of unit capacitors, dummy ring included
UNIT = 6.4
HALF = 4.51
SLOT = 8.4
COLUMNS = 11
ROWS = 4
ARRAY_Y = 30.6
P_SLOTS = [(1, 1), (2, 1), (3, 1), (4, 1), (1, 2), (2, 2), (3, 2), (4, 2)]
HALF_P_SLOT = (5, 2)
CENTRE_X = (COLUMNS // 2) * SLOT + UNIT / 2

# switch tiles: one device column every 1.9 um, PMOS columns offset by half of it
PITCH = 1.9
TILE_COLUMNS = 6
HALF_COLUMNS = 3
TILES_X = CENTRE_X - 4 * TILE_COLUMNS * PITCH - HALF_COLUMNS * PITCH / 2
ROW_LEFT = TILES_X - 0.25
ROW_RIGHT = TILES_X + (8 * TILE_COLUMNS + HALF_COLUMNS) * PITCH + 0.25
STRAP_X = ROW_LEFT - 1.45

NMOS_TOP = 6.3
NMOS_PAD = 3.85
PMOS_BOTTOM = 11.1
PMOS_PAD = 13.55
TRACKS = {"phi1d": 1.4, "phi2d": 2.0, "zh": 2.6, "nh": 3.2, "ph": 3.2,
          "vrefn": 6.9, "bp": 7.5, "bn": 8.1, "inp": 8.7, "inn": 9.3, "vcm": 9.9, "vrefp": 10.5,
          "pb": 14.2, "nb": 14.2, "zb": 14.8, "phi2db": 15.4, "phi1db": 16.0}
SHARED = ["phi1d", "phi1db", "vrefn", "vrefp", "inp", "inn", "vcm"]
VSS_RAIL = (0.0, 0.8)
VDD_RAIL = (16.6, 17.6)
NWELL = (10.7, 18.0)
TILE_TOP = 18.5
CHANNEL_Y = 19.1
CHANNEL_PITCH = 0.6

# one element tile: (width, gate, source, drain) per column, source on the left stripe
ELEMENT_NMOS = [(2, "phi1d", "inp", "bp"), (2, "zh", "vcm", "bp"), (1, "nh", "vrefn", "bp"),
                (1, "ph", "vrefn", "bn"), (2, "zh", "vcm", "bn"), (2, "phi1d", "inn", "bn")]
ELEMENT_PMOS = [(2, "phi1db", "inp", "bp"), (2, "zb", "vcm", "bp"), (2, "pb", "vrefp", "bp"),
                (2, "nb", "vrefp", "bn"), (2, "zb", "vcm", "bn"), (2, "phi1db", "inn", "bn")]
HALF_NMOS = [(1, "phi1d", "vcm", "bp"), (1, "phi2d", "vrefn", "bn"), (1, "phi1d", "vcm", "bn")]
HALF_PMOS = [(1, "phi1db", "vcm", "bp"), (1, "phi2db", "vrefp", "bp"), (1, "phi1db", "vcm", "bn")]
LOCAL = ["bp", "bn", "pb", "nb", "zb", "ph", "nh", "zh"]

# top-plate switches above the array, the n side mirrored about the centre:
# (distance of the device from the centre, gate, source, drain stripe toward the centre)
NORTH_TRACKS = {"top": 65.2, "vcmi": 66.0, "vgp": 66.6, "vgn": 67.2, "phi1": 72.9, "phi2": 73.5}
NORTH_BOTTOM = 67.8
NORTH_PAD = 72.25
NORTH_VSS = (74.1, 74.9)
TOP_SWITCHES = {"topp": [(11.7, "phi1", "vcmi", "right"), (6.7, "phi2", "vgp", "left")],
                "topn": [(11.7, "phi1", "vcmi", "left"), (6.7, "phi2", "vgn", "right")]}
TOP_EXITS = {"topp": (4, 2), "topn": (6, 2)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}
        self.segments = {}

    def layer(self, name, datatype=None):
        number, drawn = LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name, TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(x, y)))

    def place(self, pcell, x, y, turned=False, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(pcell)
            self.variants[key] = self.layout.add_pcell_variant(self.library, declaration.id(), params)
        rotation = db.DTrans.R90 if turned else db.DTrans.R0
        self.top.insert(db.DCellInstArray(self.variants[key], db.DTrans(rotation, x, y)))

    def via(self, bottom, top, x, y, turned=False, columns=1, rows=1):
        self.place("via_stack", x, y, turned, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

    def reach(self, net, y, x):
        self.segments.setdefault((net, y), []).append(x)

    def write(self, path):
        self.layout.write(path)


def slot_origin(column, row):
    return column * SLOT, ARRAY_Y + row * SLOT


def slot_centre(column, row):
    x, y = slot_origin(column, row)
    return x + UNIT / 2, y + UNIT / 2


def mirrored(slot):
    return COLUMNS - 1 - slot[0], ROWS - 1 - slot[1]


def draw_array(drawing):
    units = {}
    for element, slot in enumerate(P_SLOTS):
        units[slot] = ("topp", f"bp{element}", UNIT)
        units[mirrored(slot)] = ("topn", f"bn{element}", UNIT)
    units[HALF_P_SLOT] = ("topp", "bhp", HALF)
    units[mirrored(HALF_P_SLOT)] = ("topn", "bhn", HALF)

    # place active and dummy units
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = slot_origin(column, row)
            size = units.get((column, row), (None, None, UNIT))[2]
            offset = (UNIT - size) / 2
            drawing.place("cmim", round(x + offset, 3), round(y + offset, 3), w=f"{size}u", l=f"{size}u")

    # pair the two rows of each column on TopMetal1, so that every full unit has one bridge
    fingers = {"topp": [], "topn": []}
    for column in range(COLUMNS):
        top = units.get((column, 1), (None,))[0]
        if top and units[column, 2][0] == top:
            bridge(drawing, "TopMetal1", (column, 1), (column, 2), 2.0)
            x, y = slot_centre(column, 1)
            fingers[top].append((x, y + SLOT / 2, x))

    # join the dummy ring on Metal5 and TopMetal1, tied to vss
    ring = [(column, row) for column in range(COLUMNS) for row in range(ROWS) if (column, row) not in units]
    for column, row in ring:
        for step in ((1, 0), (0, 1)):
            other = (column + step[0], row + step[1])
            if other in ring:
                bridge(drawing, "Metal5", (column, row), other, 2.0)
                bridge(drawing, "TopMetal1", (column, row), other, 2.0)
    x, y = slot_centre(0, 0)
    drawing.rect("TopVia1", x - 0.21, y + SLOT / 2 - 0.21, x + 0.21, y + SLOT / 2 + 0.21)
    x, y = slot_centre(0, 1)
    drawing.rect("Metal5", STRAP_X - 0.2, y - 0.5, x, y + 0.5)
    drawing.via("Metal1", "Metal5", STRAP_X + 0.3, y, columns=2, rows=2)

    # raise each pair and each half unit on a TopMetal2 finger over the dummy row
    # The n-side half unit's finger jogs clear of the p-side half unit above it.
    north = NORTH_TRACKS["top"]
    x, y = slot_centre(*HALF_P_SLOT)
    fingers["topp"].append((x - 0.8, y, x - 0.8))
    x, y = slot_centre(*mirrored(HALF_P_SLOT))
    fingers["topn"].append((x + 0.8, y, x + 3.4))
    for top, points in fingers.items():
        for x_via, y, x in points:
            drawing.via("TopMetal1", "TopMetal2", x_via, y)
            drawing.rect("TopMetal2", min(x, x_via) - 1.0, y - 1.0, max(x, x_via) + 1.0, y + 1.0)
            drawing.rect("TopMetal2", x - 1.0, y - 1.0, x + 1.0, north + 1.0)

        # gather the fingers on a bus and take it down to the switches
        xs = [x for _, _, x in points]
        drawing.rect("TopMetal2", min(xs) - 1.0, north - 1.0, max(xs) + 1.0, north + 1.0)
        x = slot_centre(*TOP_EXITS[top])[0]
        drawing.via("TopMetal1", "TopMetal2", x, north)
        drawing.via("Metal2", "TopMetal1", x, north, columns=2, rows=2)
        drawing.reach(top, north, x)
    return units


def bridge(drawing, layer, slot, other, width):
    (x1, y1), (x2, y2) = slot_centre(*slot), slot_centre(*other)
    if y1 == y2:
        drawing.rect(layer, x1, y1 - width / 2, x2, y1 + width / 2)
    else:
        drawing.rect(layer, x1 - width / 2, y1, x1 + width / 2, y2)


# Source and drain stripes run to their tracks one way, the gate the other.
def draw_device(drawing, kind, width, x, bottom, gate_pad, tracks, nets, drain_side="right", up=True):
    gate, source, drain = nets
    drawing.place(kind, x, bottom, w=f"{width}u", l="0.13u", ng="1")
    top = bottom + width
    stripes = {"left": x + 0.15, "right": x + 0.66}
    source_side = "left" if drain_side == "right" else "right"

    # run source and drain to their tracks
    edge = top if up else bottom
    for side, net, track in ((source_side, source, tracks[0]), (drain_side, drain, tracks[1])):
        drawing.rect("Metal1", stripes[side] - 0.08, edge, stripes[side] + 0.08, track + (0.145 if up else -0.145))
        drawing.via("Metal1", "Metal2", stripes[side], track, turned=True)
        drawing.reach(net, track, stripes[side])

    # run the gate to its track
    middle = x + 0.405
    drawing.rect("GatPoly", x + 0.34, bottom if up else top, x + 0.47, gate_pad)
    drawing.via("GatPoly", "Metal1", middle, gate_pad)
    drawing.rect("Metal1", middle - 0.08, gate_pad, middle + 0.08, tracks[2] + (-0.145 if up else 0.145))
    drawing.via("Metal1", "Metal2", middle, tracks[2], turned=True)
    drawing.reach(gate, tracks[2], middle)


def draw_tile(drawing, x, nmos, pmos, suffix, half=False):
    def net(name):
        if half and name in ("bp", "bn"):
            return "bhp" if name == "bp" else "bhn"
        return name + suffix if name in LOCAL else name

    for column, (width, gate, source, drain) in enumerate(nmos):
        draw_device(drawing, "nmos", width, x + column * PITCH, NMOS_TOP - width, NMOS_PAD,
                    (TRACKS[source], TRACKS[drain], TRACKS[gate]), (net(gate), net(source), net(drain)), up=True)
    for column, (width, gate, source, drain) in enumerate(pmos):
        draw_device(drawing, "pmos", width, x + PITCH / 2 + column * PITCH, PMOS_BOTTOM, PMOS_PAD,
                    (TRACKS[source], TRACKS[drain], TRACKS[gate]), (net(gate), net(source), net(drain)), up=False)

    # tie the bodies
    span = len(nmos) * PITCH
    drawing.place("ptap1", round(x + span / 2 - 2.5, 3), VSS_RAIL[0] + 0.01, w="5u", l="0.78u")
    drawing.place("ntap1", round(x + span / 2 - 2.5, 3), VDD_RAIL[0], w="5u", l="1u")

    # raise the bottom plates to Metal3 spines at the tile's top
    spines = {}
    for side, spine in (("bp", x + (2.0 if half else 3.0)), ("bn", x + (4.0 if half else 8.7))):
        name, track = net(side), TRACKS[side]
        spines[name] = spine
        drawing.via("Metal2", "Metal3", spine, track)
        drawing.reach(name, track, spine)
        drawing.rect("Metal3", spine - 0.15, track - 0.1, spine + 0.15, TILE_TOP + 0.1)
        drawing.via("Metal2", "Metal3", spine, TILE_TOP)
    return spines


def draw_tiles(drawing):
    spines = {}
    x = TILES_X
    for element in range(8):
        if element == 4:
            spines.update(draw_tile(drawing, x, HALF_NMOS, HALF_PMOS, "", half=True))
            x += HALF_COLUMNS * PITCH
        spines.update(draw_tile(drawing, x, ELEMENT_NMOS, ELEMENT_PMOS, str(element)))
        x += TILE_COLUMNS * PITCH

    # draw supply rails, well and the vss strap up to the top-plate switches
    drawing.rect("Metal1", STRAP_X, VSS_RAIL[0], ROW_RIGHT, VSS_RAIL[1])
    drawing.rect("Metal1", ROW_LEFT, VDD_RAIL[0], ROW_RIGHT, VDD_RAIL[1])
    drawing.rect("NWell", ROW_LEFT - 0.3, NWELL[0], ROW_RIGHT + 0.3, NWELL[1])
    drawing.rect("Metal1", STRAP_X, VSS_RAIL[0], STRAP_X + 0.6, NORTH_VSS[1])
    drawing.label("Metal1", "vss", STRAP_X + 0.3, 0.4)
    drawing.label("Metal1", "vdd", ROW_LEFT + 0.3, sum(VDD_RAIL) / 2)
    for name in SHARED:
        drawing.reach(name, TRACKS[name], ROW_LEFT + 0.2)
        drawing.reach(name, TRACKS[name], ROW_RIGHT - 0.2)
    return spines


# Each bottom plate falls on Metal4, crosses on its own Metal3 track and meets its spine on Metal2.
def draw_channel(drawing, units, spines):
    plates = {bottom: slot for slot, (_, bottom, _) in units.items()}
    order = [f"{side}{element}" for element in range(8) for side in ("bp", "bn")] + ["bhp", "bhn"]
    for track, name in enumerate(order):
        y = CHANNEL_Y + track * CHANNEL_PITCH
        column, row = plates[name]
        x_plate = slot_origin(column, row)[0] + (1.6 if row == 1 else 4.8)
        y_plate = slot_centre(column, row)[1]
        x_spine = spines[name]
        drawing.via("Metal4", "Metal5", x_plate, y_plate, columns=2, rows=2)
        drawing.rect("Metal4", x_plate - 0.2, y - 0.1, x_plate + 0.2, y_plate)
        drawing.via("Metal3", "Metal4", x_plate, y)
        drawing.rect("Metal3", x_spine, y - 0.15, x_plate, y + 0.15)
        drawing.via("Metal2", "Metal3", x_spine, y)
        drawing.rect("Metal2", x_spine - 0.15, TILE_TOP, x_spine + 0.15, y + 0.1)


def draw_top_switches(drawing):
    tracks = NORTH_TRACKS
    for top, switches in TOP_SWITCHES.items():
        for distance, gate, source, side in switches:
            x = round(CENTRE_X - distance if top == "topp" else CENTRE_X + distance - 0.81, 3)
            draw_device(drawing, "nmos", 4, x, NORTH_BOTTOM, NORTH_PAD, (tracks[source], tracks["top"], tracks[gate]),
                        (gate, source, top), drain_side=side, up=False)

    # tie the bodies to the vss strap
    for x in (CENTRE_X - 11.7, CENTRE_X + 5.9):
        drawing.place("ptap1", round(x, 3), NORTH_VSS[0] + 0.01, w="5u", l="0.78u")
    drawing.rect("Metal1", STRAP_X, NORTH_VSS[0], CENTRE_X + 12.3, NORTH_VSS[1])


# Each Metal2 track piece spans the points that reach it.
def draw_segments(drawing):
    internal = {"topp", "topn", "bhp", "bhn"} | {f"{side}{element}" for side in ("bp", "bn") for element in range(8)}
    for (name, y), xs in drawing.segments.items():
        left, right = min(xs) - 0.4, max(xs) + 0.4
        if right - left < 1.2:
            left, right = (left + right) / 2 - 0.6, (left + right) / 2 + 0.6
        drawing.rect("Metal2", left, y - 0.145, right, y + 0.145)
        if name not in internal:
            drawing.label("Metal2", name, round(left + 0.3, 3), y)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/layout/dac1.gds"
    drawing = Drawing("dac1")
    print("dac1: array")
    units = draw_array(drawing)
    print("dac1: switch tiles")
    spines = draw_tiles(drawing)
    print("dac1: bottom-plate channel")
    draw_channel(drawing, units, spines)
    print("dac1: top-plate switches")
    draw_top_switches(drawing)
    draw_segments(drawing)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    drawing.write(path)
    box = drawing.top.dbbox()
    print(f"dac1: wrote {path}, {box.width():.2f} x {box.height():.2f} um, {len(drawing.variants)} PCell variants")


if __name__ == "__main__":
    main()
