"""Layout of the sense amplifier"""

from dataclasses import dataclass, field

import klayout.db as db

from toksar.layout import devices as dev, rf_cell
from toksar.layout.devices import Gate, Strip, Terminal, box, snap

WIDTH = 5290
RAIL = 260
STRAP = 140
LEVEL = 450  # nm between met1 levels of one channel, which clears two via pads
NAND_TERMINAL = 500
DOUT_END = 500
PIN_REACH = 500
BAR_CONTACT = 2090  # nm from the centre, clear of the pair's outer li columns
HALF_LANDING = dev.LICON // 2 + dev.POLY_ENCLOSES_LICON_END
MCON_HALF = dev.MCON // 2 + dev.MET1_ENCLOSES_MCON_END
VIA_HALF = dev.VIA // 2 + dev.VIA_ENCLOSURE
LI_HALF = dev.LI_WIDTH // 2
LI_REACH = dev.LICON // 2 + dev.LI_ENCLOSES_LICON_END
BUS_HALF = 200  # a bus of one mcon is 400 nm long, over met1's least area of 0.083 um2
TAP_HALF = dev.LICON // 2 + dev.TAP_ENCLOSES_LICON
TAP_INSET = dev.IMPLANT_ENCLOSURE + TAP_HALF  # nm from an edge to a substrate tap's centre, its psdm inside the cell

# Drain net of each device, as in the template
DRAINS = {"NR": "OR", "NF": "OF", "PR": "OR", "PF": "OF", "SOR": "OR", "SOF": "OF", "SDR": "DR", "SDF": "DF",
          "GRN1": "GR", "GRN2": "DOUT", "GRP1": "DOUT", "GRP2": "DOUT",
          "GFN1": "GF", "GFN2": "DOUTB", "GFP1": "DOUTB", "GFP2": "DOUTB"}
ROLES = {"NR": "latch_n", "NF": "latch_n", "PR": "latch_p", "PF": "latch_p",
         "SOR": "reset", "SOF": "reset", "SDR": "reset", "SDF": "reset"}
ROLES |= {f"G{side}{kind}{index}": f"output_{kind.lower()}" for side in "RF" for kind in "NP" for index in (1, 2)}

# Net and device names of the REF side, from those of the RBL side
MIRROR = {"DR": "DF", "OR": "OF", "GR": "GF", "DOUT": "DOUTB", "RBL": "REF"}
MIRROR |= {value: key for key, value in MIRROR.items()}


class AmplifierError(rf_cell.LayoutError):
    pass


def names(design):
    """{device name: role} of every device of the amplifier, one name per finger"""
    devices = design["amplifier"]["device"]
    found = {f"T{finger}": "tail" for finger in range(devices["tail"]["fingers"])}
    for finger in range(devices["input"]["fingers"]):
        found |= {f"IR{finger}": "input", f"IF{finger}": "input"}
    return found | ROLES


def drain(name):
    if name[0] == "T":
        return "TAIL"
    if name[:2] in ("IR", "IF"):
        return "DR" if name[1] == "R" else "DF"
    return DRAINS[name]


def mirrored_name(name):
    swapped = {"NR": "NF", "PR": "PF", "SOR": "SOF", "SDR": "SDF"}
    swapped |= {value: key for key, value in swapped.items()}
    if name in swapped:
        return swapped[name]
    if name.startswith("IR"):
        return "IF" + name[2:]
    if name.startswith("GR"):
        return "GF" + name[2:]
    return "GR" + name[2:] if name.startswith("GF") else name


def mirrored(items):
    """The REF-side strip of a RBL-side strip: items reversed, with nets and names swapped"""
    found = []
    for item in reversed(items):
        if isinstance(item, Gate):
            found.append(Gate(mirrored_name(item.name), MIRROR.get(item.net, item.net), item.flavour, item.w, item.l))
        else:
            found.append(Terminal(MIRROR.get(item.net, item.net), item.length, item.contacted))
    return found


def length(items):
    return sum(item.l if isinstance(item, Gate) else item.length for item in items)


@dataclass
class Plan:
    design: dict
    width: int = WIDTH
    height: int = 0
    strips: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)


