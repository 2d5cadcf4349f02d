import os
import sys
from collections import defaultdict

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# DEVICE SIZES
# name: (kind, w, l, ng), as in the schematic
STAGE = {
    "p_starve1": ("pmos", "48u", "0.13u", 8),
    "p_switch1": ("pmos", "2u", "0.13u", 2),
    "n_switch1": ("nmos", "3.1u", "0.2u", 2),
    "n_starve1": ("nmos", "8u", "0.5u", 2),
    "p_starve2": ("pmos", "24u", "0.25u", 4),
    "p_switch2": ("pmos", "6u", "0.2u", 2),
    "n_switch2": ("nmos", "2u", "0.13u", 2),
    "n_starve2": ("nmos", "16u", "0.25u", 4),
    "n_hold_mid": ("nmos", "0.3u", "0.13u", 1),
    "n_hold_out": ("nmos", "0.3u", "0.13u", 1),
}

DUMMY_BUFFER = {
    "p_input": ("pmos", "3u", "0.13u", 1),
    "n_input": ("nmos", "3u", "0.2u", 1),
    "p_load": ("pmos", "2u", "0.13u", 1),
}

LATCH_CELL = {
    "header_top": ("pmos", "3u", "0.13u", 1),
    "header_bottom": ("pmos", "3u", "0.13u", 1),
    "rail_clamp": ("nmos", "0.3u", "0.13u", 1),
    "decap": ("nmos", "2u", "2u", 1),
    "cut_n": ("nmos", "3u", "0.2u", 1),
    "cut_p": ("pmos", "3u", "0.13u", 1),
    "ref_n": ("nmos", "3u", "0.2u", 1),
    "ref_p": ("pmos", "3u", "0.13u", 1),
    "dummy_tail": ("pmos", "2u", "0.13u", 1),
    "dummy_reset_p": ("nmos", "0.3u", "0.13u", 1),
    "dummy_reset_m": ("nmos", "0.3u", "0.13u", 1),
    "tail": ("pmos", "2u", "0.13u", 1),
    "input_p": ("pmos", "2u", "0.2u", 1),
    "input_m": ("pmos", "2u", "0.2u", 1),
    "cross_pp": ("pmos", "2u", "0.13u", 1),
    "cross_pm": ("pmos", "2u", "0.13u", 1),
    "cross_np": ("nmos", "2u", "0.3u", 1),
    "cross_nm": ("nmos", "2u", "0.3u", 1),
    "reset_p": ("nmos", "0.3u", "0.13u", 1),
    "reset_m": ("nmos", "0.3u", "0.13u", 1),
    "set_n": ("nmos", "0.3u", "0.13u", 1),
    "set_p": ("pmos", "0.6u", "0.13u", 1),
    "clear_n": ("nmos", "0.3u", "0.13u", 1),
    "clear_p": ("pmos", "0.6u", "0.13u", 1),
    "hold_p1": ("pmos", "0.5u", "0.13u", 1),
    "hold_p2": ("pmos", "0.5u", "0.13u", 1),
    "hold_n1": ("nmos", "0.5u", "0.13u", 1),
    "hold_n2": ("nmos", "0.5u", "0.13u", 1),
    "holdb_p1": ("pmos", "0.5u", "0.13u", 1),
    "holdb_p2": ("pmos", "0.5u", "0.13u", 1),
    "holdb_n1": ("nmos", "0.5u", "0.13u", 1),
    "holdb_n2": ("nmos", "0.5u", "0.13u", 1),
    "drive_n": ("nmos", "0.5u", "0.13u", 1),
    "drive_p": ("pmos", "1u", "0.13u", 1),
    "q_clamp": ("nmos", "0.3u", "0.13u", 1),
}

LINE_SWITCHES = {
    "pd_p": ("pmos", "0.15u", "0.13u", 1),
    "pd_n": ("nmos", "0.15u", "0.13u", 1),
    "rail_p1": ("pmos", "20u", "0.13u", 4),
    "rail_p2": ("pmos", "20u", "0.13u", 4),
    "rail_n1": ("nmos", "40u", "0.13u", 8),
    "rail_n2": ("nmos", "40u", "0.13u", 8),
}

# PLACEMENT
# Each row entry is (device, net on the even columns, net on the odd columns, gate net).
# Even columns are strapped on the side away from the gate contact.
STAGE_P = [
    ("p_starve1", "vddl", "p1", "vbp"),
    ("p_switch1", "p1", "mid", "in"),
    ("p_switch2", "p2", "out", "mid"),
    ("p_starve2", "vddl", "p2", "vbp"),
]
STAGE_N = [
    ("n_starve1", "n1", "vssl", "vbn"),
    ("n_switch1", "n1", "mid", "in"),
    ("n_hold_mid", "mid", "vssa", "pd"),
    ("n_hold_out", "out", "vssa", "pd"),
    ("n_switch2", "n2", "out", "mid"),
    ("n_starve2", "n2", "vssl", "vbn"),
]

