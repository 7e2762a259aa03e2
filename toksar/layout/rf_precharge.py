"""Layout of the read-bitline precharge"""

from dataclasses import dataclass, field

import klayout.db as db

from toksar import design as sizes
from toksar.layout import devices as dev, rf_cell
from toksar.layout.devices import Gate, Strip, Terminal, box, snap

NAME = "rf_precharge"
PORTS = 4
LEVEL_GAP = dev.DIFF_SPACE
BOTTOM = 400  # nm from the bottom edge to the lowest pfet, clear of the channel below
TOP_CLEAR = 500  # nm from the n-well to the top edge, clear of the storage row's substrate tap
STACK_RIGHT = 1100  # nm from the right edge to the PCHB via stacks
VDD_STRIP_START = 70
TAP_X = 400
LI_HALF = dev.LI_WIDTH // 2
VIA_END = dev.VIA // 2 + dev.VIA_ENCLOSURE_END
BAND = rf_cell.BAND
STRAP = rf_cell.RAIL  # nm of the VSS strap along the top edge, as wide as the storage row's VSS rail that it meets
CONTACT_END = dev.DIFF_ENCLOSES_LICON + dev.LICON // 2  # nm from a level's end to the centre of its end contacts
SPINE_HALF = dev.LICON // 2 + dev.POLY_ENCLOSES_LICON_END
TAP_IMPLANT_HALF = dev.LICON // 2 + dev.TAP_ENCLOSES_LICON_END + dev.IMPLANT_ENCLOSURE


class PrechargeError(rf_cell.LayoutError):
    pass


def size_of(design):
    """(flavour, w, l, fingers) of the precharge pfet, w and l in nm and w per finger"""
    size = design["tile"]["device"]["precharge"]
    fingers = size.get("fingers")
    if not sizes.is_count(fingers):
        raise PrechargeError(f"the precharge pfet has fingers = {fingers!r}, not a whole number of 1 or more")
    return size["flavour"], dev.nanometres(size["w"]), dev.nanometres(size["l"]), fingers