def place(design):
    """Every strip and level of the amplifier, in nm"""
    if "amplifier" not in design:
        raise AmplifierError("the sizes file has no [amplifier] section")
    devices = design["amplifier"]["device"]

    # refuse a second finger of a latch, reset or NAND device, which neither these rows nor the netlist have
    for role, size in devices.items():
        if role not in ("tail", "input") and size["fingers"] != 1:
            raise AmplifierError(f"{role} has {size['fingers']} fingers, but the latch, reset and NAND rows "
                                 f"draw one finger of each device")

    def gate(name, net, role):
        size = devices[role]
        return Gate(name, net, size["flavour"], dev.nanometres(size["w"]), dev.nanometres(size["l"]))

    def gap(first, second):
        return dev.gate_gap(first, second, True)

    plan = Plan(design)
    centre = WIDTH // 2

    # tail fingers between VSS and TAIL
    tail = [gate(f"T{finger}", "SE", "tail") for finger in range(devices["tail"]["fingers"])]
    tail_items = [Terminal("VSS", dev.END_LENGTH)]
    for index, one in enumerate(tail):
        last = index == len(tail) - 1
        tail_items += [one, Terminal("TAIL" if index % 2 == 0 else "VSS", dev.END_LENGTH if last else gap(one, one))]

    # input pair as two mirror-image halves sharing TAIL in the middle, so that DR and DF see the same
    # diffusion and wiring; the kit's mismatch model has no gradient for a common centroid to cancel
    def pair_row(first, count):
        terminal = "TAIL" if count % 2 == 0 else "DR"
        half = [Terminal(terminal, dev.END_LENGTH)]
        for finger in range(first, first + count):
            one = gate(f"IR{finger}", "RBL", "input")
            terminal = "DR" if terminal == "TAIL" else "TAIL"
            half += [one, Terminal(terminal, gap(one, one) // 2 if finger == first + count - 1 else gap(one, one))]
        return half[:-1] + [Terminal("TAIL", 2 * half[-1].length)] + mirrored(half)[1:]

    # fold the pair into a second row above the bars when one row would reach the bar contacts
    count = devices["input"]["fingers"]
    most = max((side for side in range(1, count + 1) if pair_clears_bars(pair_row(0, side), centre)), default=0)
    if count > 2 * most:
        raise AmplifierError(f"the input pair of {count} fingers does not fit in two rows, because a row clears "
                             f"the RBL and REF bar contacts with at most {most} fingers a side")
    pair_items = pair_row(0, count) if count <= most else pair_row(0, count - count // 2)
    upper_items = pair_row(count - count // 2, count // 2) if count > most else None

    # latch pfets and resets, RBL side ending 135 nm left of the centre
    sdr, sor, pr = gate("SDR", "SE", "reset"), gate("SOR", "SE", "reset"), gate("PR", "OF", "latch_p")
    p1_items = [Terminal("DR", dev.END_LENGTH), sdr, Terminal("VDD", gap(sdr, sor)), sor, Terminal("OR", gap(sor, pr)),
                pr, Terminal("VDD", dev.END_LENGTH)]
    p1_left = centre - dev.DIFF_SPACE // 2 - length(p1_items)
    pr_centre = p1_left + length(p1_items[:5]) + pr.l // 2

    # latch nfets under their pfets, so that NR and PR share one gate column
    nr = gate("NR", "OF", "latch_n")
    n1_items = [Terminal("OR", dev.END_LENGTH), nr, Terminal("DR", dev.END_LENGTH)]
    n1_left = snap(pr_centre - nr.l // 2) - dev.END_LENGTH
    if n1_left + length(n1_items) > centre - dev.DIFF_SPACE // 2:
        raise AmplifierError("the latch nfets do not fit under their pfets")

    # NAND pfets with wide terminals, and their nfets in the same gate columns, each input device next to VSS
    grp1, grp2 = gate("GRP1", "OR", "output_p"), gate("GRP2", "DOUTB", "output_p")
    p3_left_items = [Terminal("VDD", dev.END_LENGTH), grp2, Terminal("DOUT", NAND_TERMINAL), grp1,
                     Terminal("VDD", NAND_TERMINAL // 2)]
    p3_items = p3_left_items[:-1] + [Terminal("VDD", NAND_TERMINAL)] + mirrored(p3_left_items)[1:]
    p3_left = centre - length(p3_items) // 2
    outer_centre = p3_left + dev.END_LENGTH + grp2.l // 2
    inner_centre = outer_centre + grp2.l // 2 + NAND_TERMINAL + grp1.l // 2
    grn1, grn2 = gate("GRN1", "OR", "output_n"), gate("GRN2", "DOUTB", "output_n")
    outer_x1, inner_x1 = snap(outer_centre - grn2.l // 2), snap(inner_centre - grn1.l // 2)
    n3_left_items = [Terminal("DOUT", DOUT_END), grn2, Terminal("GR", inner_x1 - outer_x1 - grn2.l, False), grn1,
                     Terminal("VSS", centre - inner_x1 - grn1.l)]
    n3_items = n3_left_items[:-1] + [Terminal("VSS", 2 * n3_left_items[-1].length)] + mirrored(n3_left_items)[1:]
    n3_left = outer_x1 - DOUT_END

    # rows from the bottom VSS rail up
    levels = {}
    heights = {key: max(item.w for item in items if isinstance(item, Gate))
               for key, items in (("tail", tail_items), ("pair", pair_items), ("p1", p1_items), ("n1", n1_items),
                                  ("p3", p3_items), ("n3", n3_items))}
    # the bottom substrate tap's psdm ends below the NAND nfets' nsdm
    levels["n3"] = max(RAIL + 340, TAP_INSET + TAP_HALF + max(2 * dev.IMPLANT_ENCLOSURE, dev.DIFF_SPACE))
    top = levels["n3"] + heights["n3"]
    levels["c6_contact"] = top + dev.PC_TO_DIFF + dev.LICON // 2
    levels["dout"] = levels["c6_contact"] + 300
    levels["doutb"] = levels["dout"] + LEVEL
    levels["or_pad"] = levels["doutb"] + LEVEL
    levels["p3"] = levels["or_pad"] + 250
    top = levels["p3"] + heights["p3"]
    levels["se_bus"] = top + 250
    levels["vdd"] = levels["se_bus"] + LEVEL
    levels["c5_contact"] = levels["vdd"] + 400
    levels["p1"] = levels["c5_contact"] + dev.LICON // 2 + dev.PC_TO_PDIFF
    top = levels["p1"] + heights["p1"]
    levels["c3_contact"] = top + dev.POLY_ENDCAP + dev.POLY_SPACE + HALF_LANDING + 15
    levels["or_link"] = levels["c3_contact"] + 200
    levels["of_link"] = levels["c3_contact"] - 200
    levels["n1"] = levels["c3_contact"] + dev.LICON // 2 + dev.PC_TO_DIFF + 55

    # raise narrower latch nfets, whose centred DR and DF contacts sit lower, until their li clears the OR link
    lowest = Strip(0, 0, n1_items).contact_column(len(n1_items) // 2, narrow=True)[0].bottom - dev.LI_ENCLOSES_LICON_END
    levels["n1"] = max(levels["n1"], levels["or_link"] + dev.MCON // 2 + dev.LI_SPACE - lowest)
    top = levels["n1"] + heights["n1"]
    levels["drain_bus"] = top + 300
    levels["pair"] = levels["drain_bus"] + 350
    top = levels["pair"] + heights["pair"]
    levels["bars"] = top + dev.PC_TO_DIFF + dev.LICON // 2 + 25
    levels["tail_bus"] = levels["bars"] + LEVEL
    if upper_items:
        levels["upper_pair"] = 2 * levels["bars"] - top
        levels["tail_bus"] = levels["upper_pair"] + heights["pair"] + 300
    levels["tail"] = levels["tail_bus"] + 300
    top = levels["tail"] + heights["tail"]
    levels["se_top"] = top + dev.PC_TO_DIFF + dev.LICON // 2 + 80  # clears the li of the TAIL contacts below
    plan.height = levels["se_top"] + 350 + RAIL

    # strips
    plan.strips = {
        "tail": Strip(centre - length(tail_items) // 2, levels["tail"], tail_items),
        "pair": Strip(centre - length(pair_items) // 2, levels["pair"], pair_items),
    }
    if upper_items:
        plan.strips["upper_pair"] = Strip(centre - length(upper_items) // 2, levels["upper_pair"], upper_items)
    plan.strips |= {
        "n1_left": Strip(n1_left, levels["n1"], n1_items),
        "n1_right": Strip(2 * centre - n1_left - length(n1_items), levels["n1"], mirrored(n1_items)),
        "p1_left": Strip(p1_left, levels["p1"], p1_items),
        "p1_right": Strip(2 * centre - p1_left - length(p1_items), levels["p1"], mirrored(p1_items)),
        "p3": Strip(p3_left, levels["p3"], p3_items),
        "n3": Strip(n3_left, levels["n3"], n3_items),
    }
    plan.levels = levels
    plan.centre = centre

    for key, strip in plan.strips.items():
        if strip.x1 < dev.NWELL_ENCLOSES_PDIFF or strip.x2 > WIDTH - dev.NWELL_ENCLOSES_PDIFF:
            raise AmplifierError(f"the {key} strip ({strip.x1} to {strip.x2} nm) does not fit in {WIDTH} nm")
    return plan


def pair_clears_bars(items, centre):
    """Whether the outer contact columns of a pair row keep their li clear of the li of the bar contacts"""
    strip = Strip(centre - length(items) // 2, 0, items)
    left = strip.contact_column(0, narrow=True)[0].left
    right = strip.contact_column(len(strip.terminals) - 1, narrow=True)[0].right
    reach = BAR_CONTACT - dev.LICON // 2 - dev.LI_SPACE
    return left >= centre - reach and right <= centre + reach


def junctions(design):
    """Drain and source areas (um2) and perimeters (um) of each device, as drawn"""
    return dev.drawn_junctions(place(design).strips.values(), drain, names(design), AmplifierError)


# Drawing

class Drawing:
    """The canvas with the routing helpers of one amplifier"""

    def __init__(self, plan):
        self.plan = plan
        self.canvas = dev.Canvas()
        self.contacts = {}
        self.reset_contacts = []
        self.mcons = []
        self.latch_x = {}

    def add(self, layer, shape):
        self.canvas.add(layer, shape)

    def contacts_of(self, net, keys=None):
        return [column for (strip, _, name), column in self.contacts.items()
                if name == net and (keys is None or strip in keys)]

    def li_to(self, column, y):
        """li from a contact column or a poly contact to level y, with an mcon and its met1 pad there"""
        x = column.center().x
        self.add("li", box(x - LI_HALF, min(column.bottom, y - dev.MCON // 2), x + LI_HALF, max(column.top, y + dev.MCON // 2)))
        self.mcon(x, y)
        return x

    def mcon(self, x, y):
        """An mcon and its met1 pad, unless one of the same bus is already within reach, whose li then joins it"""
        near = [(other_x, other_y) for other_x, other_y in self.mcons if other_y == y and abs(other_x - x) < dev.MCON + 190]
        if near:
            other_x = near[0][0]
            self.add("li", box(min(x, other_x) - LI_HALF, y - dev.MCON // 2, max(x, other_x) + LI_HALF, y + dev.MCON // 2))
            return
        self.mcons.append((x, y))
        dev.mcon_pad(self.canvas, x, y)

    def poly_contact(self, x, y):
        """A poly landing and contact at (x, y), with its li"""
        self.add("poly", dev.poly_landing(x, y))
        return dev.poly_contact(self.canvas, x, y)

    def bus(self, xs, y):
        """A met1 line at y through every x of xs, long enough for met1's least area"""
        left, right = min(xs) - MCON_HALF, max(xs) + MCON_HALF
        grow = -(-max(0, 2 * BUS_HALF - (right - left)) // (2 * dev.GRID)) * dev.GRID
        self.add("met1", box(left - grow, y - dev.MCON // 2 - dev.MET1_ENCLOSES_MCON,
                             right + grow, y + dev.MCON // 2 + dev.MET1_ENCLOSES_MCON))

    def via(self, x, y):
        cut, pad = dev.via_pads(x, y)
        self.add("via", cut)
        self.add("met1", pad)
        self.add("met2", pad)

    def riser(self, x, bottom, top):
        """A met2 line at x from via at bottom to via at top"""
        self.add("met2", box(x - dev.VIA // 2 - dev.VIA_ENCLOSURE, bottom, x + dev.VIA // 2 + dev.VIA_ENCLOSURE, top))


def draw(plan):
    drawing = Drawing(plan)
    canvas, levels, strips, centre = drawing.canvas, plan.levels, plan.strips, plan.centre
    width, height = plan.width, plan.height

    # diffusion and contacts
    for key, strip in strips.items():
        dev.draw_strip(canvas, strip)
        for index, placed in enumerate(strip.terminals):
            if not placed.item.contacted:
                continue
            x = None
            if key == "n3" and index in (0, len(strip.terminals) - 1):
                outer = placed.x1 if index == 0 else placed.x2
                x = outer + (1 if index == 0 else -1) * (dev.DIFF_ENCLOSES_LICON + dev.LICON // 2)
            # terminals 430 nm apart leave no room for li that reaches past the licons sideways
            licons = strip.contact_column(index, x, narrow=True)
            drawing.contacts[(key, index, placed.item.net)] = dev.draw_contact(canvas, licons, li_at_ends=True)

    draw_gates(drawing)

    # rails and the VSS straps that join them
    bottom, top = box(0, 0, width, RAIL), box(0, height - RAIL, width, height)
    for metal in (bottom, top, box(0, 0, STRAP, height), box(width - STRAP, 0, width, height)):
        canvas.add("met1", metal)
    canvas.label("met1", "VSS", width // 2, height - RAIL // 2, top)

    # VSS: tail and NAND sources to their rails, and substrate taps
    for column in drawing.contacts_of("VSS", ["tail"]):
        drawing.li_to(column, height - RAIL // 2)
    for column in drawing.contacts_of("VSS", ["n3"]):
        drawing.li_to(column, RAIL // 2)
    taps = []
    tap_x = snap(width // 4)
    for tap_y, rail_y in ((TAP_INSET, RAIL // 2), (height - TAP_INSET, height - RAIL // 2)):
        taps.append(dev.tap(canvas, "p", tap_x, tap_y, mcon=False))
        canvas.add("li", box(tap_x - LI_REACH, rail_y, tap_x + LI_REACH, tap_y).enlarged(0, dev.LICON // 2))
        canvas.add("mcon", dev.square(tap_x, rail_y, dev.MCON // 2))

    # TAIL bus between the tail and the pair
    xs = [drawing.li_to(column, levels["tail_bus"]) for column in drawing.contacts_of("TAIL")]
    drawing.bus(xs, levels["tail_bus"])

    # DR and DF buses between the pair and the latch
    for net in ("DR", "DF"):
        keys = ["pair", "upper_pair", "n1_left", "n1_right", "p1_left", "p1_right"]
        xs = [drawing.li_to(column, levels["drain_bus"]) for column in drawing.contacts_of(net, keys)]
        drawing.bus(xs, levels["drain_bus"])

    # OR and OF between the latch rows, crossing to the other side's gate column
    for net, own in (("OR", "or_link"), ("OF", "of_link")):
        side = "left" if net == "OR" else "right"
        columns = drawing.contacts_of(net, [f"n1_{side}", f"p1_{side}"])
        x = snap(sum(column.center().x for column in columns) // len(columns))
        drawing.add("li", box(min(column.left for column in columns), min(column.bottom for column in columns),
                              max(column.right for column in columns), max(column.top for column in columns)))
        for column in columns:
            drawing.add("li", box(column.left, min(column.bottom, levels[own]), column.right, max(column.top, levels[own])))
        dev.mcon_pad(canvas, x, levels[own])
        drawing.bus([x, drawing.column_contact[net]], levels[own])
        drawing.via(x, levels[own])
        drawing.latch_x[net] = x

    # VDD line between the pfet rows, with the n-well tap
    vdd = levels["vdd"]
    for column in drawing.contacts_of("VDD", ["p3"]):
        drawing.li_to(column, vdd)
    for column in drawing.contacts_of("VDD", ["p1_left", "p1_right"]):
        x = column.center().x
        cut = dev.square(x, column.bottom + dev.LICON // 2, dev.MCON // 2)
        canvas.add("mcon", cut)
        canvas.add("met1", box(x - MCON_HALF, vdd - dev.MCON // 2 - dev.MET1_ENCLOSES_MCON,
                               x + MCON_HALF, cut.top + dev.MET1_ENCLOSES_MCON))
    ntap = dev.tap(canvas, "n", STRAP + dev.MET_SPACE + 190, vdd)
    vdd_line = box(STRAP + dev.MET_SPACE + 30, vdd - dev.MCON // 2 - dev.MET1_ENCLOSES_MCON,
                   width - STRAP - dev.MET_SPACE - 30, vdd + dev.MCON // 2 + dev.MET1_ENCLOSES_MCON)
    canvas.add("met1", vdd_line)
    canvas.label("met1", "VDD", width // 2, vdd, vdd_line)

    # SE: the tail's contact, the riser, the reset bus and the met3 track
    se_x = centre
    drawing.via(se_x, levels["se_top"])
    drawing.via(se_x, levels["se_bus"])
    drawing.riser(se_x, levels["se_bus"], levels["se_top"])
    drawing.bus(drawing.reset_contacts + [se_x], levels["se_bus"])
    track_y = levels["c3_contact"]
    cut, pad2, _ = dev.via2_pads(se_x, track_y)
    canvas.add("via2", cut)
    canvas.add("met2", pad2)
    track = box(0, track_y - dev.MET3_WIDTH // 2, width, track_y + dev.MET3_WIDTH // 2)
    canvas.add("met3", track)
    canvas.label("met3", "SE", width // 4, track_y, track)

    # RBL and REF from the top edge down to their bars
    for net in ("RBL", "REF"):
        x, y = drawing.bar_contact[net], levels["bars"]
        dev.mcon_pad(canvas, x, y)
        drawing.via(x, y)
        line = box(x - VIA_HALF, y, x + VIA_HALF, height)
        canvas.add("met2", line)
        canvas.label("met2", net, x, height - PIN_REACH // 2, line)

    # NAND outputs between the NAND rows, and the DOUT pin
    for net, level in (("DOUT", "dout"), ("DOUTB", "doutb")):
        xs = [drawing.li_to(column, levels[level]) for column in drawing.contacts_of(net, ["n3", "p3"])]
        xs.append(drawing.nand_column[net])
        drawing.bus(xs, levels[level])
    dout_x = drawing.contacts_of("DOUT", ["n3"])[0].center().x
    drawing.via(dout_x, levels["dout"])
    stub = box(dout_x - VIA_HALF, levels["dout"] - PIN_REACH, dout_x + VIA_HALF, levels["dout"] + VIA_HALF)
    canvas.add("met2", stub)
    canvas.label("met2", "DOUT", dout_x, levels["dout"] - PIN_REACH // 2, stub)

    # OR and OF down to the NAND columns
    for net in ("OR", "OF"):
        x = drawing.latch_x[net]
        link = "or_link" if net == "OR" else "of_link"
        drawing.via(x, levels["or_pad"])
        drawing.bus([x, drawing.nand_column[net]], levels["or_pad"])
        drawing.riser(x, levels["or_pad"], levels[link])

    draw_layers(drawing, taps, ntap)
    return canvas


def draw_gates(drawing):
    """Gate poly, bars, columns and contacts of every strip"""
    plan, canvas, levels, strips = drawing.plan, drawing.canvas, drawing.plan.levels, drawing.plan.strips
    drawing.column_contact, drawing.nand_column, drawing.bar_contact = {}, {}, {}

    def gate_box(strip, placed, below=dev.POLY_ENDCAP, above=dev.POLY_ENDCAP):
        canvas.add("poly", box(placed.x1, strip.y - below, placed.x2, strip.y + placed.item.w + above))

    # tail: gates up to the SE bar and its contact
    tail = strips["tail"]
    y = levels["se_top"]
    for placed in tail.gates:
        gate_box(tail, placed, above=y - tail.y - placed.item.w)
    # the contact sits over the TAIL terminal nearest the centre, whose li runs down, clear of the VSS li
    tails = [placed for placed in tail.terminals if placed.item.net == "TAIL"]
    x = min((snap((placed.x1 + placed.x2) // 2) for placed in tails), key=lambda x: abs(x - plan.centre))
    canvas.add("poly", box(min(tail.gates[0].x1, x - HALF_LANDING), y - HALF_LANDING,
                           max(tail.gates[-1].x2, x + HALF_LANDING), y + HALF_LANDING))
    drawing.poly_contact(x, y)
    drawing.bus([x, plan.centre], y)
    canvas.add("mcon", dev.square(x, y, dev.MCON // 2))

    # input pair: each half's gates up to its own bar, and those of an upper row down to it
    rows = [strips[key] for key in ("pair", "upper_pair") if key in strips]
    y = levels["bars"]
    for net, side in (("RBL", -1), ("REF", 1)):
        gates = []
        for row in rows:
            for placed in row.gates:
                if placed.item.net != net:
                    continue
                if row.y < y:
                    gate_box(row, placed, above=y - row.y - placed.item.w)
                else:
                    gate_box(row, placed, below=row.y - y)
                gates.append(placed)
        x = plan.centre + side * BAR_CONTACT
        canvas.add("poly", box(min(x - HALF_LANDING, min(placed.x1 for placed in gates)), y - HALF_LANDING,
                               max(x + HALF_LANDING, max(placed.x2 for placed in gates)), y + HALF_LANDING))
        drawing.poly_contact(x, y)
        drawing.bar_contact[net] = x

    # latch: NR over PR and NF over PF as gate columns, with contacts between the rows
    y = levels["c3_contact"]
    for side, n_key, p_key in (("left", "n1_left", "p1_left"), ("right", "n1_right", "p1_right")):
        n_strip, p_strip = strips[n_key], strips[p_key]
        n_gate = n_strip.gates[0]
        p_gate = next(placed for placed in p_strip.gates if placed.item.name in ("PR", "PF"))
        gate_box(n_strip, n_gate, below=n_strip.y - p_strip.y - p_gate.item.w)
        gate_box(p_strip, p_gate)
        # the landing overlaps the column by 30 nm, which keeps its li clear of the OR and OF li
        reach = dev.LICON // 2 + dev.POLY_ENCLOSES_LICON - 30
        x = n_gate.x2 + reach if side == "left" else n_gate.x1 - reach
        drawing.poly_contact(x, y)
        net = n_gate.item.net
        level = levels["or_link" if net == "OR" else "of_link"]
        drawing.li_to(dev.square(x, y, dev.LICON // 2), level)
        drawing.column_contact[net] = x

        # resets: gates down to a bar with one contact under SOR or SOF
        resets = [placed for placed in p_strip.gates if placed.item.net == "SE"]
        bar_y = levels["c5_contact"]
        for placed in resets:
            gate_box(p_strip, placed, below=p_strip.y - bar_y)
        canvas.add("poly", box(min(placed.x1 for placed in resets), bar_y - HALF_LANDING,
                               max(placed.x2 for placed in resets), bar_y + HALF_LANDING))
        reset = next(placed for placed in resets if placed.item.name in ("SOR", "SOF"))
        x = snap((reset.x1 + reset.x2) // 2)

        # move the contact toward the latch until its li clears the li of the NAND's nearest VDD contact
        clear = LI_HALF + dev.LI_SPACE + LI_HALF
        vdd_xs = [column.center().x for column in drawing.contacts_of("VDD", ["p3"])]
        if side == "left":
            x = max([x] + [vdd_x + clear for vdd_x in vdd_xs if vdd_x < x + clear])
        else:
            x = min([x] + [vdd_x - clear for vdd_x in vdd_xs if vdd_x > x - clear])
        reach = dev.LICON // 2 + dev.POLY_ENCLOSES_LICON
        if x - reach < min(placed.x1 for placed in resets) or x + reach > max(placed.x2 for placed in resets):
            raise AmplifierError(f"the SE contact of the {side} resets at {x} nm leaves their poly bar")
        drawing.poly_contact(x, bar_y)
        drawing.li_to(dev.square(x, bar_y, dev.LICON // 2), levels["se_bus"])
        drawing.reset_contacts.append(x)

    # NAND: four gate columns from the pfet row down to the nfet row, each with a contact between
    n3, p3 = strips["n3"], strips["p3"]
    y = levels["c6_contact"]
    for n_gate, p_gate in zip(n3.gates, p3.gates):
        gate_box(n3, n_gate, above=p3.y - n3.y - n_gate.item.w)
        gate_box(p3, p_gate)
        x = snap((n_gate.x1 + n_gate.x2) // 2)
        if n_gate.item.net != p_gate.item.net:
            raise AmplifierError(f"the NAND column at {x} joins {n_gate.item.net} and {p_gate.item.net}")
        drawing.poly_contact(x, y)
        net = n_gate.item.net
        level = {"OR": "or_pad", "DOUTB": "doutb", "DOUT": "dout", "OF": "or_pad"}[net]
        drawing.li_to(dev.square(x, y, dev.LICON // 2), levels[level])
        drawing.nand_column[net] = x


def draw_layers(drawing, taps, ntap):
    """Implants, n-well, threshold layer and npc"""
    canvas, plan, strips = drawing.canvas, drawing.plan, drawing.plan.strips
    width, height = plan.width, plan.height
    cell_box = box(0, 0, width, height)
    p_keys = ("p1_left", "p1_right", "p3")
    nsdm, psdm = db.Region(), db.Region()
    for key, strip in strips.items():
        region = db.Region(strip.diffusion().bbox().enlarged(dev.IMPLANT_ENCLOSURE, dev.IMPLANT_ENCLOSURE))
        if key in p_keys:
            psdm += region
        else:
            nsdm += region
    psdm += db.Region(taps[0].enlarged(dev.IMPLANT_ENCLOSURE, dev.IMPLANT_ENCLOSURE))
    psdm += db.Region(taps[1].enlarged(dev.IMPLANT_ENCLOSURE, dev.IMPLANT_ENCLOSURE))
    nsdm += db.Region(ntap.enlarged(dev.IMPLANT_ENCLOSURE, dev.IMPLANT_ENCLOSURE))
    closing = dev.VT_MIN // 2
    for layer, region in (("nsdm", nsdm), ("psdm", psdm)):
        canvas.put(layer, region.merged().sized(closing).sized(-closing).merged() & db.Region(cell_box))
    del canvas.regions["nsdm_wanted"], canvas.regions["psdm_wanted"]
    if not (canvas.region("nsdm") & canvas.region("psdm")).is_empty():
        raise AmplifierError("nsdm and psdm overlap")

    # n-well over the pfet rows
    p1_top = max(strips[key].top() for key in ("p1_left", "p1_right"))
    canvas.add("nwell", box(0, strips["p3"].y - dev.NWELL_ENCLOSES_PDIFF, width, p1_top + dev.NWELL_ENCLOSES_PDIFF))

    # threshold layer over the low-threshold gates
    dev.draw_threshold_layers(canvas, strips.values(), cell_box, AmplifierError)
    dev.close_npc(canvas)


def build(design, limit=None):
    """The amplifier's canvas and plan, refused when it is wider than limit (nm).

    The tile needs the amplifier no wider than the storage cell. The limit is checked by the tests against the
    committed cell, and not on every build, because a planted fault that narrows the cell must still draw.
    """
    if limit is not None and WIDTH > limit:
        raise AmplifierError(f"the amplifier is {WIDTH} nm wide, wider than the {limit} nm allowed")
    plan = place(design)
    return draw(plan), plan


def write(folder, design):
    canvas, plan = build(design)
    name = design["amplifier"]["name"]
    layout, _ = canvas.write(name)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path, plan
