"""Switching core layout"""

import importlib.util
import math
import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
GDS = ROOT / "build/gds/core.gds"
PLOT = ROOT / "doc/core_layout.png"

# bypass size from the netlist generator
_spec = importlib.util.spec_from_file_location("core_netlist", ROOT / "ip/core.py")
_netlist = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_netlist)
BYPASS_SIDE = float(_netlist.BYPASS_SIDE.removesuffix("u"))

CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA1 = (125, 0)

UNIT_PITCH = 5.8
RING_LOW, RING_HIGH = -2.88, 3.33
WIRE = 0.3
VIA_SIZE = 0.19
PAD = WIRE
STACK_PAD = 0.4
CONTACT_PITCH = 0.5

# track offsets from the row centre
# Rows do not abut and the tracks of a pair are 1.5 um apart, because the pairs couple
# differentially over the whole array width.
C_TRACKS = (1.9, 3.4)
B_TRACKS = (-1.9, -3.4)
E_TRACKS = (0.4, -0.4)

# unit terminal taps
C_TAP = (-0.5, 1.14)
B_TAP = (-0.5, -1.13)
E_COLUMN = 1.9

# spines outside the arrays, one net each
LEFT_SPINES = {"out_p": -6.0, "lo_qp": -8.0, "mid_a": -10.0, "lq_p": -12.0, "lo_ip": -14.0}
RIGHT_SPINES = {"out_n": 104.0, "lo_qn": 106.0, "mid_b": 108.0, "lq_n": 110.0, "lo_in": 112.0}
SPINES = {**LEFT_SPINES, **RIGHT_SPINES}
VSS_SPINE = -4.5

# unit codes: collector, base, emitter
GM = {"p": ("col_p", "base_p", "le_p"), "n": ("col_n", "base_n", "le_n")}
LOWER = {"a": ("mid_a", "lo_ip", "lq_p"), "b": ("mid_b", "lo_in", "lq_p"),
         "c": ("mid_b", "lo_ip", "lq_n"), "d": ("mid_a", "lo_in", "lq_n")}
UPPER = {"ap": ("out_p", "lo_qp", "mid_a"), "an": ("out_n", "lo_qn", "mid_a"),
         "bp": ("out_n", "lo_qp", "mid_b"), "bn": ("out_p", "lo_qn", "mid_b")}
FOLLOWER = {"p": ("ef_col_p", "out_p", "if_p"), "n": ("ef_col_n", "out_n", "if_n")}

# track order in every row: first collector net takes the inner track
C_ORDER = {"col_p": 0, "col_n": 1, "mid_a": 0, "mid_b": 1, "out_p": 0, "out_n": 1, "ef_col_p": 0, "ef_col_n": 1}
B_ORDER = {"base_p": 0, "base_n": 1, "lo_ip": 0, "lo_in": 1, "lo_qp": 0, "lo_qn": 1, "out_p": 0, "out_n": 1}
E_ORDER = {"le_p": 0, "le_n": 1, "lq_p": 0, "lq_n": 1, "if_p": 0, "if_n": 1}

# rows, dummies (D) at both ends
GM_ROW = "D p n n p p n n p D".split()
LOWER_ROWS = ("D a b c d d c b a D".split(), "D c d a b b a d c D".split())
FOLLOWER_ROW = "D p n n p p n n p D".split()
# Each tile holds one side of the quad, so a bypass MIM only ever covers straps of its own
# side. Side a sits in the end tiles and side b in the middle ones, both rows alike.
UPPER_TILES = ("ap an an ap".split(), "bp bn bn bp".split(), "bp bn bn bp".split(), "ap an an ap".split())
LOAD_ROW = ("p", "n", "n", "p")

# vertical plan
FOLLOWER_Y = 0.0
LOAD_Y = 8.0
ROW_SPACING = 8.5
GM_Y = 20.6
LOWER_Y = GM_Y + ROW_SPACING
UPPER_Y = LOWER_Y + 2 * ROW_SPACING
RESISTOR1_Y = UPPER_Y + 4.9
RESISTOR2_Y = RESISTOR1_Y + 12.0
UPPER2_Y = RESISTOR2_Y + 13.6
MID_TRACKS = {"mid_a": RESISTOR1_Y + 10.0, "mid_b": RESISTOR1_Y + 12.8}
CAP_BASE = UPPER_Y - 3.1
CAP_PITCH = BYPASS_SIDE + 2.8
NARROW_FIRST = 4
UPPER_RESISTOR = {"w": "2u", "l": "9.04u", "b": "0"}
UPPER_RESISTOR_L = 9.04
LOAD_RESISTOR = {"w": "3u", "l": "6.71u", "b": "0"}
LOAD_RESISTOR_L = 6.71
LOAD_RESISTOR_W = 3.0

