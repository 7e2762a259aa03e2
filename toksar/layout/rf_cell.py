"""Layout of the 2W4R storage cell"""

import itertools
from dataclasses import dataclass, field

import klayout.db as db

from toksar.layout import devices as dev
from toksar.layout.devices import Gate, Strip, Terminal, box, snap

WORDLINES = ["RWL0", "RWL1", "RWL2", "RWL3", "WWL0", "WWL1", "WWLB0", "WWLB1"]
BITLINES = ["WBL0", "WBL1", "RBL0", "RBL1", "RBL2", "RBL3"]
ROLES = {"FN": "forward_n", "FP": "forward_p", "BN": "feedback_n", "BP": "feedback_p",
         "W0N": "write_n", "W0P": "write_p", "W1N": "write_n", "W1P": "write_p"}
ROLES |= {f"R{port}S": "read_select" for port in range(4)} | {f"R{port}D": "read_data" for port in range(4)}
DRAINS = {"FN": "Q", "FP": "Q", "BN": "S", "BP": "S"} | {f"W{port}{kind}": f"WBL{port}" for port in range(2) for kind in "NP"}
DRAINS |= {f"R{port}S": f"RBL{port}" for port in range(4)} | {f"R{port}D": f"R{port}" for port in range(4)}

MARGIN = 135
RAIL = 320
RAIL_CONTACT = 180  # nm from the cell edge to the mcons on a rail, so that a mirrored neighbour's keep their spacing
PTAP_Y = 270  # nm from the cell edge, so that a mirrored neighbour's tap keeps the tap spacing
BITLINE_PITCH = 400
RISER_TO_BITLINE = 410
RISER_EDGE = 230  # keeps the riser pads of neighbouring cells one met1 space apart
RISER_PITCH = 420
TRACK_PITCH = dev.MET3_WIDTH + dev.MET3_SPACE
TRACK_EDGE = dev.MET3_WIDTH // 2 + dev.MET3_SPACE // 2
BAND = 130
MCON_END = dev.MCON // 2 + dev.MET1_ENCLOSES_MCON_END
VIA_END = dev.VIA // 2 + dev.VIA_ENCLOSURE_END
RISER_VIA2_END = dev.VIA2 // 2 + dev.MET2_ENCLOSES_VIA2_END
RISER_HALF = dev.VIA2 // 2 + dev.MET2_ENCLOSES_VIA2
Q_PAD_RISE = 40  # nm from the foot of row N's Q contact column to the mcon of Q's met1 pad
Q_OFFSET = dev.LI_WIDTH // 2 + dev.LI_SPACE + dev.LICON // 2
PAD_REACH_N = dev.PC_TO_DIFF + dev.LICON + dev.POLY_ENCLOSES_LICON
PAD_REACH_P = dev.PC_TO_PDIFF + dev.LICON + dev.POLY_ENCLOSES_LICON
TRACK_STEP = 10
TRACK_STEPS = 1000  # the bounded track search takes one step per track and one more when the tracks fit
EXTRA_HEIGHTS = range(0, 2000, 50)
EXTRA_WIDTHS = range(0, 3000, 50)
LINE_HALF = 70
VIA_PAD_HALF = dev.VIA // 2 + dev.VIA_ENCLOSURE
SHIELD_PITCH = LINE_HALF + dev.MET_SPACE + VIA_PAD_HALF

# The precharge cell and the tile's channels expect the read bitlines at the columns that a 0.7 um feedback inverter
# gives, so the middle shield starts at SHIELD_LEFT (nm) at every feedback length.
SHIELD_LEFT = 1905