# The cut half is drawn above the array's axis and the ref half below it, as mirror images.
# "lane" reserves a vertical track for a net that crosses the axis.
LATCH_P = {
    "cut": [("blank",), ("blank",), ("lane",), ("hold_p2", "hold", "rail", "hold_b"), ("lane",),
            ("hold_p1", "hold", "rail", "set_b"), ("lane",), ("set_p", "set_b", "rail", "out_p"), ("lane",),
            ("cross_pp", "node_p", "out_p", "out_m"), ("lane",), ("input_p", "tail", "node_p", "cut_b"), ("lane",),
            ("dummy_tail", "rail", "rail", "cut_b"), ("lane",), ("lane",), ("cut_p", "cut_b", "rail", "tap")],
    "ref": [("blank",), ("drive_p", "q", "rail", "hold_b"), ("lane",), ("holdb_p2", "hold_b", "rail", "hold"),
            ("lane",), ("holdb_p1", "hold_b", "rail", "clear_b"), ("lane",), ("clear_p", "clear_b", "rail", "out_m"),
            ("lane",), ("cross_pm", "node_m", "out_m", "out_p"), ("lane",), ("input_m", "tail", "node_m", "ref_b"),
            ("lane",), ("tail", "tail", "rail", "ref_b"), ("lane",), ("lane",), ("ref_p", "ref_b", "rail", "tap")],
}
LATCH_N = {
    "cut": [("blank",), ("blank",), ("lane",), ("hold_n2", "vssa", "hold_s", "hold_b"), ("lane",),
            ("hold_n1", "hold_s", "hold", "set_b"), ("lane",), ("set_n", "vssa", "set_b", "out_p"), ("lane",),
            ("cross_np", "vssa", "out_p", "out_m"), ("lane",), ("dummy_reset_p", "vssa", "vssa", "cut_b"), ("lane",),
            ("dummy_reset_m", "vssa", "vssa", "cut_b"), ("lane",), ("lane",), ("cut_n", "vssa", "cut_b", "tap")],
    "ref": [("q_clamp", "vssa", "q", "pd"), ("drive_n", "vssa", "q", "hold_b"), ("lane",),
            ("holdb_n2", "vssa", "holdb_s", "hold"), ("lane",), ("holdb_n1", "holdb_s", "hold_b", "clear_b"),
            ("lane",), ("clear_n", "vssa", "clear_b", "out_m"), ("lane",), ("cross_nm", "vssa", "out_m", "out_p"),
            ("lane",), ("reset_p", "vssa", "out_p", "ref_b"), ("lane",), ("reset_m", "vssa", "out_m", "ref_b"),
            ("lane",), ("lane",), ("ref_n", "vssa", "ref_b", "tap")],
}

# The end units hold the dummy tap buffers in the slots of the tap buffers.
DUMMY_P = [{"input_p": ("well_tie", "vddl"), "dummy_tail": ("p_load", "vddl", "vddl", "dummy"),
            "cut_p": ("p_input", "dummy", "vddl", "tap"), "lane": ("lane",)}.get(entry[0], ("blank",))
           for entry in LATCH_P["cut"]]
DUMMY_N = [{"cut_n": ("n_input", "vssl", "dummy", "tap"), "lane": ("lane",)}.get(entry[0], ("blank",))
           for entry in LATCH_N["cut"]]
UNITS = 18
GAP = 1.40                 # Activ to Activ between devices of a row
TIGHT_GAP = 0.75           # the same in the latch rows
LANE = 0.50                # pitch of Metal3 verticals
TRACK = 0.45               # pitch of Metal2 tracks


def snap(value):
    return round(value / 0.005) * 0.005


# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "NWell": (31, 0),
}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21}


