"""MOS devices, taps and contacts on sky130"""

from dataclasses import dataclass

import klayout.db as db

# GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44),
}
LABEL_PURPOSE, PIN_PURPOSE = 5, 16

# Design rules in nm
GRID = 5
DIFF_SPACE = 270
POLY_SPACE = 210
POLY_ENDCAP = 130
POLY_DIFF_SPACE = 75
SOURCE_DRAIN = 250
LICON = 170
LICON_SPACE = 170
DIFF_ENCLOSES_LICON = 60
LICON_TO_GATE = 55
END_LENGTH = DIFF_ENCLOSES_LICON + LICON + LICON_TO_GATE
CONTACTED_GAP = 2 * LICON_TO_GATE + LICON
PLAIN_GAP = POLY_SPACE
POLY_ENCLOSES_LICON = 50
POLY_ENCLOSES_LICON_END = 80
PC_TO_DIFF = 190
PC_TO_PDIFF = 235
NPC_ENCLOSES_LICON = 100
NPC_MIN = 270
LI_WIDTH = 170
LI_SPACE = 170
LI_ENCLOSES_LICON_END = 80
MCON = 170
MET1_ENCLOSES_MCON = 30
MET1_ENCLOSES_MCON_END = 60
MET_SPACE = 140
VIA = 150
VIA_ENCLOSURE = 55
VIA_ENCLOSURE_END = 85
VIA2 = 200
MET2_ENCLOSES_VIA2 = 40
MET2_ENCLOSES_VIA2_END = 85
MET3_ENCLOSES_VIA2 = 65
MET3_WIDTH = VIA2 + 2 * MET3_ENCLOSES_VIA2
MET3_SPACE = 300
VIA3 = 200
MET3_ENCLOSES_VIA3 = 60
MET4_ENCLOSES_VIA3 = 65
MET4_WIDTH = VIA3 + 2 * MET4_ENCLOSES_VIA3
MET4_SPACE = 300
MET3_PAD_LONG = 220  # a met3 pad of a via3 alone reaches met3's least area of 0.24 um2
MET3_PAD_SHORT = 90
NWELL_ENCLOSES_PDIFF = 180
NWELL_TO_NDIFF = 340
IMPLANT_ENCLOSURE = 125
VT_ENCLOSES_GATE = 180
VT_MIN = 380
TAP_ENCLOSES_LICON_END = 120
TAP_ENCLOSES_LICON = 45

# Gate spacing that Magic asks of unlike threshold flavours
LVT_TO_OTHER_FET = 360
LVT_TO_OTHER_FET_ALONG = 415
LVT_TO_HVT = 740


def snap(value):
    """value in nm, rounded down to the manufacturing grid"""
    return int(value) - int(value) % GRID


def nanometres(microns):
    value = round(microns * 1000)
    if value % GRID or abs(value - microns * 1000) > 1e-6:
        raise ValueError(f"{microns} um is off the {GRID} nm grid")
    return value


def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def square(x, y, half, half_y=None):
    """A box centred on (x, y), half wide each way and half_y (default: half) high each way"""
    half_y = half if half_y is None else half_y
    return db.Box(x - half, y - half_y, x + half, y + half_y)


class Canvas:
    """Shapes per layer in nm, merged when written"""

    def __init__(self):
        self.regions = {}
        self.texts = []

    def add(self, layer, shape):
        region = self.regions.setdefault(layer, db.Region())
        if isinstance(shape, db.Region):
            region += shape
        else:
            region.insert(shape)

    def region(self, layer):
        return self.regions.get(layer, db.Region()).dup()

    def put(self, layer, region):
        self.regions[layer] = region

    def label(self, metal, text, x, y, pin=None):
        number = LAYERS[metal][0]
        self.texts.append(((number, LABEL_PURPOSE), text, x, y))
        if pin is not None:
            self.add((number, PIN_PURPOSE), pin)

    def write(self, name):
        layout = db.Layout()
        layout.dbu = 0.001
        return layout, self.into(layout, name)

    def into(self, layout, name):
        """A new cell of layout holding the canvas"""
        cell = layout.create_cell(name)
        for key, region in self.regions.items():
            layer = LAYERS[key] if isinstance(key, str) else key
            cell.shapes(layout.layer(*layer)).insert(region.merged())
        for layer, text, x, y in self.texts:
            cell.shapes(layout.layer(*layer)).insert(db.Text(text, x, y))
        return cell