# Least gap between row B and row N of a mirrored latch, whose VSS jog passes over row B's Q contact
CROSSING_GAP = 2 * (dev.PC_TO_DIFF + dev.LICON + dev.LI_ENCLOSES_LICON_END + dev.LI_SPACE + dev.LI_WIDTH // 2 + dev.GRID)


class LayoutError(ValueError):
    pass


class BitlineError(LayoutError):
    """The bitline columns do not fit: the cell must be wider"""


class WordlineError(LayoutError):
    """The wordline tracks do not fit: the cell must be taller"""


def gate(design, name, net):
    size = design["device"][ROLES[name]]
    return Gate(name, net, size["flavour"], dev.nanometres(size["w"]), dev.nanometres(size["l"]))


def read_port(design, port):
    """Items of one read port, from its bitline to the middle of its row"""
    select, data = gate(design, f"R{port}S", f"RWL{port}"), gate(design, f"R{port}D", "Q")
    return [Terminal(f"RBL{port}", dev.END_LENGTH), select, Terminal(f"R{port}", dev.gate_gap(select, data, False), False),
            data, Terminal("VSS", dev.gate_gap(data, data, True) // 2)]


def read_row(design, ports, middle, y):
    """Two read ports mirrored about x = middle, sharing their last terminal"""
    left, right = read_port(design, ports[0]), read_port(design, ports[1])
    shared = Terminal(left[-1].net, left[-1].length + right[-1].length, left[-1].contacted)
    items = left[:-1] + [shared] + right[-2::-1]
    start = middle - sum(item.l if isinstance(item, Gate) else item.length for item in left[:-1]) - left[-1].length
    return Strip(start, y, items)


@dataclass
class Route:
    """A wordline from its poly contact to its riser and track"""
    net: str
    pad: tuple
    band: int
    riser: int = 0
    track: int = 0


@dataclass
class Plan:
    design: dict
    strips: dict = field(default_factory=dict)
    width: int = 0
    height: int = 0
    mirrored: bool = False


def zone_gap(lower, upper, least):
    """Least gap between two rows so that poly of different nets keeps POLY_SPACE.

    lower and upper hold (x1, x2, net, reach): poly reaching into the gap from the row below or above.
    """
    gap = least
    while True:
        clear = True
        for (ax1, ax2, anet, areach), (bx1, bx2, bnet, breach) in itertools.product(lower, upper):
            if anet == bnet:
                continue
            dx = max(0, bx1 - ax2, ax1 - bx2)
            dy = gap - areach - breach
            if (dy < 0 and dx < dev.POLY_SPACE) or (dy >= 0 and dx * dx + dy * dy < dev.POLY_SPACE ** 2):
                clear = False
                break
        if clear:
            return gap
        gap += dev.GRID


def fet_gap(lower_strips, upper_strips, least):
    """Least gap between two rows so that gates of unlike thresholds keep Magic's distances"""
    gap = least
    pairs = [(a, pa, b, pb) for a in lower_strips for pa in a.gates for b in upper_strips for pb in b.gates
             if dev.fet_distance(pa.item.flavour, pb.item.flavour)]
    while True:
        clear = True
        for a, pa, b, pb in pairs:
            needed = dev.fet_distance(pa.item.flavour, pb.item.flavour)
            dx = max(0, pb.x1 - pa.x2, pa.x1 - pb.x2)
            dy = gap + (max(s.top() for s in lower_strips) - a.y - pa.item.w)
            if dx * dx + dy * dy < needed * needed:
                clear = False
                break
        if clear:
            return gap
        gap += dev.GRID


def place(design, extra_width=0, extra_height=0):
    """All strips and the cell outline, in nm; extra_height is added between the read rows and the latch"""
    plan = Plan(design)
    g = lambda name, net: gate(design, name, net)
    bn, fn, bp, fp = g("BN", "Q"), g("FN", "S"), g("BP", "Q"), g("FP", "S")
    w0n, w1n, w0p, w1p = g("W0N", "WWL0"), g("W1N", "WWL1"), g("W0P", "WWLB0"), g("W1P", "WWLB1")

    # x of the latch, the write gates and the read rows; the latch's p strip keeps the n-well's enclosure from the cell
    # edge, and the latch is mirrored where a long feedback inverter would push the forward gates past SHIELD_LEFT
    left = max(MARGIN, dev.NWELL_ENCLOSES_PDIFF)
    forward_x = left + dev.END_LENGTH + max(bn.l + dev.gate_gap(bn, fn, True), bp.l + dev.gate_gap(bp, fp, True))
    plan.mirrored = forward_x > SHIELD_LEFT
    for _ in range(3):
        latch_n, latch_p, xf, latch_right = latch_items(bn, fn, bp, fp, left, plan.mirrored)
        write_n = [Terminal("WBL0", dev.END_LENGTH), w0n, Terminal("S", dev.gate_gap(w0n, w1n, True)), w1n, Terminal("WBL1", dev.END_LENGTH)]
        write_p = [Terminal("WBL0", dev.END_LENGTH), w0p, Terminal("S", dev.gate_gap(w0p, w1p, True)), w1p, Terminal("WBL1", dev.END_LENGTH)]
        middle_n = dev.END_LENGTH + w0n.l + write_n[2].length // 2
        middle_p = dev.END_LENGTH + w0p.l + write_p[2].length // 2
        write_middle = latch_right + dev.DIFF_SPACE + max(middle_n, middle_p)
        q_end = xf + fn.l + dev.LICON_TO_GATE + dev.LICON // 2
        middle = q_end - Q_OFFSET
        shield = middle_shield(Strip(left, 0, latch_n), Strip(left, 0, latch_p))
        tracks = read_tracks(shield)
        if plan.mirrored:
            # keep the read rows where an unmirrored latch puts them under the tracks
            middle += shield[0] - xf
        row = read_row(design, (0, 1), middle, 0)
        short = max(MARGIN - row.x1, RISER_EDGE + RISER_HALF + dev.MET_SPACE - tracks[0][1], SHIELD_LEFT - shield[0])
        if short <= 0:
            break
        left += short + (-short) % dev.GRID

    # move the write gates right until the middle riser clears the read bitlines and their shields, and
    # WBL0's jog from its contact passes under no read bitline
    probe_n = Strip(write_middle - middle_n, 0, write_n)
    riser = middle_riser(probe_n, Strip(write_middle - middle_p, 0, write_p))
    contact = snap((probe_n.terminals[0].x1 + probe_n.terminals[0].x2) // 2)
    last_bitline = max(x2 for net, x1, x2 in tracks if net.startswith("RBL"))
    shortfall = max(tracks[-1][2] + dev.MET_SPACE + RISER_HALF - riser, last_bitline + dev.MET_SPACE + MCON_END - contact)
    if shortfall > 0:
        write_middle += shortfall + (-shortfall) % dev.GRID

    # y of the rows and the gaps between them
    bottom_a = RAIL + dev.MET_SPACE + BAND + dev.LICON // 2 + dev.PC_TO_DIFF
    row_a = read_row(design, (0, 1), middle, bottom_a)
    top_a = row_a.top()
    cols_a = row_a.gates
    lower = [(cols_a[0].x1, cols_a[0].x2, "RWL0", dev.POLY_ENDCAP), (cols_a[3].x1, cols_a[3].x2, "RWL1", dev.POLY_ENDCAP),
             (cols_a[1].x1, cols_a[1].x2, "Q", 10 ** 6), (cols_a[2].x1, cols_a[2].x2, "Q", 10 ** 6)]
    upper = [(cols_a[0].x1, cols_a[0].x2, "RWL2", PAD_REACH_N), (cols_a[3].x1, cols_a[3].x2, "RWL3", PAD_REACH_N)]
    gap_ab = zone_gap(lower, upper, 2 * dev.PC_TO_DIFF + dev.LICON)
    row_b = read_row(design, (2, 3), middle, top_a + gap_ab)
    top_b = row_b.top()

    plan.strips = {"A": row_a, "B": row_b}
    latch_probe_n = Strip(left, 0, latch_n)
    write_probe_n = Strip(write_middle - middle_n, 0, write_n)
    cols_b = row_b.gates
    q_pad_reach = dev.PC_TO_DIFF + dev.LICON + dev.POLY_ENCLOSES_LICON_END
    lower = [(cols_b[0].x1, cols_b[0].x2, "RWL2", dev.POLY_ENDCAP), (cols_b[3].x1, cols_b[3].x2, "RWL3", dev.POLY_ENDCAP),
             (cols_b[1].x1, cols_b[1].x2, "Q", dev.POLY_ENDCAP), (cols_b[2].x1, cols_b[2].x2, "Q", q_pad_reach)]
    upper = [(one.x1, one.x2, one.item.net, dev.POLY_ENDCAP) for one in latch_probe_n.gates]
    upper += [(one.x1, one.x2, one.item.net, PAD_REACH_N) for one in write_probe_n.gates]
    gap_bn = zone_gap(lower, upper, 2 * dev.PC_TO_DIFF + dev.LICON)
    gap_bn = fet_gap([row_b], [latch_probe_n, write_probe_n], gap_bn)
    if plan.mirrored:
        gap_bn = max(gap_bn, CROSSING_GAP)
    gap_bn += extra_height
    bottom_n = top_b + gap_bn
    latch_n_strip = Strip(left, bottom_n, latch_n)
    write_n_strip = Strip(write_middle - middle_n, bottom_n, write_n)
    top_n = max(latch_n_strip.top(), write_n_strip.top())

    latch_p_probe = Strip(left, 0, latch_p)
    write_p_probe = Strip(write_middle - middle_p, 0, write_p)
    lower = [(one.x1, one.x2, one.item.net, dev.POLY_ENDCAP) for one in write_n_strip.gates]
    upper = [(one.x1, one.x2, one.item.net, dev.POLY_ENDCAP) for one in write_p_probe.gates]
    least = max(dev.PC_TO_DIFF + dev.LICON + dev.PC_TO_PDIFF, dev.NWELL_TO_NDIFF + dev.NWELL_ENCLOSES_PDIFF)
    gap_np = zone_gap(lower, upper, least)
    gap_np = fet_gap([latch_n_strip, write_n_strip], [latch_p_probe, write_p_probe], gap_np)
    bottom_p = top_n + gap_np
    latch_p_strip = Strip(left, bottom_p, latch_p)
    write_p_strip = Strip(write_middle - middle_p, bottom_p, write_p)
    top_p = max(latch_p_strip.top(), write_p_strip.top())

    plan.strips |= {"latch_n": latch_n_strip, "write_n": write_n_strip, "latch_p": latch_p_strip, "write_p": write_p_strip}
    plan.middle = middle
    plan.rows = {"A": (bottom_a, top_a), "B": (row_b.y, top_b), "N": (bottom_n, top_n), "P": (bottom_p, top_p)}
    plan.height = top_p + dev.PC_TO_PDIFF + dev.LICON // 2 + BAND + dev.MET_SPACE + RAIL
    right = max(strip.x2 for strip in plan.strips.values())
    plan.width = right + MARGIN + extra_width
    return plan


def latch_items(bn, fn, bp, fp, left, mirrored):
    """Items of the latch's n and p strips from x = left, the x of the forward gates and the right end.

    Mirrored, the forward gates come first, so that a long feedback inverter leaves them, and with them the
    middle shield and the read bitlines, where a short one does.
    """
    if not mirrored:
        xb = left + dev.END_LENGTH
        xf = xb + max(bn.l + dev.gate_gap(bn, fn, True), bp.l + dev.gate_gap(bp, fp, True))
        latch_n = [Terminal("S", dev.END_LENGTH), bn, Terminal("VSS", xf - xb - bn.l), fn, Terminal("Q", dev.END_LENGTH)]
        latch_p = [Terminal("S", dev.END_LENGTH), bp, Terminal("VDD", xf - xb - bp.l), fp, Terminal("Q", dev.END_LENGTH)]
        return latch_n, latch_p, xf, xf + max(fn.l, fp.l) + dev.END_LENGTH
    xf = left + dev.END_LENGTH
    xb = xf + max(fn.l + dev.gate_gap(fn, bn, True), fp.l + dev.gate_gap(fp, bp, True))
    latch_n = [Terminal("Q", dev.END_LENGTH), fn, Terminal("VSS", xb - xf - fn.l), bn, Terminal("S", dev.END_LENGTH)]
    latch_p = [Terminal("Q", dev.END_LENGTH), fp, Terminal("VDD", xb - xf - fp.l), bp, Terminal("S", dev.END_LENGTH)]
    return latch_n, latch_p, xf, xb + max(bn.l, bp.l) + dev.END_LENGTH


def junctions(design):
    """Drain and source areas (um2) and perimeters (um) of each device, as drawn"""
    return dev.drawn_junctions(place(design).strips.values(), DRAINS.get, ROLES, LayoutError)


# Bitline columns

def middle_shield(latch_n, latch_p):
    """x span of the shield over the latch's S gate column, S's met1 stub and Q's li between the latch rows"""
    forward_n, forward_p = latch_n.gate("FN"), latch_p.gate("FP")
    stub = forward_p.x2 - dev.POLY_ENCLOSES_LICON - dev.LICON // 2
    q = next(placed for placed in latch_n.terminals if placed.item.net == "Q")
    q_x = snap((q.x1 + q.x2) // 2)
    return (min(forward_n.x1, forward_p.x1, stub - MCON_END, q_x - dev.LI_WIDTH // 2),
            max(stub + MCON_END, q_x + dev.LI_WIDTH // 2))


def read_tracks(middle):
    """met2 tracks of the read bitlines and their supply shields, left to right, as (net, x1, x2).

    Every read bitline runs between two supply tracks, and each shield is one via pad's width from its
    bitlines, so that either can take a via beside the other. The middle shield is as wide as the span given.
    """
    left, right = middle
    tracks = [("VDD", left, right)]
    x = left - dev.MET_SPACE - VIA_PAD_HALF
    for net in ("RBL2", "VSS", "RBL0", "VDD"):
        tracks.insert(0, (net, x - LINE_HALF, x + LINE_HALF))
        x -= SHIELD_PITCH
    x = right + dev.MET_SPACE + VIA_PAD_HALF
    for net in ("RBL1", "VSS", "RBL3", "VSS"):
        tracks.append((net, x - LINE_HALF, x + LINE_HALF))
        x += SHIELD_PITCH
    return tracks


def middle_riser(write_n, write_p):
    """x of the riser of WWL0 and WWLB0, clear of the pads of WWL1 and WWLB1"""
    pads = [snap((gate.x1 + gate.x2) // 2) for gate in (write_n.gates[1], write_p.gates[1])]
    return min(pads) - MCON_END - dev.MET_SPACE - VIA_END


def bitline_columns(bitlines, allowed, obstacles):
    """Columns for the bitlines, each jogging in met1 from its contact in one of its rows.

    bitlines: {name: [(row, x of contact, y of contact)]}, allowed: [(x1, x2)] for columns,
    obstacles: {row: [(x1, x2)]} of met1 already in a row. Returns {name: (x, row, contact x, y)}.
    """
    names = list(bitlines)
    best, best_cost = None, None
    if not allowed:
        return None
    for choice in itertools.product(*(bitlines[name] for name in names)):
        chosen = dict(zip(names, choice))
        for order in itertools.permutations(names):
            placed, last, cost = {}, None, 0
            for name in order:
                row, home, y = chosen[name]
                x = home if last is None else max(home, last + BITLINE_PITCH)
                if last is None:
                    x = max(x, allowed[0][0])
                for start, end in allowed:
                    if x <= end:
                        x = max(x, start)
                        break
                else:
                    break
                placed[name] = (x, row, home, y)
                last, cost = x, cost + abs(x - home)
            if len(placed) < len(names) or not _jogs_clear(placed, obstacles):
                continue
            if best_cost is None or cost < best_cost:
                best, best_cost = placed, cost
    return best


def _jog(x, home):
    return (min(x - VIA_END, home - MCON_END), max(x + VIA_END, home + MCON_END))


def _jogs_clear(placed, obstacles):
    by_row = {}
    for name, (x, row, home, y) in placed.items():
        by_row.setdefault(row, []).append(_jog(x, home))
    for row, spans in by_row.items():
        spans = sorted(spans + obstacles.get(row, []))
        if any(second[0] - first[1] < dev.MET_SPACE for first, second in zip(spans, spans[1:])):
            return False
    return True


# Wordline tracks

def place_tracks(routes, height):
    """y of each met3 track, in the order of routes, keeping risers in one column apart"""
    low, high = TRACK_EDGE, height - TRACK_EDGE

    def riser(route, y):
        return (min(route.band - VIA_END, y - RISER_VIA2_END), max(route.band + VIA_END, y + RISER_VIA2_END))

    # check the track count against the height
    needed = (len(routes) - 1) * TRACK_PITCH + 2 * TRACK_EDGE
    if needed > height:
        raise WordlineError(f"{len(routes)} wordline tracks need {needed} nm, but the cell is {height} nm tall")

    # bound each track by the pads that share its riser column
    floor = [low + index * TRACK_PITCH for index in range(len(routes))]
    ceiling = [high - (len(routes) - 1 - index) * TRACK_PITCH for index in range(len(routes))]
    for (first, lower), (second, upper) in itertools.combinations(enumerate(routes), 2):
        if lower.riser != upper.riser:
            continue
        if upper.band - lower.band < 2 * VIA_END + dev.MET_SPACE:
            raise WordlineError(f"{lower.net} and {upper.net} share a riser column, but their pads at y = {lower.band} "
                                f"and {upper.band} leave no room between the risers")
        ceiling[first] = min(ceiling[first], upper.band - VIA_END - dev.MET_SPACE - RISER_VIA2_END)
        floor[second] = max(floor[second], lower.band + VIA_END + dev.MET_SPACE + RISER_VIA2_END)

    # round the bounds onto the search grid and carry them along the stack of tracks
    floor = [low - (low - y) // TRACK_STEP * TRACK_STEP for y in floor]
    ceiling = [low + (y - low) // TRACK_STEP * TRACK_STEP for y in ceiling]
    for index in range(1, len(routes)):
        floor[index] = max(floor[index], floor[index - 1] + TRACK_PITCH)
    for index in range(len(routes) - 2, -1, -1):
        ceiling[index] = min(ceiling[index], ceiling[index + 1] - TRACK_PITCH)
    for route, bottom, top in zip(routes, floor, ceiling):
        if bottom > top:
            raise WordlineError(f"the track of {route.net} has no room between y = {bottom} and {top}; the cell is too short for its risers")

    # search the tracks nearest their pads first
    chosen = []
    steps = [TRACK_STEPS]

    def search(index):
        steps[0] -= 1
        if steps[0] < 0:
            return False
        if index == len(routes):
            return True
        route = routes[index]
        first = floor[index] if not chosen else max(floor[index], chosen[-1] + TRACK_PITCH)
        candidates = sorted(range(first, ceiling[index] + 1, TRACK_STEP), key=lambda y: abs(y - route.band))
        for y in candidates:
            span = riser(route, y)
            if any(other.riser == route.riser and not (span[0] - dev.MET_SPACE >= riser(other, other_y)[1]
                                                          or riser(other, other_y)[0] - dev.MET_SPACE >= span[1])
                   for other, other_y in zip(routes, chosen)):
                continue
            chosen.append(y)
            if search(index + 1):
                return True
            chosen.pop()
        return False

    if not search(0):
        if steps[0] < 0:
            raise WordlineError(f"the wordline track search gave up after {TRACK_STEPS} steps")
        raise WordlineError("the wordline tracks do not fit; the cell is too short for its risers")
    for route, y in zip(routes, chosen):
        route.track = y
    return routes


# Drawing

def build(design):
    """The cell's canvas and its plan: the least height for the wordline tracks, then the least width for the bitlines"""
    # find the least extra height, then the least extra width at that height
    taller = least(EXTRA_HEIGHTS, lambda extra: reaches(design, 0, extra, WordlineError))
    if taller is None:
        raise WordlineError(f"the wordline tracks do not fit in {EXTRA_HEIGHTS[-1]} nm of extra height")
    wider = least(EXTRA_WIDTHS, lambda extra: reaches(design, extra, taller, (WordlineError, BitlineError)))
    if wider is None:
        raise BitlineError(f"the bitline columns do not fit in {EXTRA_WIDTHS[-1]} nm of extra width")

    # draw the chosen outline
    plan = place(design, wider, taller)
    return draw(plan), plan


def reaches(design, wider, taller, errors):
    """Whether the outline draws without raising one of errors.

    draw places the tracks before the bitlines, and both before its other checks, so any other LayoutError
    means that those stages passed. It is left to the draw of the chosen outline.
    """
    try:
        draw(place(design, wider, taller))
    except errors:
        return False
    except LayoutError:
        pass
    return True


def least(extras, fits):
    """The least of extras for which fits holds, found by bisection, or None when it fails at the largest"""
    if fits(extras[0]):
        return extras[0]
    if not fits(extras[-1]):
        return None

    # keep one failing and one fitting index, so the step below the result is known to fail
    failing, fitting = 0, len(extras) - 1
    while fitting - failing > 1:
        middle = (failing + fitting) // 2
        if fits(extras[middle]):
            fitting = middle
        else:
            failing = middle
    return extras[fitting]


def draw(plan, replica=None):
    """The cell's shapes; with replica "on" or "off", only its read rows, with the data gates tied to VDD or VSS"""
    if replica not in (None, "on", "off"):
        raise LayoutError(f"a replica is on or off, not {replica!r}")
    canvas = dev.Canvas()
    strips, width, height = plan.strips, plan.width, plan.height
    row_a, row_b = strips["A"], strips["B"]
    latch_n, latch_p, write_n, write_p = strips["latch_n"], strips["latch_p"], strips["write_n"], strips["write_p"]
    bottom_a, top_a = plan.rows["A"]
    bottom_b, top_b = plan.rows["B"]
    bottom_n, top_n = plan.rows["N"]
    bottom_p, top_p = plan.rows["P"]
    middle = plan.middle
    li_half = dev.LI_WIDTH // 2

    drawn = {key: strip for key, strip in strips.items() if not replica or key in ("A", "B")}

    # diffusion
    for strip in drawn.values():
        dev.draw_strip(canvas, strip)

    # contacts in the rows
    contacts = {}
    for key, strip in drawn.items():
        for index, placed in enumerate(strip.terminals):
            if placed.item.contacted:
                contacts[(key, index)] = dev.draw_contact(canvas, strip.contact_column(index))

    def contact(key, index):
        return contacts[(key, index)]

    def centre(column):
        return column.center().x, column.center().y

    # read rows: gates, pads on the wordline gates, the Q bar and the Q contact above row B
    routes = {}
    pad_a_y = bottom_a - dev.PC_TO_DIFF - dev.LICON // 2
    pad_b_y = bottom_b - dev.PC_TO_DIFF - dev.LICON // 2
    for row, pad_y, ports in ((row_a, pad_a_y, (0, 1)), (row_b, pad_b_y, (2, 3))):
        select_left, data_left, data_right, select_right = row.gates
        top = row.top()
        for column, port in ((select_left, ports[0]), (select_right, ports[1])):
            x = snap((column.x1 + column.x2) // 2)
            canvas.add("poly", dev.poly_pad(x, pad_y, box(column.x1, pad_y, column.x2, top + dev.POLY_ENDCAP)))
            dev.poly_contact(canvas, x, pad_y)
            routes[f"RWL{port}"] = Route(f"RWL{port}", (x, pad_y), pad_y)
    for data in (row_a.gates[1], row_a.gates[2]):
        canvas.add("poly", box(data.x1, bottom_a - dev.POLY_ENDCAP, data.x2, top_b + dev.POLY_ENDCAP))
    q_bar = box(row_a.gates[1].x1, top_a + 100, row_a.gates[2].x2, top_a + 250)
    canvas.add("poly", q_bar)
    q_x = middle + Q_OFFSET
    q_pad_y = top_b + dev.PC_TO_DIFF + dev.LICON // 2
    data = row_b.gates[2]
    canvas.add("poly", box(data.x1, top_b, data.x2, q_pad_y))
    canvas.add("poly", dev.poly_landing(q_x, q_pad_y))
    dev.poly_contact(canvas, q_x, q_pad_y)
    if replica:
        return draw_replica(canvas, plan, replica, routes, contacts, (q_x, q_pad_y))

    # latch gates: one column for BN and BP, one for FN and FP
    for gate_n, gate_p in ((latch_n.gates[0], latch_p.gates[0]), (latch_n.gates[1], latch_p.gates[1])):
        n_top, p_bottom = latch_n.y + gate_n.item.w, latch_p.y
        canvas.add("poly", box(gate_n.x1, latch_n.y - dev.POLY_ENDCAP, gate_n.x2, n_top + dev.POLY_ENDCAP))
        canvas.add("poly", box(gate_p.x1, p_bottom - dev.POLY_ENDCAP, gate_p.x2, p_bottom + gate_p.item.w + dev.POLY_ENDCAP))
        canvas.add("poly", box(gate_n.x1, n_top, gate_n.x1 + min(gate_n.item.l, gate_p.item.l), p_bottom))

    # Q contact on the BN/BP column between the rows, at the end nearer Q's terminals
    feedback_n, feedback_p = latch_n.gate("BN"), latch_p.gate("BP")
    q_latch_x = feedback_n.x1 + min(feedback_n.item.l, feedback_p.item.l) - dev.POLY_ENCLOSES_LICON - dev.LICON // 2
    if plan.mirrored:
        q_latch_x = feedback_n.x1 + dev.POLY_ENCLOSES_LICON + dev.LICON // 2
    q_latch_y = top_n + dev.PC_TO_DIFF + dev.LICON // 2
    canvas.add("poly", dev.poly_landing(q_latch_x, q_latch_y))
    dev.poly_contact(canvas, q_latch_x, q_latch_y)

    # S contact on the FP column above row P
    forward_p = latch_p.gate("FP")
    s_pad_x = forward_p.x2 - dev.POLY_ENCLOSES_LICON - dev.LICON // 2
    s_pad_y = top_p + dev.PC_TO_PDIFF + dev.LICON // 2
    canvas.add("poly", dev.poly_landing(s_pad_x, s_pad_y))
    canvas.add("poly", box(forward_p.x1, latch_p.y + forward_p.item.w, forward_p.x2, s_pad_y))
    dev.poly_contact(canvas, s_pad_x, s_pad_y)

    # write gates with their pads below row N and above row P
    for net, route in write_routes(plan).items():
        column = dict(zip(("WWL0", "WWL1", "WWLB0", "WWLB1"), write_n.gates + write_p.gates))[net]
        x, pad_y = route.pad
        if net.startswith("WWLB"):
            reach = box(column.x1, write_p.y - dev.POLY_ENDCAP, column.x2, pad_y)
        else:
            reach = box(column.x1, pad_y, column.x2, write_n.y + column.item.w + dev.POLY_ENDCAP)
        canvas.add("poly", dev.poly_pad(x, pad_y, reach))
        dev.poly_contact(canvas, x, pad_y)
        routes[net] = route

    # VSS: row N's source down to the read rows' shared source, then to the substrate tap
    vss_n = contact("latch_n", 1)
    jog_y = snap((top_b + bottom_n) // 2)
    canvas.add("li", box(vss_n.center().x - li_half, jog_y - li_half, vss_n.center().x + li_half, vss_n.top))
    canvas.add("li", box(vss_n.center().x - li_half, jog_y - li_half, middle + li_half, jog_y + li_half))
    canvas.add("li", box(middle - li_half, RAIL_CONTACT - dev.MCON // 2, middle + li_half, jog_y + li_half))
    canvas.add("mcon", dev.square(middle, RAIL_CONTACT, dev.MCON // 2))
    ptap = dev.tap(canvas, "p", middle, PTAP_Y, mcon=False)

    # VDD: row P's source up to the rail, and the n-well tap
    vdd_p = contact("latch_p", 1)
    canvas.add("li", box(vdd_p.center().x - li_half, vdd_p.bottom, vdd_p.center().x + li_half, height - RAIL_CONTACT + dev.MCON // 2))
    canvas.add("mcon", dev.square(vdd_p.center().x, height - RAIL_CONTACT, dev.MCON // 2))
    ntap_x = MARGIN + dev.NWELL_ENCLOSES_PDIFF + dev.LICON // 2 + dev.TAP_ENCLOSES_LICON_END
    ntap_y = height - dev.NWELL_ENCLOSES_PDIFF - dev.TAP_ENCLOSES_LICON - dev.LICON // 2
    ntap = dev.tap(canvas, "n", ntap_x, ntap_y, mcon=False)
    canvas.add("li", box(ntap_x - li_half, ntap_y, ntap_x + li_half, height - RAIL_CONTACT + dev.MCON // 2))
    canvas.add("mcon", dev.square(ntap_x, height - RAIL_CONTACT, dev.MCON // 2))

    # Q: the latch's drains, the BN/BP contact and the read rows' Q contact
    s_index, q_index = (2, 0) if plan.mirrored else (0, 2)
    q_n, q_p = contact("latch_n", q_index), contact("latch_p", q_index)
    if not plan.mirrored:
        canvas.add("li", box(q_n.center().x - li_half, q_pad_y, q_n.center().x + li_half, q_n.top))
    q_far = min(q_n.center().x, q_p.center().x) if plan.mirrored else max(q_n.center().x, q_p.center().x)
    canvas.add("li", box(min(q_latch_x, q_far) - li_half, q_latch_y - li_half, max(q_latch_x, q_far) + li_half, q_latch_y + li_half))
    canvas.add("li", box(q_n.center().x - li_half, q_n.bottom, q_n.center().x + li_half, q_latch_y + li_half))
    canvas.add("li", box(q_p.center().x - li_half, q_latch_y - li_half, q_p.center().x + li_half, q_p.top))

    # S: the latch's and the write gates' shared terminals, joined in met1 between the rows
    s_end_n, s_end_p = contact("latch_n", s_index), contact("latch_p", s_index)
    s_write_n, s_write_p = contact("write_n", 1), contact("write_p", 1)
    s_y = q_latch_y
    strap(canvas, s_end_n, s_end_p, s_y)
    strap(canvas, s_write_n, s_write_p, s_y)
    for x in (s_end_n.center().x, s_write_n.center().x):
        canvas.add("mcon", dev.square(x, s_y, dev.MCON // 2))
    band = box(min(s_end_n.center().x, s_pad_x) - MCON_END, s_y - dev.MCON // 2 - dev.MET1_ENCLOSES_MCON,
               s_write_n.center().x + MCON_END, s_y + dev.MCON // 2 + dev.MET1_ENCLOSES_MCON)
    canvas.add("met1", band)
    canvas.add("mcon", dev.square(s_pad_x, s_pad_y, dev.MCON // 2))
    stub = box(s_pad_x - MCON_END, band.top - 1, s_pad_x + MCON_END, s_pad_y + dev.MCON // 2 + dev.MET1_ENCLOSES_MCON)
    canvas.add("met1", stub)
    canvas.label("met1", "S", snap((s_end_n.center().x + s_pad_x) // 2), s_y)

    # join a mirrored latch's Q to row B's data gate in poly from the BN column, because Q's li would cross
    # the VSS jog, which runs over row B's Q contact (CROSSING_GAP leaves the strap room below row N)
    if plan.mirrored:
        data = row_b.gates[2]
        strap_bottom = q_pad_y + dev.LICON // 2 + dev.POLY_ENCLOSES_LICON_END
        strap_top = strap_bottom + dev.LICON
        canvas.add("poly", box(data.x1, top_b, data.x2, strap_top))
        canvas.add("poly", box(data.x1, strap_bottom, feedback_n.x2, strap_top))
        canvas.add("poly", box(feedback_n.x1, strap_bottom, feedback_n.x2, bottom_n))

    # write bitlines: join each bitline's two contacts in li between the rows
    for index in (0, 2):
        strap(canvas, contact("write_n", index), contact("write_p", index), s_y)

    rails = draw_rails(canvas, width, height)

    # wordline risers and tracks
    riser_left, riser_middle, riser_right = place_risers(plan, routes)
    for net in WORDLINES:
        draw_wordline(canvas, routes[net], width)

    # read bitlines between their supply shields
    tracks = read_tracks(middle_shield(latch_n, latch_p))
    draw_read_bitlines(canvas, tracks, contacts, rails, height)

    # write bitlines right of the shields, each jogging in met1 from a contact in one of its rows
    homes = {net: [(key, *centre(contact(key, index))) for key in ("write_n", "write_p")]
             for index, net in ((0, "WBL0"), (2, "WBL1"))}
    risers = sorted({riser_left, riser_middle, riser_right})
    allowed, start = [], max(riser_left + RISER_TO_BITLINE, tracks[-1][2] + dev.MET_SPACE + VIA_PAD_HALF)
    for riser in risers[1:]:
        if riser - RISER_TO_BITLINE > start:
            allowed.append((start, riser - RISER_TO_BITLINE))
        start = max(start, riser + RISER_TO_BITLINE)
    columns = bitline_columns(homes, allowed, {"write_p": [(stub.left, stub.right)]})
    if columns is None:
        raise BitlineError("the write bitline columns do not fit")
    for net, (x, row, home, y) in columns.items():
        bitline(canvas, net, x, home, y, height)

    # Q on met1: a pad on an mcon at the foot of row N's Q contact column, drawn after every other met1
    q_cut = dev.square(q_n.center().x, q_n.bottom + dev.MCON // 2 + Q_PAD_RISE, dev.MCON // 2)
    if not q_n.contains(q_cut.p1) or not q_n.contains(q_cut.p2):
        raise LayoutError(f"the mcon of Q at {q_cut} leaves row N's Q contact column {q_n}")
    q_pad = q_cut.enlarged(dev.MET1_ENCLOSES_MCON_END, dev.MET1_ENCLOSES_MCON_END)
    near = canvas.region("met1").merged().interacting(db.Region(q_pad.enlarged(dev.MET_SPACE - 1, dev.MET_SPACE - 1)))
    if not near.is_empty():
        raise LayoutError(f"the met1 pad of Q at {q_pad} comes within {dev.MET_SPACE} nm of other met1")
    canvas.add("mcon", q_cut)
    canvas.add("met1", q_pad)
    canvas.label("met1", "Q", q_cut.center().x, q_cut.center().y)

    # implants, wells and threshold layers
    cell_box = box(0, 0, width, height)
    n_rows = box(0, bottom_a - dev.IMPLANT_ENCLOSURE, width, top_n + dev.IMPLANT_ENCLOSURE)
    p_row = box(0, bottom_p - dev.IMPLANT_ENCLOSURE, width, top_p + dev.IMPLANT_ENCLOSURE)
    canvas.put("nsdm", (db.Region(n_rows) + tap_implant(canvas, "nsdm", ntap, height)) & db.Region(cell_box))
    canvas.put("psdm", (db.Region(p_row) + tap_implant(canvas, "psdm", ptap, 0)) & db.Region(cell_box))
    del canvas.regions["nsdm_wanted"], canvas.regions["psdm_wanted"]
    canvas.add("nwell", box(0, bottom_p - dev.NWELL_ENCLOSES_PDIFF, width, height))
    dev.draw_threshold_layers(canvas, strips.values(), cell_box, LayoutError)
    dev.close_npc(canvas)
    return canvas


def write_routes(plan):
    """Routes of the write wordlines from their pads below row N and above row P"""
    write_n, write_p = plan.strips["write_n"], plan.strips["write_p"]
    pad_n_y = plan.rows["N"][0] - dev.PC_TO_DIFF - dev.LICON // 2
    pad_p_y = plan.rows["P"][1] + dev.PC_TO_PDIFF + dev.LICON // 2
    routes = {}
    for strip, pad_y, nets in ((write_n, pad_n_y, ("WWL0", "WWL1")), (write_p, pad_p_y, ("WWLB0", "WWLB1"))):
        for column, net in zip(strip.gates, nets):
            routes[net] = Route(net, (snap((column.x1 + column.x2) // 2), pad_y), pad_y)
    return routes


def place_risers(plan, routes):
    """Riser columns of every wordline and the y of its track; returns the left, middle and right columns"""
    left, right = RISER_EDGE, plan.width - RISER_EDGE
    middle = min(middle_riser(plan.strips["write_n"], plan.strips["write_p"]), right - RISER_PITCH)
    for net, x in (("RWL0", left), ("RWL2", left), ("WWL0", middle), ("WWLB0", middle),
                   ("RWL1", right), ("RWL3", right), ("WWL1", right), ("WWLB1", right)):
        routes[net].riser = x
    place_tracks([routes[net] for net in WORDLINES], plan.height)
    return left, middle, right


def draw_wordline(canvas, route, width, riser=True):
    """A wordline's met3 track across the cell and, with riser, its way up from its pad"""
    track = box(0, route.track - dev.MET3_WIDTH // 2, width, route.track + dev.MET3_WIDTH // 2)
    canvas.add("met3", track)
    if not riser:
        return
    canvas.label("met3", route.net, width // 2, route.track, track)
    pad_x, pad_y = route.pad
    half = dev.LI_WIDTH // 2
    if route.net.startswith("RWL"):
        # read wordlines reach their risers in li, which lies further below the read bitlines than met1
        canvas.add("li", box(min(pad_x, route.riser) - half, pad_y - half, max(pad_x, route.riser) + half, pad_y + half))
        canvas.add("mcon", dev.square(route.riser, pad_y, dev.MCON // 2))
        canvas.add("met1", box(route.riser - VIA_END, pad_y - BAND, route.riser + VIA_END, pad_y + BAND))
    else:
        dev.mcon_pad(canvas, pad_x, pad_y)
        canvas.add("met1", box(min(pad_x - MCON_END, route.riser - VIA_END), pad_y - BAND,
                               max(pad_x + MCON_END, route.riser + VIA_END), pad_y + BAND))
    cut, _ = dev.via_pads(route.riser, pad_y)
    canvas.add("via", cut)
    cut2, _, _ = dev.via2_pads(route.riser, route.track)
    canvas.add("via2", cut2)
    canvas.add("met2", box(route.riser - RISER_HALF, min(pad_y - VIA_END, route.track - RISER_VIA2_END),
                           route.riser + RISER_HALF, max(pad_y + VIA_END, route.track + RISER_VIA2_END)))


def draw_read_bitlines(canvas, tracks, contacts, rails, height):
    """The read bitlines, each jogging from its contact in row A or B, and their shields on the rails"""
    for port, (key, index) in enumerate((("A", 0), ("A", 4), ("B", 0), ("B", 4))):
        net = f"RBL{port}"
        _, x1, x2 = next(track for track in tracks if track[0] == net)
        column = contacts[(key, index)]
        home, y = column.center().x, column.center().y
        under = any(other.startswith("RBL") and other != net and min(home, x1) < other_x2 and other_x1 < max(home, x2)
                    for other, other_x1, other_x2 in tracks)
        bitline(canvas, net, snap((x1 + x2) // 2), home, y, height, li_jog=under)
    for net, x1, x2 in tracks:
        if net in rails:
            cut, pad = dev.via_pads(snap((x1 + x2) // 2), rails[net].center().y)
            canvas.add("via", cut)
            canvas.add("met2", pad)
            canvas.add("met2", box(x1, 0, x2, height))


def draw_replica(canvas, plan, replica, routes, contacts, q_contact):
    """The rest of a replica cell: its read stacks' data gates tied on or off, wordlines, bitlines, rails and implants"""
    width, height, middle = plan.width, plan.height, plan.middle
    bottom_a, top_b = plan.rows["A"][0], plan.rows["B"][1]
    half = dev.LI_WIDTH // 2
    q_x, q_y = q_contact

    # VSS: the read rows' shared source down to the substrate tap
    vss_top = contacts[("B", 2)].top if replica == "on" else q_y + half
    canvas.add("li", box(middle - half, RAIL_CONTACT - dev.MCON // 2, middle + half, vss_top))
    canvas.add("mcon", dev.square(middle, RAIL_CONTACT, dev.MCON // 2))
    ptap = dev.tap(canvas, "p", middle, PTAP_Y, mcon=False)

    # data gates on VDD or VSS
    if replica == "on":
        canvas.add("li", box(q_x - half, q_y, q_x + half, height - RAIL_CONTACT + dev.MCON // 2))
        canvas.add("mcon", dev.square(q_x, height - RAIL_CONTACT, dev.MCON // 2))
    else:
        canvas.add("li", box(middle - half, q_y - half, q_x + half, q_y + half))

    rails = draw_rails(canvas, width, height)

    # read wordlines with their risers, and the write wordlines' tracks passing through
    routes |= write_routes(plan)
    place_risers(plan, routes)
    for net in WORDLINES:
        draw_wordline(canvas, routes[net], width, riser=net.startswith("RWL"))

    # read bitlines between their supply shields, as in the storage cell
    tracks = read_tracks(middle_shield(plan.strips["latch_n"], plan.strips["latch_p"]))
    draw_read_bitlines(canvas, tracks, contacts, rails, height)

    # implants and threshold layers
    cell_box = box(0, 0, width, height)
    n_rows = box(0, bottom_a - dev.IMPLANT_ENCLOSURE, width, top_b + dev.IMPLANT_ENCLOSURE)
    canvas.put("nsdm", db.Region(n_rows) & db.Region(cell_box))
    canvas.put("psdm", tap_implant(canvas, "psdm", ptap, 0) & db.Region(cell_box))
    del canvas.regions["nsdm_wanted"], canvas.regions["psdm_wanted"]
    dev.draw_threshold_layers(canvas, [plan.strips["A"], plan.strips["B"]], cell_box, LayoutError)
    dev.close_npc(canvas)
    return canvas


def draw_rails(canvas, width, height):
    """VSS and VDD rails along the bottom and top edges, labelled; returns them by net"""
    rails = {"VSS": box(0, 0, width, RAIL), "VDD": box(0, height - RAIL, width, height)}
    for net, rail in rails.items():
        canvas.add("met1", rail)
        canvas.label("met1", net, width // 2, rail.center().y, rail)
    return rails


def tap_implant(canvas, implant, tap, edge_y):
    """The implant that a tap wants, reaching the cell edge at edge_y, where it merges with a mirrored neighbour's"""
    wanted = canvas.region(implant + "_wanted").interacting(db.Region(tap)).bbox()
    return db.Region(box(wanted.left, min(wanted.bottom, edge_y), wanted.right, max(wanted.top, edge_y)))


def bitline(canvas, net, x, home, y, height, li_jog=False):
    """A met2 bitline at x over the whole height, reached in met1 from its contact at (home, y).

    With li_jog, the jog is drawn in li up to the bitline, because it passes under another read bitline.
    """
    if li_jog:
        half = dev.LI_WIDTH // 2
        canvas.add("li", box(min(x, home) - half, y - half, max(x, home) + half, y + half))
        canvas.add("mcon", dev.square(x, y, dev.MCON // 2))
        canvas.add("met1", box(x - VIA_END, y - BAND, x + VIA_END, y + BAND))
    else:
        canvas.add("mcon", dev.square(home, y, dev.MCON // 2))
        canvas.add("met1", box(min(x - VIA_END, home - MCON_END), y - BAND, max(x + VIA_END, home + MCON_END), y + BAND))
    cut, pad = dev.via_pads(x, y)
    canvas.add("via", cut)
    canvas.add("met2", pad)
    line = box(x - LINE_HALF, 0, x + LINE_HALF, height)
    canvas.add("met2", line)
    canvas.label("met2", net, x, height // 2, line)


def strap(canvas, lower, upper, y):
    """li from a contact in row N to one in row P, stepping sideways at y when they are not aligned"""
    half = dev.LI_WIDTH // 2
    x1, x2 = lower.center().x, upper.center().x
    canvas.add("li", box(x1 - half, lower.bottom, x1 + half, y + half))
    canvas.add("li", box(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half))
    canvas.add("li", box(x2 - half, y - half, x2 + half, upper.top))


REPLICAS = {"on": "rf_replica_on", "off": "rf_replica_off"}


def write(folder, design):
    canvas, plan = build(design)
    layout, _ = canvas.write(design["cell"]["name"])
    path = folder / f"{design['cell']['name']}.gds"
    layout.write(str(path))
    return path, plan


def write_replicas(folder, design):
    """GDS of the two replica cells, on the storage cell's outline; returns their paths"""
    _, plan = build(design)
    paths = []
    for kind, name in REPLICAS.items():
        layout, _ = draw(plan, kind).write(name)
        paths.append(folder / f"{name}.gds")
        layout.write(str(paths[-1]))
    return paths