class Board:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.owned = defaultdict(list)   # layer: [(net, box)] for the short check

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layer(layer)).insert(box)
        if net is not None and layer in SPACE:
            self.owned[layer].append((net, box))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in self.variants:
            cell = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
            if cell is None:
                raise SystemExit(f"no PCell for {key}")
            self.variants[key] = cell
        return self.variants[key]

    def shorts(self):
        """Pairs of nets whose own shapes on one metal touch or sit closer than its spacing."""
        found = set()
        for layer, items in self.owned.items():
            space = SPACE[layer] - 0.001
            grid = defaultdict(list)
            for index, (net, box) in enumerate(items):
                for gx in range(int((box.left - space) // 4), int((box.right + space) // 4) + 1):
                    for gy in range(int((box.bottom - space) // 4), int((box.top + space) // 4) + 1):
                        grid[gx, gy].append(index)
            for members in grid.values():
                for i in range(len(members)):
                    net_a, box_a = items[members[i]]
                    grown = box_a.enlarged(space, space)
                    for j in range(i + 1, len(members)):
                        net_b, box_b = items[members[j]]
                        if net_a != net_b and grown.overlaps(box_b):
                            found.add((layer, *sorted((net_a, net_b)), round(box_a.center().x, 2),
                                       round(box_a.center().y, 2)))
        return sorted(found)


class Half:
    """Maps the half's own coordinates (y growing away from the axis) onto the board."""

    def __init__(self, board, sign):
        self.board = board
        self.sign = sign

    def rect(self, layer, x0, y0, x1, y1, net=None):
        self.board.rect(layer, x0, self.sign * y0, x1, self.sign * y1, net)

    def place(self, cell, x, y):
        if self.sign > 0:
            trans = db.DTrans(db.DTrans.R0, db.DVector(x, y))
        else:
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, -y))
        self.board.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via(self, cut, x, y, below, above, net, height=0.50):
        """A via with its lower and upper metal, both stretched along y to meet minimum area."""
        self.rect(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for layer in (below, above):
            if layer == "Metal1":
                continue
            self.rect(layer, x - 0.145, y - height / 2, x + 0.145, y + height / 2, net)

    def stack(self, x, y, top, net):
        """Vias from Metal1 at (x, y) up to the given metal."""
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
        for lower, upper in zip(order, order[1:order.index(top) + 1]):
            self.via(cuts[upper], x, y, lower, upper, net)

    def riser(self, x, y0, y1, net, layer="Metal3"):
        low, high = min(y0, y1), max(y0, y1)
        if high - low < 0.5:
            middle = (low + high) / 2
            low, high = middle - 0.25, middle + 0.25
        self.rect(layer, x - 0.145, low - 0.145, x + 0.145, high + 0.145, net)


class Device:
    """One PCell with its fingers strapped: even columns on top, odd columns and gate below."""

    def __init__(self, board, name, size, nets, tight=False):
        self.name = name
        self.kind, w, l, ng = size
        self.cell = board.pcell(self.kind, w, l, ng)
        self.nets = nets
        layout = board.layout
        contacts = {round(s.shape().dbbox().center().x, 3) for s in self.cell.begin_shapes_rec(layout.layer(6, 0))}
        self.columns = sorted(contacts)
        activ = db.DBox()
        for s in self.cell.begin_shapes_rec(layout.layer(1, 0)):
            activ += s.shape().dbbox()
        self.width = activ.right
        self.height = activ.top
        self.gates = []
        for s in self.cell.begin_shapes_rec(layout.layer(5, 0)):
            box = s.shape().dbbox()
            if (box.left, box.right) not in [(g.left, g.right) for g in self.gates]:
                self.gates.append(box)
        self.poly_bottom = min(g.bottom for g in self.gates)
        # A tight device keeps its strap vias over its own columns, so that its neighbour can
        # sit closer.
        self.reach = -0.15 if tight else 0.50
        self.extent = self.width + (TIGHT_GAP if tight else GAP)

    def pins(self):
        """Height of each strap's vias above the Activ: even side, odd side, gate."""
        return {"a": self.height + 0.35, "b": -0.75, "g": -0.315}

    def choices(self, side):
        """Places along a strap where its via may sit, preferred first."""
        if side == "a":
            low, high = self.columns[0], self.width + self.reach
            return [snap(high - 0.05 * i) for i in range(int((high - low) / 0.05) + 1)]
        if side == "b":
            low, high = self.columns[1], self.width + self.reach
            return [snap(low + 0.05 * i) for i in range(int((high - low) / 0.05) + 1)]
        return [-0.37]

    def draw(self, half, x, y):
        half.place(self.cell, x, y)
        even_net, odd_net, gate_net = self.nets
        top = self.height

        # strapped columns
        for index, column in enumerate(self.columns):
            net = even_net if index % 2 == 0 else odd_net
            if index % 2 == 0:
                half.rect("Metal1", x + column - 0.08, y, x + column + 0.08, y + top + 0.2, net)
            else:
                half.rect("Metal1", x + column - 0.08, y - 0.60, x + column + 0.08, y + top, net)
        end = x + self.width + self.reach + 0.15
        half.rect("Metal1", x + self.columns[0] - 0.15, y + top + 0.20, end, y + top + 0.50, even_net)
        odd = self.columns[1::2]
        half.rect("Metal1", x + odd[0] - 0.15, y - 0.90, end, y - 0.60, odd_net)

        # gate strap and contact
        # A finger narrower than 0.3 um comes as a dogbone whose gates end only 0.105 um below
        # the Activ, so the strap rises to meet them.
        bar_top = max(-0.15, self.poly_bottom + 0.03)
        half.rect("GatPoly", x - 0.52, y - 0.48, x + self.gates[-1].right, y + bar_top)
        half.rect("Cont", x - 0.45, y - 0.395, x - 0.29, y - 0.235)
        half.rect("Metal1", x - 0.52, y - 0.515, x - 0.22, y - 0.115, gate_net)


class Tie:
    """A well tie drawn by hand, without the buried layer of the kit's ntap1."""

    def __init__(self, net):
        self.name = "well_tie"
        self.nets = (net, None, None)
        self.width = 0.8
        self.height = 1.2
        self.extent = self.width + GAP

    def pins(self):
        return {"a": 0.4}

    def choices(self, side):
        return [0.4]

    def draw(self, half, x, y):
        net = self.nets[0]
        half.rect("Activ", x, y, x + self.width, y + self.height)
        for cy in (0.2, 0.6, 1.0):
            for cx in (0.2, self.width - 0.2):
                half.rect("Cont", x + cx - 0.08, y + cy - 0.08, x + cx + 0.08, y + cy + 0.08)
        half.rect("Metal1", x + 0.05, y + 0.05, x + 0.75, y + self.height - 0.05, net)


def strip_tie(half, x0, x1, y, net, kind):
    """A tie strip along the array: Activ, contacts and Metal1, centred on y."""
    half.rect("Activ", x0, y - 0.18, x1, y + 0.18)
    if kind == "p":
        half.rect("pSD", x0 - 0.1, y - 0.28, x1 + 0.1, y + 0.28)
    count = int((x1 - x0 - 0.38) // 0.4)
    for i in range(count + 1):
        cx = x0 + 0.15 + 0.08 + i * 0.4
        half.rect("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
    half.rect("Metal1", x0, y - 0.15, x1, y + 0.15, net)


# FLOORPLAN
class Row:
    """Devices of one row placed left to right from x, with the lanes kept free between them."""

    def __init__(self, board, entries, sizes, x, nets, slot=None):
        self.items = []          # (device, x of its Activ)
        self.lanes = []
        cursor = x + 0.52
        for entry in entries:
            name = entry[0]
            if name == "lane":
                self.lanes.append(snap(cursor - 0.37))
                cursor += LANE
                continue
            if name == "blank":
                device = None
            elif name == "well_tie":
                device = Tie(nets(entry[1]))
            else:
                device = Device(board, name, sizes[name.split(".")[0]], tuple(nets(net) for net in entry[1:]),
                                tight=slot is not None)
            if device is not None:
                self.items.append((device, snap(cursor)))
            cursor += slot or device.extent
        self.right = max(x + device.width for device, x in self.items) + 0.65

    def height(self):
        return max(device.height for device, _ in self.items)

    def pins(self):
        for device, x in self.items:
            for side, dy in device.pins().items():
                net = device.nets["abg".index(side)]
                yield net, [x + choice for choice in device.choices(side)], dy, side


def interval_tracks(intervals, reserved=0, rank=None, preferred=None):
    """Greedy left-edge assignment of nets to tracks, lower ranks nearer track 0; returns {net: track}.

    Preferred tracks are taken first wherever the intervals on them stay apart.
    """
    chosen = {}
    taken = defaultdict(list)
    for net, track in sorted((preferred or {}).items(), key=lambda item: intervals[item[0]][0]):
        left, right = intervals[net]
        if all(left - other_right >= LANE - 0.001 or other_left - right >= LANE - 0.001
               for other_left, other_right in taken[track]):
            taken[track].append((left, right))
            chosen[net] = track
    ends = [-1e9] * reserved
    rank = rank or {}
    for net, (left, right) in sorted(intervals.items(), key=lambda item: (rank.get(item[0], 0), item[1][0])):
        if net in chosen:
            continue
        for index in range(reserved, max(len(ends), max(taken, default=-1) + 1)):
            while len(ends) <= index:
                ends.append(-1e9)
            if left - ends[index] >= LANE - 0.001 and all(
                    left - other_right >= LANE - 0.001 or other_left - right >= LANE - 0.001
                    for other_left, other_right in taken[index]):
                ends[index] = right
                chosen[net] = index
                break
        else:
            ends.append(right)
            chosen[net] = len(ends) - 1
    count = max(len(ends), max(taken, default=-1) + 1)
    return chosen, count


# SIDES OF THE ARRAY
class Side:
    """Names of one line's nets: the slow line and cut taps above the axis, the fast line and ref taps below."""

    def __init__(self, sign, line, tap, pin, rail, vbn, vbp, half):
        self.sign, self.line, self.tap, self.pin = sign, line, tap, pin
        self.rail, self.vbn, self.vbp, self.half = rail, vbn, vbp, half

    def line_net(self, stage):
        if stage < 0:
            return self.pin
        if stage == 0 or stage == UNITS - 1:
            return f"{self.line}.s{stage}"
        return f"{self.tap}{stage}"

    def common(self, net):
        return {"vddl": self.rail, "vssl": f"{self.line}.vssl", "vbp": self.vbp, "vbn": self.vbn,
                "pd": "pd", "vssa": "vssa", "vdda": "vdda"}.get(net)

    def stage_nets(self, unit):
        def name(net):
            if net == "in":
                return self.line_net(unit - 1)
            if net == "out":
                return self.line_net(unit)
            return self.common(net) or f"{self.line}.xstage{unit}.{net}"
        return name

    def latch_nets(self, unit):
        def name(net):
            if net == "tap":
                return f"{self.tap}{unit}"
            if net == "q":
                return f"q{unit - 1}"
            if net == "rail":
                return "xlatches.rail"
            return self.common(net) or f"xlatches.xcell{unit}.{net}"
        return name

    def dummy_nets(self, unit):
        def name(net):
            if net == "tap":
                return self.line_net(unit)
            return self.common(net) or f"{self.line}.xdummy{unit}.{net}"
        return name

    def switch_nets(self):
        return lambda net: self.common(net) or f"{self.line}.{net}"


SIDES = [Side(1, "xslow", "c", "in_s", "rail_s", "vbn_s", "vbp_s", "cut"),
         Side(-1, "xfast", "r", "in_f", "rail_f", "vbn_f", "vbp_f", "ref")]

# End blocks: the lines' power-down inverters and rail switches on the left, the latches'
# rail headers, clamps and decoupling on the right.
SWITCHES_P = [("well_tie", "vdda"), ("pd_p", "pd_b", "vdda", "pd"), ("rail_p1", "vdda", "vdd_mid", "pd"),
              ("rail_p2", "vddl", "vdd_mid", "pd")]
SWITCHES_N = [("pd_n", "pd_b", "vssa", "pd"), ("rail_n1", "vss_mid", "vssa", "pd_b"),
              ("rail_n2", "vss_mid", "vssl", "pd_b")]


def headers_p(cells):
    entries = [("well_tie", "vdda")]
    for cell in cells:
        if cell % 4 == 1 and cell not in (1, 9):
            entries.append(("well_tie", "vdda"))
        entries += [(f"header_top.{cell}", "vdda", f"rail_mid.{cell}", "pd"),
                    (f"header_bottom.{cell}", "rail", f"rail_mid.{cell}", "pd")]
    return entries


def headers_n(cells):
    entries = []
    for cell in cells:
        entries += [(f"rail_clamp.{cell}", "vssa", "rail", "pd"), (f"decap.{cell}", "vssa", "vssa", "rail")]
    return entries


MIRROR = {"cut_b": "ref_b", "node_p": "node_m", "out_p": "out_m", "hold": "hold_b", "set_b": "clear_b",
          "hold_s": "holdb_s"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def mirror(net):
    """The net that a cut-half net faces across the axis."""
    if net[:1] in "cr" and net[1:].isdigit():
        return {"c": "r", "r": "c"}[net[0]] + net[1:]
    head, _, tail = net.rpartition(".")
    if head.startswith("xlatches.") and tail in MIRROR:
        return f"{head}.{MIRROR[tail]}"
    return net.replace("xslow", "xfast") if net.startswith("xslow") else net


def header_nets(net):
    if net.startswith("rail_mid."):
        return f"xlatches.xcell{net.split('.')[1]}.rail_mid"
    return {"rail": "xlatches.rail"}.get(net, net)


# BUILD
def build():
    board = Board("gj_core")

    # rows of every unit, one side at a time
    sizes = DUMMY_BUFFER | LATCH_CELL
    names = {entry[0] for table in (LATCH_P, LATCH_N) for entries in table.values() for entry in entries}
    names |= {entry[0] for entry in DUMMY_P + DUMMY_N}
    slot = max(Device(board, name, sizes[name], (None,) * 3, tight=True).extent for name in names if name in sizes)
    width = max(Row(board, LATCH_P["ref"], LATCH_CELL, 0, str, slot).right,
                Row(board, LATCH_N["ref"], LATCH_CELL, 0, str, slot).right,
                Row(board, STAGE_P, STAGE, 0, str).right, Row(board, STAGE_N, STAGE, 0, str).right)
    pitch = snap(width + 1.6)
    tap_offset = snap(width + 0.6)

    rows = {}       # (side, row name): [Row]
    taps = {}       # (side, unit): x of the tap riser
    for side in SIDES:
        half = side.half
        for unit in range(UNITS):
            x = unit * pitch
            rows.setdefault((half, "SP"), []).append(Row(board, STAGE_P, STAGE, x, side.stage_nets(unit)))
            rows.setdefault((half, "SN"), []).append(Row(board, STAGE_N, STAGE, x, side.stage_nets(unit)))
            if unit in (0, UNITS - 1):
                nets = side.dummy_nets(unit)
                rows.setdefault((half, "LP"), []).append(Row(board, DUMMY_P, sizes, x, nets, slot))
                rows.setdefault((half, "LN"), []).append(Row(board, DUMMY_N, sizes, x, nets, slot))
            else:
                nets = side.latch_nets(unit)
                rows.setdefault((half, "LP"), []).append(Row(board, LATCH_P[half], LATCH_CELL, x, nets, slot))
                rows.setdefault((half, "LN"), []).append(Row(board, LATCH_N[half], LATCH_CELL, x, nets, slot))
            taps[half, unit] = x + tap_offset

        # left end: the line's power-down inverter and rail switches
        left_p = Row(board, SWITCHES_P, LINE_SWITCHES, 0, side.switch_nets())
        left_n = Row(board, SWITCHES_N, LINE_SWITCHES, 0, side.switch_nets())
        shift = -max(left_p.right, left_n.right) - 3.6
        rows[half, "SP"].insert(0, Row(board, SWITCHES_P, LINE_SWITCHES, shift, side.switch_nets()))
        rows[half, "SN"].insert(0, Row(board, SWITCHES_N, LINE_SWITCHES, shift, side.switch_nets()))

        # right end: eight cells' rail devices on each side
        cells = range(1, 9) if side.sign > 0 else range(9, 17)
        x = UNITS * pitch + 1.0
        rows[half, "LP"].append(Row(board, headers_p(cells), LATCH_CELL, x, header_nets))
        rows[half, "LN"].append(Row(board, headers_n(cells), LATCH_CELL, x, header_nets))
    return board, rows, taps, pitch



def target(side, row, net, pin_side, unit_kind):
    """Where a pin goes: a tie strip in Metal1, a Metal4 strip or a Metal2 track of its channel."""
    if row == "SP" and pin_side == "a" and net == side.rail and unit_kind == "unit":
        return "tie", "vddl"
    if row in ("SN", "LN") and net == "vssa" and pin_side == ("b" if row == "SN" else "a"):
        return "tie", "vssa"
    if row == "LP" and pin_side == "b" and net == "xlatches.rail" and unit_kind == "unit":
        return "tie", "rail"
    strips = {
        "SP": {side.rail: "vddl", side.vbp: "vbp", "vdda": "vdda", "pd": "pd2"},
        "SN": {f"{side.line}.vssl": "vssl", side.vbn: "vbn", "pd": "pd", "vssa": "vssa"},
        "LN": {"pd": "pd_latch", "vssa": "vssa", f"{side.line}.vssl": "ln_b", "xlatches.rail": "ln_b"},
        "LP": {side.rail: "lp_a", "vdda": "lp_a", "pd": "lp_b", "xlatches.rail": "rail"},
    }[row]
    if net in strips:
        return "strip", strips[net]
    return "channel", "SC" if row in ("SP", "SN") else "LC"


def plan(board, rows, taps, pitch):
    """Pins, channel tracks and lanes across the axis, then the heights of the rows."""
    # end blocks and dummy units have no latch rail and no line tie
    kinds = {}
    for (half, row), members in rows.items():
        for index, member in enumerate(members):
            if row in ("SP", "SN"):
                kinds[half, row, index] = "end" if index == 0 else "unit"
            else:
                kinds[half, row, index] = "end" if index >= UNITS - 1 else "unit"
    for half in ("cut", "ref"):
        kinds[half, "LP", 0] = kinds[half, "LN", 0] = "end"
        kinds[half, "LP", UNITS - 1] = kinds[half, "LN", UNITS - 1] = "end"

    side_of = {side.half: side for side in SIDES}
    pins = []           # (half, row, net, x, dy, kind, where)
    channels = defaultdict(lambda: defaultdict(list))   # (half, channel): net: [x]
    sides = defaultdict(lambda: defaultdict(set))       # (half, channel): net: {pin beyond the channel}
    for (half, row), members in rows.items():
        side = side_of[half]
        for index, member in enumerate(members):
            for net, xs, dy, pin_side in member.pins():
                where = target(side, row, net, pin_side, kinds[half, row, index])
                pins.append((half, row, net, xs, dy, pin_side, where))
                if where[0] == "channel":
                    channels[half, where[1]][net] += [min(xs), max(xs)]
                    sides[half, where[1]][net].add(row in ("SP", "LN"))

    # tap risers join the line's track to the latch's track
    for side in SIDES:
        for unit in range(UNITS):
            net = side.line_net(unit)
            channels[side.half, "SC"][net].append(taps[side.half, unit])
            channels[side.half, "LC"][net].append(taps[side.half, unit])
            sides[side.half, "LC"][net].add(True)
        channels[side.half, "SC"][side.pin].append(-0.3)

    # nets on both sides of the axis cross it in a lane of the pmos latch row
    bridges = {}
    for index in range(len(rows["cut", "LP"])):
        lanes = list(rows["cut", "LP"][index].lanes)
        shared = sorted(set(channels["cut", "LC"]) & set(channels["ref", "LC"]))
        local = [net for net in shared
                 if min(channels["cut", "LC"][net]) >= rows["cut", "LP"][index].items[0][1] - 1.0
                 and max(channels["cut", "LC"][net]) <= rows["cut", "LP"][index].right + 1.0
                 and net not in bridges]
        if len(local) > len(lanes):
            raise SystemExit(f"latch row {index}: {len(local)} nets cross the axis, {len(lanes)} lanes")
        for net in local:
            bridges[net] = lanes
            channels["cut", "LC"][net] += [lanes[0], lanes[-1]]
            channels["ref", "LC"][net] += [lanes[0], lanes[-1]]
            sides["cut", "LC"][net].add(False)
            sides["ref", "LC"][net].add(False)

    tracks = {}
    counts = {}
    for (half, channel), nets in sorted(channels.items(), key=lambda item: item[0][0] != "cut"):
        intervals = {net: (min(xs), max(xs)) for net, xs in nets.items()}
        if channel == "SC":
            line = {side_of[half].line_net(stage) for stage in range(-1, UNITS)}
            for net in line:
                tracks[half, channel, net] = 0
        # nets reached only from the near row take the near tracks
        rank = {net: (True in found) - (False in found) for net, found in sides[half, channel].items()}
        if channel == "SC":
            chosen, count = interval_tracks({k: v for k, v in intervals.items() if k not in line}, 1, rank)
        else:
            # the ref half copies the cut half's tracks where its mirror nets fit them
            preferred = {}
            if half == "ref":
                for net in intervals:
                    twin = mirror(net)
                    if ("cut", channel, twin) in tracks:
                        preferred[net] = tracks["cut", channel, twin]
            chosen, count = interval_tracks(intervals, 0, rank, preferred)
        for net, track in chosen.items():
            tracks[half, channel, net] = track
        counts[channel] = max(counts.get(channel, 0), count)

    height = {row: max(member.height() for (half, name), members in rows.items() if name == row
                       for member in members if member.items) for row in ("SP", "SN", "LP", "LN")}
    # rows from the axis outward: latch pmos, latch nmos, substrate tie, stage nmos, stage pmos
    y = {"LP": 1.35}
    y["LC"] = y["LP"] + height["LP"] + 0.91
    y["LN"] = y["LC"] + (counts["LC"] - 1) * TRACK + 1.31
    y["ptap"] = y["LN"] + height["LN"] + 0.90
    y["SN"] = y["ptap"] + 1.30
    y["SC"] = y["SN"] + height["SN"] + 0.91
    y["SP"] = y["SC"] + (counts["SC"] - 1) * TRACK + 1.31
    y["ntie"] = y["SP"] + height["SP"] + 0.90
    y["edge"] = y["ntie"] + 1.0
    strip_y = {"rail": 0.0, "lp_a": y["LP"] + 0.9, "lp_b": y["LP"] + 2.1, "pd_latch": y["LN"] + 1.0,
               "ln_b": y["LN"] + 2.2, "vssa": y["ptap"], "vbn": y["SN"] + 0.9, "pd": y["SN"] + 2.0,
               "vssl": y["SN"] + 3.2, "vbp": y["SP"] + 0.9, "pd2": y["SP"] + 2.0, "vdda": y["SP"] + 3.2,
               "vddl": y["ntie"]}
    return pins, tracks, bridges, y, strip_y


def wire(board, rows, taps, pitch):
    pins, tracks, bridges, y, strip_y = plan(board, rows, taps, pitch)
    halves = {side.half: Half(board, side.sign) for side in SIDES}
    track_y = {channel: lambda index, channel=channel: y[channel] + index * TRACK for channel in ("SC", "LC")}
    spans = defaultdict(list)     # (half, channel, net): [x]
    strip_use = defaultdict(list)  # (half, strip, net): [x]

    # DEVICES
    for (half, row), members in rows.items():
        for member in members:
            for device, x in member.items:
                device.draw(halves[half], x, y[row])

    # PINS
    # Fixed risers go first, then each strap takes the first place along it that stays clear.
    risers = []       # (x, low, high, net), whole board
    pads = []         # (x, y, net) of Metal2 under each pin via
    vias = defaultdict(list)   # (half, channel, net): [x] of its pins' Via2 on the track

    def clear(x, low, high, net, pad=None):
        for other_x, other_low, other_high, other in risers:
            near = abs(other_x - x) < 0.499 and (other != net or abs(other_x - x) > 0.001)
            if near and low < other_high + 0.5 and other_low < high + 0.5:
                return False
        if pad is not None:
            for other_x, other_y, other in pads:
                if abs(other_x - x) < 0.499 and abs(other_y - pad) < 0.71:
                    return False
        return True

    def span(sign, a, b):
        low, high = sorted((sign * a, sign * b))
        if high - low < 0.5:
            low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
        return low, high

    for side in SIDES:
        for unit in range(UNITS):
            net = side.line_net(unit)
            top = track_y["SC"](tracks[side.half, "SC", net])
            bottom = track_y["LC"](tracks[side.half, "LC", net])
            risers.append((taps[side.half, unit], *span(side.sign, top, bottom), net))
    def connect(half, row, net, xs, dy, pin_side, where):
        area = halves[half]
        sign = area.sign
        pin_y = y[row] + dy
        kind, name = where
        if kind == "tie":
            x = xs[0]
            tie = {"vddl": y["ntie"], "vssa": y["ptap"], "rail": 0.0}[name]
            area.rect("Metal1", x - 0.15, pin_y, x + 0.15, tie, net)
            return
        goal = strip_y[name] if kind == "strip" else track_y[name](tracks[half, name, net])
        low, high = span(sign, pin_y, goal)
        x = next((x for x in xs if clear(x, low, high, net, sign * pin_y)), xs[0])
        risers.append((x, low, high, net))
        pads.append((x, sign * pin_y, net))
        area.stack(x, pin_y, "Metal3", net)
        area.riser(x, pin_y, goal, net)
        if kind == "strip":
            area.via("Via3", x, goal, "Metal3", "Metal4", net)
            strip_use[half, name, net].append(x)
        else:
            # A riser of the same net that reaches the track within less than a via's pitch
            # already overlaps this one in Metal3, and a second cut there would merge with
            # its own into an oversized Via2.
            if not any(abs(other - x) < 0.25 for other in vias[half, name, net]):
                area.rect("Via2", x - 0.095, goal - 0.095, x + 0.095, goal + 0.095)
                vias[half, name, net].append(x)
            spans[half, name, net].append(x)

    order = sorted(pins, key=lambda pin: len(pin[3]))
    for pin in order:
        if len(pin[3]) == 1:
            connect(*pin)

    # each net that crosses the axis takes the first clear lane of its unit
    chosen = {}
    for net, lanes in bridges.items():
        upper = track_y["LC"](tracks["cut", "LC", net])
        lower = -track_y["LC"](tracks["ref", "LC", net])
        x = next((lane for lane in lanes if clear(lane, lower, upper, net)), lanes[0])
        chosen[net] = x
        risers.append((x, lower, upper, net))
    for pin in order:
        if len(pin[3]) > 1:
            connect(*pin)

    # TAP RISERS
    for side in SIDES:
        area = halves[side.half]
        for unit in range(UNITS):
            net = side.line_net(unit)
            x = taps[side.half, unit]
            top = track_y["SC"](tracks[side.half, "SC", net])
            bottom = track_y["LC"](tracks[side.half, "LC", net])
            area.riser(x, bottom, top, net)
            for goal in (top, bottom):
                area.rect("Via2", x - 0.095, goal - 0.095, x + 0.095, goal + 0.095)
            spans[side.half, "SC", net].append(x)
            spans[side.half, "LC", net].append(x)
        spans[side.half, "SC", side.pin].append(-0.3)

    # BRIDGES ACROSS THE AXIS
    top_half = halves["cut"]
    for net, x in chosen.items():
        upper = track_y["LC"](tracks["cut", "LC", net])
        lower = -track_y["LC"](tracks["ref", "LC", net])
        top_half.riser(x, lower, upper, net)
        for goal in (upper, lower):
            top_half.rect("Via2", x - 0.095, goal - 0.095, x + 0.095, goal + 0.095)
        spans["cut", "LC", net].append(x)
        spans["ref", "LC", net].append(x)

    # TRACKS
    for (half, channel, net), xs in spans.items():
        level = track_y[channel](tracks[half, channel, net])
        halves[half].rect("Metal2", min(xs) - 0.145, level - 0.1, max(xs) + 0.145, level + 0.1, net)
    return y, strip_y, strip_use, spans, tracks, halves, risers


def clusters(xs, reach):
    groups = []
    for x in sorted(xs):
        if groups and x - groups[-1][-1] <= reach:
            groups[-1].append(x)
        else:
            groups.append([x])
    return groups


def free_spots(start, stop, taken, step=0.5):
    spots = []
    x = start
    while x <= stop:
        if all(abs(x - other) >= 0.55 for other in taken) and (not spots or x - spots[-1] >= 2.0):
            spots.append(snap(x))
        x += step
    return spots


def finish(board, rows, taps, pitch):
    y, strip_y, strip_use, spans, tracks, halves, risers = wire(board, rows, taps, pitch)
    left = min(member.items[0][1] for members in rows.values() for member in members if member.items) - 1.5
    right = max(member.right for members in rows.values() for member in members) + 1.0
    spine_left = [left - 1.0 * i for i in range(3)]
    spine_right = [right + 1.0 * i for i in range(3)]
    west, east = spine_left[-1] - 0.5, spine_right[-1] + 0.5
    unit_first = lambda half, row, unit: rows[half, row][unit + (1 if row in ("SP", "SN") else 0)]
    height_lp = max(device.height for members in (rows["cut", "LP"],) for member in members
                    for device, _ in member.items)

    # METAL4 STRIPS
    widths = {"vddl": 0.8, "vssl": 0.8, "vssa": 0.8, "rail": 0.8}
    strips = defaultdict(list)     # net: [(half, strip, y)] for the joins at the ends
    for side in SIDES:
        half = side.half
        area = halves[half]
        full = {"vddl": side.rail, "vbp": side.vbp, "vdda": "vdda", "vssl": f"{side.line}.vssl",
                "vbn": side.vbn, "pd": "pd", "vssa": "vssa", "pd_latch": "pd"}
        for name, net in full.items():
            level, width = strip_y[name], widths.get(name, 0.6)
            area.rect("Metal4", west, level - width / 2, east, level + width / 2, net)
            strips[net].append((half, name, level, "both"))
        for (owner, name, net), xs in strip_use.items():
            if owner != half or name in full or name == "rail":
                continue
            for group in clusters(xs, 2 * pitch / 3):
                level = strip_y[name]
                low, high = min(group) - 0.5, max(group) + 0.5
                if net in ("pd", "vdda", "vssa"):
                    low = min(low, west) if group[0] < 0 else low
                    high = max(high, east) if group[0] > 0 else high
                    strips[net].append((half, name, level, "left" if group[0] < 0 else "right"))
                else:
                    # a local strip reaches its net's long strip through Metal5
                    goal = 0.0 if net == "xlatches.rail" else strip_y["vddl" if name == "lp_a" else "vssl"]
                    spot = (min(group) + max(group)) / 2
                    area.via("Via4", spot, level, "Metal4", "Metal5", net)
                    area.via("Via4", spot, goal, "Metal4", "Metal5", net)
                    area.rect("Metal5", spot - 0.2, level, spot + 0.2, goal, net)
                area.rect("Metal4", low, level - 0.3, high, level + 0.3, net)
    rail_start = unit_first("cut", "LP", 1).items[0][1] - 1.0
    board.rect("Metal4", rail_start, -0.4, east, 0.4, "xlatches.rail")

    # METAL5 JOINS AT BOTH ENDS
    for end, spines in (("left", spine_left), ("right", spine_right)):
        for x, net in zip(spines, ("pd", "vssa", "vdda")):
            levels = sorted({(1 if half == "cut" else -1) * level for half, name, level, reach in strips[net]
                             if reach in (end, "both")})
            board.rect("Metal5", x - 0.2, levels[0] - 0.3, x + 0.2, levels[-1] + 0.3, net)
            for level in levels:
                board.rect("Via4", x - 0.095, level - 0.095, x + 0.095, level + 0.095)

    # TIES
    for side in SIDES:
        half, area = side.half, halves[side.half]
        first = rows[half, "SP"][1].items[0][1] - 0.6
        last = rows[half, "SP"][UNITS].right
        strip_tie(area, first, last, y["ntie"], side.rail, "n")
        for member in rows[half, "SP"][1:]:
            for device, x in member.items:
                if device.nets[0] == side.rail:
                    area.stack(x - 0.37, y["ntie"], "Metal4", side.rail)
        strip_tie(area, left + 0.5, right - 0.5, y["ptap"], "vssa", "p")
        level = side.sign * y["ptap"]
        taken = [x for x, low, high, net in risers if low - 0.8 < level < high + 0.8]
        for x in free_spots(left + 1.0, right - 1.0, taken):
            area.stack(x, y["ptap"], "Metal4", "vssa")
    top = halves["cut"]
    first = min(rows[half, "LP"][1].items[0][1] for half in ("cut", "ref")) - 0.6
    last = rows["cut", "LP"][UNITS - 2].right
    strip_tie(top, first, last, 0.0, "xlatches.rail", "n")
    for member in rows["cut", "LP"][1:UNITS - 1]:
        for device, x in member.items:
            top.stack(x - 0.37, 0.0, "Metal4", "xlatches.rail")

    # WELLS
    lp_top = y["LP"] + height_lp + 0.6
    for side in SIDES:
        half, area = side.half, halves[side.half]
        units = rows[half, "SP"][1:]
        area.rect("NWell", units[0].items[0][1] - 0.9, y["SP"] - 1.05, units[-1].right + 0.6, y["ntie"] + 0.6)
        switches = rows[half, "SP"][0]
        area.rect("NWell", switches.items[0][1] - 0.9, y["SP"] - 1.05, switches.right + 0.3, y["ntie"] + 0.6)
        for unit in (0, UNITS - 1):
            member = rows[half, "LP"][unit]
            pmos = [(device, x) for device, x in member.items if not isinstance(device, Device) or device.kind == "pmos"]
            area.rect("NWell", pmos[0][1] - 0.9, 0.95, pmos[-1][1] + pmos[-1][0].width + 0.9, lp_top)
    top.rect("NWell", first - 0.3, -lp_top, last + 0.6, lp_top)
    headers = rows["cut", "LP"][UNITS]
    top.rect("NWell", headers.items[0][1] - 0.9, -lp_top, headers.right + 0.3, lp_top)

    # PORT LABELS
    for side in SIDES:
        area_sign = side.sign
        board.label("Metal2", side.pin, -0.2, area_sign * (y["SC"]))
        board.label("Metal4", side.vbn, west + 0.3, area_sign * strip_y["vbn"])
        board.label("Metal4", side.vbp, west + 0.3, area_sign * strip_y["vbp"])
        board.label("Metal4", side.rail, west + 0.3, area_sign * strip_y["vddl"])
    board.label("Metal4", "pd", west + 0.3, strip_y["pd"])
    board.label("Metal4", "vssa", west + 0.3, strip_y["vssa"])
    board.label("Metal4", "vdda", west + 0.3, strip_y["vdda"])
    for bit in range(16):
        net = f"q{bit}"
        for half in ("ref", "cut"):
            if (half, "LC", net) in spans:
                xs = spans[half, "LC", net]
                level = y["LC"] + tracks[half, "LC", net] * TRACK
                board.label("Metal2", net, (min(xs) + max(xs)) / 2, (1 if half == "cut" else -1) * level)
                break


def main():
    board, rows, taps, pitch = build()
    finish(board, rows, taps, pitch)
    problems = board.shorts()
    for problem in problems[:20]:
        print("too close:", *problem)
    box = board.top.dbbox()
    print(f"pitch {pitch:.2f} um, core {box.width():.1f} x {box.height():.1f} um")
    os.makedirs("build/layout", exist_ok=True)
    board.layout.write("build/layout/gj_core.gds")
    if problems:
        raise SystemExit(f"{len(problems)} spacing problems between nets")


if __name__ == "__main__":
    main()
