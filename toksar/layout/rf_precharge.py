"""Layout of the read-bitline precharge"""

from dataclasses import dataclass, field

import klayout.db as db

from toksar.layout import devices as dev, rf_cell
from toksar.layout.devices import box, snap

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


@dataclass
class Level:
    port: int
    x: int
    bottom: int
    w: int
    l: int

    @property
    def gate(self):
        return self.bottom + dev.END_LENGTH, self.bottom + dev.END_LENGTH + self.l

    @property
    def top(self):
        return self.bottom + 2 * dev.END_LENGTH + self.l

    @property
    def source_y(self):
        return self.bottom + dev.DIFF_ENCLOSES_LICON + dev.LICON // 2

    @property
    def drain_y(self):
        return self.top - dev.DIFF_ENCLOSES_LICON - dev.LICON // 2

    @property
    def gate_y(self):
        low, high = self.gate
        return (low + high) // 2


@dataclass
class Plan:
    design: dict
    width: int = 0
    height: int = 0
    tracks: list = field(default_factory=list)
    levels: list = field(default_factory=list)


def place(design, cell=None):
    """One pfet a port under its bitline, each on a level of its own with a gate line across the cell.

    cell is the storage cell's plan, whose width and bitline tracks the precharge cell takes; it is built when not given.
    """
    cell = cell or rf_cell.build(design)[1]
    size = design["tile"]["device"]["precharge"]
    w, l = dev.nanometres(size["w"]), dev.nanometres(size["l"])
    plan = Plan(design, width=cell.width)
    plan.tracks = rf_cell.read_tracks(rf_cell.middle_shield(cell.strips["latch_n"], cell.strips["latch_p"]))
    columns = {net: snap((x1 + x2) // 2) for net, x1, x2 in plan.tracks}

    # port 0 at the top, nearest the array
    bottom = BOTTOM
    for port in reversed(range(PORTS)):
        plan.levels.insert(0, Level(port, columns[f"RBL{port}"], bottom, w, l))
        bottom = plan.levels[0].top + LEVEL_GAP
    plan.height = plan.levels[0].top + dev.NWELL_ENCLOSES_PDIFF + TOP_CLEAR
    return plan


def junctions(design):
    """Drain and source areas (um2) and perimeters (um) of each pfet, as drawn: its width by one contacted end"""
    w = dev.nanometres(design["tile"]["device"]["precharge"]["w"])
    area, perimeter = w * dev.END_LENGTH / 1e6, 2 * (w + dev.END_LENGTH) / 1e3
    return {f"P{port}": {"ad": area, "pd": perimeter, "as": area, "ps": perimeter} for port in range(PORTS)}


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


def draw(plan):
    canvas = dev.Canvas()
    width, height = plan.width, plan.height
    flavour = plan.design["tile"]["device"]["precharge"]["flavour"]
    stack_x = snap(width - STACK_RIGHT)
    strip_end = stack_x - VIA_END - dev.MET_SPACE - VIA_END
    gates = []

    for level in plan.levels:
        low, high = level.gate
        diffusion = box(level.x - level.w // 2, level.bottom, level.x + level.w // 2, level.top)
        canvas.add("diff", diffusion)
        gates.append((box(level.x - level.w // 2, low, level.x + level.w // 2, high), flavour))

        # gate line to its via stack, which takes it up to the PCHB track across the cell
        canvas.add("poly", box(level.x - level.w // 2 - dev.POLY_ENDCAP, low, stack_x + dev.LICON // 2 + dev.POLY_ENCLOSES_LICON_END, high))
        dev.poly_contact(canvas, stack_x, level.gate_y)
        stack(canvas, stack_x, level.gate_y)
        track = box(0, level.gate_y - dev.MET3_WIDTH // 2, width, level.gate_y + dev.MET3_WIDTH // 2)
        canvas.add("met3", track)
        canvas.label("met3", f"PCHB{level.port}", width // 2, level.gate_y, track)

        # drain up to the bitline
        contact_row(canvas, level.x, level.drain_y, level.w)
        stack(canvas, level.x, level.drain_y, top="met2")

        # source on a VDD strip, which the VDD shields take up
        contact_row(canvas, level.x, level.source_y, level.w)
        canvas.add("mcon", dev.square(level.x, level.source_y, dev.MCON // 2))
        strip = box(VDD_STRIP_START, level.source_y - BAND, strip_end, level.source_y + BAND)
        canvas.add("met1", strip)
        for net, x1, x2 in plan.tracks:
            if net == "VDD":
                cut, pad = dev.via_pads(snap((x1 + x2) // 2), level.source_y)
                canvas.add("via", cut)
                canvas.add("met2", pad)
    canvas.label("met1", "VDD", VDD_STRIP_START + 200, plan.levels[-1].source_y, strip)

    # n-well tap on the lowest VDD strip, left of port 3's pfet
    lowest = plan.levels[-1]
    dev.tap(canvas, "n", TAP_X, lowest.source_y)

    # bitlines and shields through the cell
    for net, x1, x2 in plan.tracks:
        line = box(x1, 0, x2, height)
        canvas.add("met2", line)
        if net.startswith("RBL") or net == "VSS":
            canvas.label("met2", net, (x1 + x2) // 2, height // 2, line)

    # implants, well and threshold layer
    cell_box = box(0, 0, width, height)
    well = box(0, lowest.bottom - dev.NWELL_ENCLOSES_PDIFF, width, plan.levels[0].top + dev.NWELL_ENCLOSES_PDIFF)
    canvas.add("nwell", well)
    pfets = db.Region([gate.enlarged(dev.IMPLANT_ENCLOSURE, dev.END_LENGTH + dev.IMPLANT_ENCLOSURE) for gate, _ in gates])
    tap_implant = canvas.region("nsdm_wanted").bbox()
    tap_implant = box(tap_implant.left, min(tap_implant.bottom, pfets.bbox().bottom), tap_implant.right, tap_implant.top)
    canvas.put("psdm", db.Region(pfets.bbox()) - db.Region(tap_implant))
    canvas.put("nsdm", db.Region(tap_implant) & db.Region(cell_box))
    del canvas.regions["nsdm_wanted"]
    if dev.is_lvt(flavour) or dev.is_hvt(flavour):
        layer = "lvtn" if dev.is_lvt(flavour) else "hvtp"
        canvas.put(layer, dev.threshold_layer([gate for gate, _ in gates], cell_box))
    dev.close_npc(canvas)
    return canvas


def write(folder, design):
    plan = place(design)
    layout, _ = draw(plan).write(NAME)
    path = folder / f"{NAME}.gds"
    layout.write(str(path))
    return path, plan