def strip(port, design, bottom=0, x=0):
    """A port's fingers from the bottom up: source, gate, drain, gate, source and so on, each gate w wide.

    The strip runs along y, so its x is the level's bottom and its y the diffusion's left edge.
    """
    flavour, w, l, fingers = size_of(design)
    items = [Terminal("VDD", dev.END_LENGTH)]
    for finger in range(fingers):
        net = f"RBL{port}" if finger % 2 == 0 else "VDD"
        length = dev.END_LENGTH if finger == fingers - 1 else dev.CONTACTED_GAP
        items += [Gate(f"P{port}_{finger}", f"PCHB{port}", flavour, w, l), Terminal(net, length)]
    return Strip(bottom, x - w // 2, items)


@dataclass
class Level:
    port: int
    x: int
    strip: Strip

    @property
    def w(self):
        return self.strip.gates[0].item.w

    @property
    def bottom(self):
        return self.strip.x1

    @property
    def top(self):
        return self.strip.x2

    @property
    def left(self):
        return self.x - self.w // 2

    @property
    def right(self):
        return self.x + self.w // 2

    @property
    def gates(self):
        """[(bottom, top)] of every finger's gate"""
        return [(placed.x1, placed.x2) for placed in self.strip.gates]

    @property
    def contacts(self):
        """[(net, y)] of every terminal's contact row, from the bottom up"""
        found = []
        for index, placed in enumerate(self.strip.terminals):
            if index == 0:
                y = placed.x1 + CONTACT_END
            elif index == len(self.strip.terminals) - 1:
                y = placed.x2 - CONTACT_END
            else:
                y = snap((placed.x1 + placed.x2) // 2)
            found.append((placed.item.net, y))
        return found

    @property
    def source_y(self):
        return self.contacts[0][1]

    @property
    def gate_y(self):
        """y of the gate contact and the PCHB track: the middle of the gates"""
        return snap((self.gates[0][0] + self.gates[-1][1]) // 2)


@dataclass
class Plan:
    design: dict
    width: int = 0
    height: int = 0
    tracks: list = field(default_factory=list)
    levels: list = field(default_factory=list)


def stack_x(width):
    return snap(width - STACK_RIGHT)


def place(design, cell=None):
    """The pfet of each port under its bitline, folded into its fingers on a level of its own, with a gate line
    across the cell.

    cell is the storage cell's plan, whose width and bitline tracks the precharge cell takes; it is built when not given.
    """
    size_of(design)
    cell = cell or rf_cell.build(design)[1]
    plan = Plan(design, width=cell.width)
    plan.tracks = rf_cell.read_tracks(rf_cell.middle_shield(cell.strips["latch_n"], cell.strips["latch_p"]))
    columns = {net: snap((x1 + x2) // 2) for net, x1, x2 in plan.tracks}

    # port 0 at the top, nearest the array
    bottom = BOTTOM
    for port in reversed(range(PORTS)):
        plan.levels.insert(0, Level(port, columns[f"RBL{port}"], strip(port, design, bottom, columns[f"RBL{port}"])))
        bottom = plan.levels[0].top + LEVEL_GAP
    plan.height = plan.levels[0].top + dev.NWELL_ENCLOSES_PDIFF + TOP_CLEAR
    check_fit(plan)
    return plan


def check_fit(plan):
    """Refuse a pfet whose diffusion reaches past what its bitline's place in the cell leaves"""
    tap_implant = TAP_X + TAP_IMPLANT_HALF
    contact_left = stack_x(plan.width) - dev.LICON // 2
    for level in plan.levels:
        name = f"the {level.w / 1000:g} um precharge pfet under RBL{level.port} ({level.left} to {level.right} nm)"

        # n-well edges of the cell
        if level.left < dev.NWELL_ENCLOSES_PDIFF or level.right > plan.width - dev.NWELL_ENCLOSES_PDIFF:
            raise PrechargeError(f"{name} does not fit in the {plan.width} nm cell with the n-well's "
                                 f"{dev.NWELL_ENCLOSES_PDIFF} nm enclosure at its edges")

        # n-well tap beside the lowest pfet
        if level is plan.levels[-1] and level.left - dev.IMPLANT_ENCLOSURE < tap_implant:
            raise PrechargeError(f"{name} comes within {dev.IMPLANT_ENCLOSURE} nm of the n-well tap's implant, "
                                 f"which ends at {tap_implant} nm")

        # gate contact at the right
        if level.right > contact_left - dev.PC_TO_PDIFF:
            raise PrechargeError(f"{name} comes within {dev.PC_TO_PDIFF} nm of its gate contact at {contact_left} nm")

    # VSS strap along the top edge, above the highest contact row's met1
    _, y = plan.levels[0].contacts[-1]
    reach = y + max(VIA_END, BAND)
    if reach + dev.MET_SPACE > plan.height - STRAP:
        raise PrechargeError(f"the met1 of the highest precharge contact row, up to {reach} nm, comes within "
                             f"{dev.MET_SPACE} nm of the VSS strap, which starts at {plan.height - STRAP} nm")


def junctions(design):
    """Drain and source areas (um2) and perimeters (um) of each finger, as drawn, a shared terminal split between
    its two fingers"""
    strips = [strip(port, design) for port in range(PORTS)]
    drains = {placed.item.name: f"RBL{port}" for port, one in enumerate(strips) for placed in one.gates}
    return dev.drawn_junctions(strips, drains.get, drains, PrechargeError)


def names(design):
    """[[device name of each finger] of each port]"""
    return [[placed.item.name for placed in strip(port, design).gates] for port in range(PORTS)]


def contact_row(canvas, x, y, w):
    """A row of licons across a pfet of width w centred on x, with its li"""
    count = (w - 2 * dev.DIFF_ENCLOSES_LICON - dev.LICON) // (dev.LICON + dev.LICON_SPACE) + 1
    used = count * dev.LICON + (count - 1) * dev.LICON_SPACE
    left = x - used // 2
    for step in range(count):
        canvas.add("licon", box(left + step * (dev.LICON + dev.LICON_SPACE), y - dev.LICON // 2,
                                left + step * (dev.LICON + dev.LICON_SPACE) + dev.LICON, y + dev.LICON // 2))
    canvas.add("li", box(left - dev.LI_ENCLOSES_LICON_END, y - dev.LICON // 2, left + used + dev.LI_ENCLOSES_LICON_END, y + dev.LICON // 2))


def stack(canvas, x, y, top="met3"):
    """mcon on li at (x, y), with vias stacked on it up to metal top"""
    canvas.add("mcon", dev.square(x, y, dev.MCON // 2))
    dev.via_stack(canvas, x, y, "met1", top)


def shield_vias(canvas, tracks, net, y):
    """A via at y from met1 up to each met2 shield of net, with its met2 pad; the met1 under it is the caller's"""
    for shield, x1, x2 in tracks:
        if shield == net:
            cut, pad = dev.via_pads(snap((x1 + x2) // 2), y)
            canvas.add("via", cut)
            canvas.add("met2", pad)


def draw(plan):
    canvas = dev.Canvas()
    width, height = plan.width, plan.height
    flavour = plan.design["tile"]["device"]["precharge"]["flavour"]
    contact_x = stack_x(width)
    strip_end = contact_x - VIA_END - dev.MET_SPACE - VIA_END
    gates = []

    for level in plan.levels:
        canvas.add("diff", box(level.left, level.bottom, level.right, level.top))

        # gate lines joined by a spine at the via stack, which takes them up to the PCHB track across the cell
        for low, high in level.gates:
            gates.append(box(level.left, low, level.right, high))
            canvas.add("poly", box(level.left - dev.POLY_ENDCAP, low, contact_x + SPINE_HALF, high))
        canvas.add("poly", box(contact_x - SPINE_HALF, level.gates[0][0], contact_x + SPINE_HALF, level.gates[-1][1]))
        dev.poly_contact(canvas, contact_x, level.gate_y)
        stack(canvas, contact_x, level.gate_y)
        track = box(0, level.gate_y - dev.MET3_WIDTH // 2, width, level.gate_y + dev.MET3_WIDTH // 2)
        canvas.add("met3", track)
        canvas.label("met3", f"PCHB{level.port}", width // 2, level.gate_y, track)

        for net, y in level.contacts:
            contact_row(canvas, level.x, y, level.w)

            # drain up to the bitline
            if net != "VDD":
                stack(canvas, level.x, y, top="met2")
                continue

            # source on a VDD strip, which the VDD shields take up
            canvas.add("mcon", dev.square(level.x, y, dev.MCON // 2))
            strip_box = box(VDD_STRIP_START, y - BAND, strip_end, y + BAND)
            canvas.add("met1", strip_box)
            shield_vias(canvas, plan.tracks, "VDD", y)
            if level is plan.levels[-1] and y == level.source_y:
                canvas.label("met1", "VDD", VDD_STRIP_START + 200, y, strip_box)

    # n-well tap on the lowest VDD strip, left of port 3's pfet
    lowest = plan.levels[-1]
    dev.tap(canvas, "n", TAP_X, lowest.source_y)

    # bitlines and shields through the cell
    for net, x1, x2 in plan.tracks:
        line = box(x1, 0, x2, height)
        canvas.add("met2", line)
        if net.startswith("RBL") or net == "VSS":
            canvas.label("met2", net, (x1 + x2) // 2, height // 2, line)

    # VSS strap along the top edge, which joins the VSS shields inside the cell and in the tile meets the storage
    # row's VSS rail
    canvas.add("met1", box(0, height - STRAP, width, height))
    shield_vias(canvas, plan.tracks, "VSS", height - STRAP // 2)

    # implants, well and threshold layer
    cell_box = box(0, 0, width, height)
    well = box(0, lowest.bottom - dev.NWELL_ENCLOSES_PDIFF, width, plan.levels[0].top + dev.NWELL_ENCLOSES_PDIFF)
    canvas.add("nwell", well)
    pfets = db.Region([gate.enlarged(dev.IMPLANT_ENCLOSURE, dev.END_LENGTH + dev.IMPLANT_ENCLOSURE) for gate in gates])
    tap_implant = canvas.region("nsdm_wanted").bbox()
    tap_implant = box(tap_implant.left, min(tap_implant.bottom, pfets.bbox().bottom), tap_implant.right, tap_implant.top)

    # a p implant reaching left of the tap's would leave a sliver there, so the tap's then reaches the cell's edge
    if pfets.bbox().left < tap_implant.left:
        tap_implant.left = 0
    canvas.put("psdm", db.Region(pfets.bbox()) - db.Region(tap_implant))
    canvas.put("nsdm", db.Region(tap_implant) & db.Region(cell_box))
    del canvas.regions["nsdm_wanted"]
    if dev.is_lvt(flavour) or dev.is_hvt(flavour):
        layer = "lvtn" if dev.is_lvt(flavour) else "hvtp"
        canvas.put(layer, dev.threshold_layer(gates, cell_box))
    dev.close_npc(canvas)
    return canvas


def write(folder, design):
    plan = place(design)
    layout, _ = draw(plan).write(NAME)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    return path, plan