def top_labels(layout):
    """[(text, (layer, datatype), point)] of every label in the top cell of a layout"""
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, (info.layer, info.datatype), shape.text.position()))
    return found


# Flavours

def is_lvt(flavour):
    return flavour.endswith("_lvt")


def is_hvt(flavour):
    return flavour.endswith("_hvt")


def is_pfet(flavour):
    return flavour.startswith("pfet")


def fet_distance(first, second):
    """Least distance Magic allows between two gates of these flavours"""
    if (is_lvt(first) and is_hvt(second)) or (is_hvt(first) and is_lvt(second)):
        return LVT_TO_HVT
    if is_lvt(first) != is_lvt(second):
        return LVT_TO_OTHER_FET
    if is_pfet(first) and is_pfet(second) and is_hvt(first) != is_hvt(second):
        return LVT_TO_OTHER_FET
    return 0


def gate_gap(first, second, contacted):
    """Diffusion length between two gates that share it.

    Between gates of unequal widths the diffusion steps down POLY_DIFF_SPACE before the narrower gate, and the
    wider gate keeps SOURCE_DRAIN of full-width diffusion beside it (poly.7).
    """
    gap = CONTACTED_GAP if contacted else PLAIN_GAP
    if first.w != second.w:
        gap = max(gap, SOURCE_DRAIN + POLY_DIFF_SPACE)
    needed = fet_distance(first.flavour, second.flavour)
    if needed and is_lvt(first.flavour) != is_lvt(second.flavour):
        needed = max(needed, LVT_TO_OTHER_FET_ALONG)
    return max(gap, needed)


# Strips of diffusion

@dataclass
class Gate:
    name: str
    net: str
    flavour: str
    w: int
    l: int


@dataclass
class Terminal:
    net: str
    length: int
    contacted: bool = True


@dataclass
class Placed:
    item: object
    x1: int
    x2: int