# strap column inside an upper-quad unit, one per row
STRAP = (1.4, 2.4)


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("core")
        self.layers = {}
        self.tracks = {}
        self.library_cells = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size):
        self.box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def horizontal(self, level, x1, x2, y, width=WIRE):
        self.box(METAL[level], min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def vertical(self, level, x, y1, y2, width=WIRE):
        self.box(METAL[level], x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, level, x, y, lower_pad=True, upper_pad=PAD):
        self.square(VIA[level], x, y, VIA_SIZE)
        if lower_pad:
            self.square(METAL[level], x, y, PAD)
        self.square(METAL[level + 1], x, y, upper_pad)

    def stack(self, x, y, low, high):
        # Pads inside a stack meet the minimum metal area, which a plain pad misses.
        for level in range(low, high):
            self.via(level, x, y, True, STACK_PAD)

    def tap(self, net, x, y):
        self.tracks.setdefault((net, round(y, 3)), []).append(x)

    def label(self, level, x, y, net, port=True):
        layer, _datatype = METAL[level]
        if port:
            self.square((layer, 2), x, y, 0.2)
        self.top.shapes(self.layer((layer, 25))).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

    def kit_cell(self, path, name):
        if name not in self.library_cells:
            source = db.Layout()
            source.read(str(path))
            target = self.layout.create_cell(name)
            target.copy_tree(source.cell(name))
            self.library_cells[name] = target
        return self.library_cells[name]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def pcell(self, name, parameters):
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.library_cells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise SystemExit(f"layout: the kit's {name} PCell is not loaded (run under klayout with KLAYOUT_PATH)")
            self.library_cells[key] = cell
        return self.library_cells[key]


def column_x(column):
    return UNIT_PITCH * column


def npn_row(canvas, npn, row, first_column, y, nets, emitter=None):
    """Place one row of units and tap their terminals; emitter(x, y, code) replaces the track tap."""
    for index, code in enumerate(row):
        x = column_x(first_column + index)
        canvas.place(npn, x, y)
        if code == "D":
            canvas.box(METAL[1], x - 0.35, y + RING_LOW, x + 0.35, y + RING_HIGH)
            continue
        collector, base, emitter_net = nets[code]

        # collector up to its track
        track = y + C_TRACKS[C_ORDER[collector]]
        canvas.square(VIA[1], x + C_TAP[0], y + C_TAP[1], VIA_SIZE)
        canvas.box(METAL[2], x + C_TAP[0] - WIRE / 2, y + 1.02, x + C_TAP[0] + WIRE / 2, track + WIRE / 2)
        canvas.via(2, x + C_TAP[0], track)
        canvas.tap(collector, x + C_TAP[0], track)

        # base down to its track
        track = y + B_TRACKS[B_ORDER[base]]
        canvas.square(VIA[1], x + B_TAP[0], y + B_TAP[1], VIA_SIZE)
        canvas.box(METAL[2], x + B_TAP[0] - WIRE / 2, track - WIRE / 2, x + B_TAP[0] + WIRE / 2, y - 1.02)
        canvas.via(2, x + B_TAP[0], track)
        canvas.tap(base, x + B_TAP[0], track)

        # emitter
        if emitter is not None:
            emitter(x, y, code)
            continue
        track = y + E_TRACKS[E_ORDER[emitter_net]]
        canvas.horizontal(2, x + 0.8, x + E_COLUMN, y)
        canvas.vertical(2, x + E_COLUMN, y, track)
        canvas.via(2, x + E_COLUMN, track)
        canvas.tap(emitter_net, x + E_COLUMN, track)


def ring_taps(canvas, first_column, columns, row_ys):
    """Contact the shared substrate rings of an array and tie them to the vss spine."""
    left = column_x(first_column) - 3.0
    right = column_x(first_column + columns - 1) + 3.0
    rings = sorted({round(y + RING_LOW, 3) for y in row_ys} | {round(y + RING_HIGH, 3) for y in row_ys})
    for ring in rings:
        canvas.box(METAL[1], VSS_SPINE, ring - 0.15, right + 0.1, ring + 0.15)
        # contacts on one global grid, so that arrays sharing a ring agree
        for step in range(math.ceil((left + 0.1) / CONTACT_PITCH), math.floor((right - 0.26) / CONTACT_PITCH) + 1):
            x = step * CONTACT_PITCH
            canvas.box(CONT, x, ring - 0.08, x + 0.16, ring + 0.08)
    return rings


def resistor_taps(canvas, x, bottom, top, low_net, low_track, high_net, high_track):
    """Bring both contacts of a resistor to M3 tracks through M2 at column x."""
    canvas.square(VIA[1], x, bottom, VIA_SIZE)
    canvas.vertical(2, x, bottom, low_track)
    canvas.via(2, x, low_track)
    canvas.tap(low_net, x, low_track)
    canvas.square(VIA[1], x, top, VIA_SIZE)
    canvas.vertical(2, x, top, high_track)
    canvas.via(2, x, high_track)
    canvas.tap(high_net, x, high_track)


def upper_quad(canvas, npn):
    """Both rows of the upper quad with their emitter resistors, straps and bypass capacitors."""
    resistor = canvas.pcell("rppd", UPPER_RESISTOR)
    straps = {}
    rows = []
    for row in range(2):
        units = ["D"]
        for tile in UPPER_TILES:
            units += tile
        units.append("D")
        rows.append(units)
    counters = [{code: 0 for code in UPPER}, {code: 0 for code in UPPER}]

    def emitter_for(row):
        def emitter(x, unit_y, code):
            counters[row][code] += 1
            index = counters[row][code] + 4 * row
            offset = STRAP[row]
            if row == 0:
                resistor_y = RESISTOR1_Y
                contact = resistor_y - 0.28
                mid_contact = resistor_y + UPPER_RESISTOR_L + 0.28
            else:
                resistor_y = RESISTOR2_Y
                contact = resistor_y + UPPER_RESISTOR_L + 0.28
                mid_contact = resistor_y - 0.28
            canvas.place(resistor, x + 0.9, resistor_y)

            # emitter to its resistor, strap up to the bypass
            canvas.horizontal(2, x + 0.8, x + offset, unit_y)
            canvas.vertical(2, x + offset, unit_y, contact)
            canvas.square(VIA[1], x + offset, contact, VIA_SIZE)
            canvas.stack(x + offset, contact, 2, 4)
            straps[f"{code}{index}"] = (x + offset, contact)
            canvas.label(4, x + offset, contact, f"e_{code}{index}", port=False)

            # far end to the mid track
            mid = UPPER[code][2]
            track = MID_TRACKS[mid]
            canvas.square(VIA[1], x + offset, mid_contact, VIA_SIZE)
            canvas.vertical(2, x + offset, mid_contact, track)
            canvas.via(2, x + offset, track)
            canvas.tap(mid, x + offset, track)
        return emitter

    npn_row(canvas, npn, rows[0], 0, UPPER_Y, UPPER, emitter_for(0))
    npn_row(canvas, npn, rows[1], 0, UPPER2_Y, UPPER, emitter_for(1))
    ring_taps(canvas, 0, len(rows[0]), [UPPER_Y])
    ring_taps(canvas, 0, len(rows[1]), [UPPER2_Y])
    bypass(canvas, straps)


def bypass(canvas, straps):
    """Draw each bypass MIM beside its top-plate strap and over its bottom-plate strap."""
    # A MIM wider than this reaches the top-plate island of the next tile on its level.
    if BYPASS_SIDE > 4 * UNIT_PITCH - 3.2:
        raise SystemExit(f"layout: a {BYPASS_SIDE} um bypass MIM does not fit a tile of four units")
    mim = canvas.pcell("cmim", {"w": f"{BYPASS_SIDE}u", "l": f"{BYPASS_SIDE}u"})
    pairs = (("ap", "an"), ("bp", "bn"))
    for unit in range(1, 9):
        row = 0 if unit <= 4 else 1
        for top, bottom in pairs:
            top_x, top_y = straps[f"{top}{unit}"]
            bottom_x, bottom_y = straps[f"{bottom}{unit}"]

            # one level for each row and plate side, so that the MIMs of a level never touch
            level = 2 * row + (0 if top_x < bottom_x else 1)
            centre = CAP_BASE + CAP_PITCH * level + BYPASS_SIDE / 2
            if top_x < bottom_x:
                mim_x = top_x + 1.6
            else:
                mim_x = top_x - 1.6 - BYPASS_SIDE
            canvas.place(mim, mim_x, centre - BYPASS_SIDE / 2)

            # straps from the resistor contacts
            canvas.vertical(4, top_x, top_y, centre)
            canvas.vertical(4, bottom_x, bottom_y, centre)

            # bottom plate straight up
            canvas.via(4, bottom_x, centre)

            # top plate through an M5 island beside the plate
            canvas.via(4, top_x, centre)
            canvas.square(METAL[5], top_x, centre, 0.8)
            canvas.square(TOP_VIA1, top_x, centre, 0.42)
            if top_x < bottom_x:
                canvas.box(METAL[6], top_x - 0.85, centre - 1.0, mim_x + 1.2, centre + 1.0)
            else:
                canvas.box(METAL[6], mim_x + BYPASS_SIDE - 1.2, centre - 1.0, top_x + 0.85, centre + 1.0)


def loads(canvas):
    resistor = canvas.pcell("rppd", LOAD_RESISTOR)
    vcc_track = LOAD_Y + LOAD_RESISTOR_L + 1.2
    out_tracks = {"out_p": LOAD_Y - 1.3, "out_n": LOAD_Y - 2.9}
    for index, side in enumerate(LOAD_ROW):
        x = column_x(6 + index)
        canvas.place(resistor, x - LOAD_RESISTOR_W / 2, LOAD_Y)
        net = f"out_{side}"
        resistor_taps(canvas, x, LOAD_Y - 0.28, LOAD_Y + LOAD_RESISTOR_L + 0.28,
                      net, out_tracks[net], "vcc", vcc_track)


def route_tracks(canvas):
    """Join the taps of every track and run shared nets out to their spines."""
    spans = {}
    for (net, y), xs in canvas.tracks.items():
        left, right = min(xs), max(xs)
        if net in LEFT_SPINES:
            left = LEFT_SPINES[net]
        if net in RIGHT_SPINES:
            right = RIGHT_SPINES[net]
        canvas.horizontal(3, left, right, y)
        if net in SPINES:
            canvas.via(3, SPINES[net], y)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
        else:
            canvas.label(3, left, y, net)
    for net, (low, high) in spans.items():
        canvas.vertical(4, SPINES[net], low, high)
        canvas.label(4, SPINES[net], high, net, port=net not in MID_TRACKS)


def build():
    canvas = Canvas()
    npn = canvas.kit_cell(KIT_CELLS, "npn13G2")

    # followers and loads
    print("layout: followers and load resistors")
    npn_row(canvas, npn, FOLLOWER_ROW, NARROW_FIRST, FOLLOWER_Y, FOLLOWER)
    rings = ring_taps(canvas, NARROW_FIRST, len(FOLLOWER_ROW), [FOLLOWER_Y])
    loads(canvas)

    # transconductor pair under the lower quad
    print("layout: transconductor pair and lower quad")
    npn_row(canvas, npn, GM_ROW, NARROW_FIRST, GM_Y, GM)
    for index, row in enumerate(LOWER_ROWS):
        npn_row(canvas, npn, row, NARROW_FIRST, LOWER_Y + ROW_SPACING * index, LOWER)
    rings += ring_taps(canvas, NARROW_FIRST, len(GM_ROW), [GM_Y, LOWER_Y, LOWER_Y + ROW_SPACING])

    # upper quad, resistors and bypass
    print("layout: upper quad, emitter resistors and bypass capacitors")
    upper_quad(canvas, npn)
    rings += [UPPER_Y + RING_LOW, UPPER2_Y + RING_HIGH]

    # wiring and ports
    print("layout: tracks, spines and ports")
    route_tracks(canvas)
    canvas.vertical(1, VSS_SPINE, min(rings), max(rings), 0.6)
    canvas.label(1, VSS_SPINE, max(rings), "vss")

    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    print(f"layout: wrote {GDS}")
    return canvas


def plot():
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("text-visible", "false")
    view.zoom_fit()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PLOT), 700, 700)
    print(f"layout: wrote {PLOT} ({PLOT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    build()
    plot()