class Strip:
    """A row of gates on one diffusion, from its left end at (x, y), bottom edges aligned"""

    def __init__(self, x, y, items):
        if len(items) % 2 == 0 or any(isinstance(item, Gate) != (index % 2 == 1) for index, item in enumerate(items)):
            raise ValueError("a strip alternates terminals and gates and ends in terminals")
        self.y = y
        self.placed = []
        for item in items:
            length = item.l if isinstance(item, Gate) else item.length
            self.placed.append(Placed(item, x, x + length))
            x += length
        self.kind = "p" if is_pfet(items[1].flavour) else "n"

    @property
    def x1(self):
        return self.placed[0].x1

    @property
    def x2(self):
        return self.placed[-1].x2

    @property
    def gates(self):
        return self.placed[1::2]

    @property
    def terminals(self):
        return self.placed[0::2]

    def gate(self, name):
        return next(one for one in self.gates if one.item.name == name)

    def gate_box(self, placed):
        return box(placed.x1, self.y, placed.x2, self.y + placed.item.w)

    def top(self):
        return self.y + max(one.item.w for one in self.gates)

    def neighbours(self, index):
        """Widths of the gates on either side of terminal index"""
        left = self.placed[2 * index - 1].item.w if index > 0 else None
        right = self.placed[2 * index + 1].item.w if 2 * index + 1 < len(self.placed) else None
        return left if left is not None else right, right if right is not None else left

    def terminal_region(self, index):
        """The diffusion of one terminal. Where the widths differ, the narrow part reaches POLY_DIFF_SPACE past the narrow gate."""
        placed = self.terminals[index]
        left, right = self.neighbours(index)
        region = db.Region(box(placed.x1, self.y, placed.x2, self.y + min(left, right)))
        if left > right:
            region.insert(box(placed.x1, self.y, placed.x2 - POLY_DIFF_SPACE, self.y + left))
        elif right > left:
            region.insert(box(placed.x1 + POLY_DIFF_SPACE, self.y, placed.x2, self.y + right))
        return region.merged()

    def diffusion(self):
        region = db.Region()
        for index in range(len(self.terminals)):
            region += self.terminal_region(index)
        for placed in self.gates:
            region.insert(self.gate_box(placed))
        return region.merged()

    def contact_column(self, index, x=None, narrow=False):
        """licon boxes of terminal index, in one column centred on x (default: the terminal's middle).

        With narrow, the column covers only the height of the narrower gate beside it, which every point of the
        terminal has; otherwise it covers the tallest piece of diffusion under the column.
        """
        placed = self.terminals[index]
        x = snap((placed.x1 + placed.x2) // 2) if x is None else x
        span = box(x - LICON // 2, self.y, x + LICON // 2, self.y + 1)
        if narrow:
            height = min(self.neighbours(index))
        else:
            height = max(piece.bbox().height() for piece in self.terminal_region(index).each()
                         if piece.bbox().left <= span.left and piece.bbox().right >= span.right)
        count = (height - 2 * DIFF_ENCLOSES_LICON - LICON) // (LICON + LICON_SPACE) + 1
        used = count * LICON + (count - 1) * LICON_SPACE
        bottom = self.y + DIFF_ENCLOSES_LICON + snap((height - 2 * DIFF_ENCLOSES_LICON - used) // 2)
        return [box(x - LICON // 2, bottom + step * (LICON + LICON_SPACE), x + LICON // 2, bottom + step * (LICON + LICON_SPACE) + LICON)
                for step in range(count)]

    def junctions(self):
        """{(gate name, side): (area nm2, perimeter nm)}, each shared terminal split evenly between its gates"""
        found = {}
        for index, placed in enumerate(self.terminals):
            region = self.terminal_region(index)
            area, perimeter = region.area(), region.perimeter()
            sides = [(self.placed[2 * index - 1].item.name, "right")] if index > 0 else []
            sides += [(self.placed[2 * index + 1].item.name, "left")] if 2 * index + 1 < len(self.placed) else []
            for side in sides:
                found[side] = (area / len(sides), perimeter / len(sides))
        return found


def draw_strip(canvas, strip):
    canvas.put("diff", canvas.region("diff") + strip.diffusion())
    implant = "psdm" if strip.kind == "p" else "nsdm"
    canvas.add(implant + "_wanted", strip.diffusion().bbox().enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))


def draw_contact(canvas, licons, li_at_ends=False):
    """Diffusion or tap contacts with their li, which reaches past the end licons sideways.

    With li_at_ends, the li reaches past the column's ends instead and is no wider than the licons, for
    terminals too close together for li that reaches sideways.
    """
    column = db.Region(licons).bbox()
    for licon in licons:
        canvas.add("licon", licon)
    if li_at_ends:
        canvas.add("li", box(column.left, column.bottom - LI_ENCLOSES_LICON_END, column.right, column.top + LI_ENCLOSES_LICON_END))
    else:
        canvas.add("li", box(column.left - LI_ENCLOSES_LICON_END, column.bottom, column.right + LI_ENCLOSES_LICON_END, column.top))
    return column


def poly_contact(canvas, x, y):
    """A licon centred on (x, y) over poly that the caller draws, with its npc and li; returns the licon box"""
    licon = square(x, y, LICON // 2)
    canvas.add("licon", licon)
    canvas.add("npc", licon.enlarged(NPC_ENCLOSES_LICON, NPC_ENCLOSES_LICON))
    canvas.add("li", licon.enlarged(0, LI_ENCLOSES_LICON_END))
    return licon


def poly_landing(x, y):
    """Poly under a poly contact at (x, y), reaching further up and down"""
    return square(x, y, LICON // 2 + POLY_ENCLOSES_LICON, LICON // 2 + POLY_ENCLOSES_LICON_END)


def poly_pad(x, y, column):
    """Poly around a poly contact at (x, y), joined to the column box"""
    pad = db.Region(square(x, y, LICON // 2).enlarged(POLY_ENCLOSES_LICON_END, POLY_ENCLOSES_LICON))
    pad.insert(column)
    return pad.merged()


def mcon_pad(canvas, x, y):
    """mcon on li at (x, y) with its met1, longer sideways"""
    canvas.add("mcon", square(x, y, MCON // 2))
    pad = square(x, y, MCON // 2).enlarged(MET1_ENCLOSES_MCON_END, MET1_ENCLOSES_MCON)
    canvas.add("met1", pad)
    return pad


def via_pads(x, y):
    """met1 and met2 around a via at (x, y); both reach further up and down"""
    cut = square(x, y, VIA // 2)
    return cut, cut.enlarged(VIA_ENCLOSURE, VIA_ENCLOSURE_END)


def via2_pads(x, y):
    cut = square(x, y, VIA2 // 2)
    return cut, cut.enlarged(MET2_ENCLOSES_VIA2, MET2_ENCLOSES_VIA2_END), cut.enlarged(MET3_ENCLOSES_VIA2, MET3_ENCLOSES_VIA2)


def via_stack(canvas, x, y, low, high, on_track=False):
    """Vias from metal low up to metal high at (x, y), with their pads.

    A via3 on_track lands on a met3 track, and its pad reaches further only upwards, where the channels leave room.
    """
    metals = ["met1", "met2", "met3", "met4"]
    for lower in metals[metals.index(low):metals.index(high)]:
        if lower == "met1":
            cut, pad = via_pads(x, y)
            canvas.add("via", cut)
            canvas.add("met1", pad)
            canvas.add("met2", pad)
        elif lower == "met2":
            cut, pad2, pad3 = via2_pads(x, y)
            canvas.add("via2", cut)
            canvas.add("met2", pad2)
            canvas.add("met3", pad3)
        else:
            # a met3 pad of its own must reach met3's least area
            cut = square(x, y, VIA3 // 2)
            canvas.add("via3", cut)
            if on_track:
                canvas.add("met3", box(cut.left - MET3_PAD_SHORT, cut.bottom - MET3_ENCLOSES_VIA3,
                                       cut.right + MET3_PAD_SHORT, cut.top + MET3_PAD_SHORT))
            else:
                canvas.add("met3", cut.enlarged(MET3_PAD_LONG, MET3_PAD_SHORT))
            canvas.add("met4", square(x, y, MET4_WIDTH // 2))


def tap(canvas, kind, x, y, mcon=True):
    """A tap centred on (x, y), long sideways, with its licon, li and (unless mcon is false) an mcon; returns the tap box"""
    licon = square(x, y, LICON // 2)
    diffusion = licon.enlarged(TAP_ENCLOSES_LICON_END, TAP_ENCLOSES_LICON)
    canvas.add("tap", diffusion)
    canvas.add("licon", licon)
    canvas.add("li", licon.enlarged(LI_ENCLOSES_LICON_END, 0))
    if mcon:
        canvas.add("mcon", licon)
    canvas.add("psdm_wanted" if kind == "p" else "nsdm_wanted", diffusion.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    return diffusion


def threshold_layer(gates, cell_box):
    """lvtn or hvtp over the given gate boxes, with gaps under the minimum space filled"""
    region = db.Region()
    for gate in gates:
        region.insert(gate.enlarged(VT_ENCLOSES_GATE, VT_ENCLOSES_GATE))
    closing = VT_MIN // 2
    region = region.merged().sized(closing).sized(-closing).merged()
    return region & db.Region(cell_box)


def draw_threshold_layers(canvas, strips, cell_box, error=ValueError):
    """lvtn and hvtp over the gates of their flavours in strips, raising error where one comes near another gate"""
    gates = [(strip.gate_box(one), one.item.flavour) for strip in strips for one in strip.gates]
    for layer, wanted in (("lvtn", is_lvt), ("hvtp", is_hvt)):
        region = threshold_layer([gate_box for gate_box, flavour in gates if wanted(flavour)], cell_box)
        for gate_box, flavour in gates:
            if not wanted(flavour) and not region.interacting(db.Region(gate_box.enlarged(VT_ENCLOSES_GATE - 1, VT_ENCLOSES_GATE - 1))).is_empty():
                raise error(f"{layer} comes within {VT_ENCLOSES_GATE} nm of a {flavour} gate at {gate_box}")
        if not region.is_empty():
            canvas.put(layer, region)


def close_npc(canvas):
    """npc with gaps and slivers under its minimum width closed"""
    npc = canvas.region("npc").merged()
    canvas.put("npc", npc.sized(NPC_MIN // 2).sized(-(NPC_MIN // 2)).merged())


def drawn_junctions(strips, drain_of, expected, error=ValueError):
    """Drain and source areas (um2) and perimeters (um) of each device of strips, as drawn.

    drain_of gives a device's drain net from its name, and every name of expected must be drawn.
    """
    found = {}
    for strip in strips:
        measured = strip.junctions()
        for index, placed in enumerate(strip.gates):
            name = placed.item.name
            left_net, right_net = strip.placed[2 * index].item.net, strip.placed[2 * index + 2].item.net
            left, right = measured[(name, "left")], measured[(name, "right")]
            if drain_of(name) == left_net:
                drain, source = left, right
            elif drain_of(name) == right_net:
                drain, source = right, left
            else:
                raise error(f"{name} has no terminal on its drain {drain_of(name)}")
            found[name] = {"ad": drain[0] / 1e6, "pd": drain[1] / 1e3, "as": source[0] / 1e6, "ps": source[1] / 1e3}
    missing = sorted(set(expected) - set(found))
    if missing:
        raise error(f"no device drawn for {', '.join(missing)}")
    return found
