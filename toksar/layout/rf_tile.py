"""Layout of the 16-word by 4-bit tile"""

from dataclasses import dataclass, field

import klayout.db as db

from toksar.layout import devices as dev, rf_cell, rf_precharge, rf_sense_amp
from toksar.layout.devices import box, snap

PORTS = 4
REPLICA_COLUMNS = ("on", "on", "off", "off")

# Channel above each amplifier, from its top edge down
CHANNEL = 2700
VSS_TRACK = 400
BITLINE_DROP = 1060
VDD_TRACK = 1720
REFERENCE_TRACK = 2350
JOG = 600  # nm below the channel's top edge, where the bitlines of channel 0 jog in met2
SHIELD_END = JOG - 70 - dev.MET_SPACE  # nm below channel 0's top edge, where the shields of the bits end

# Bitlines passing over the amplifiers on met4, each between two VSS shields, in nm from the bit's left edge
PASSING = {2: 1635, 1: 2895, 3: 4155}
PASSING_SHIELDS = (1005, 2265, 3525, 4785)

# Supply straps of the amplifiers, in nm from the bit's left edge
VDD_STRAP = 5535
VDD_TAP = 4790
VSS_SPINE = 4800  # in nm from the left edge of each replica column
REFERENCE_HOP = 4300  # where each reference line hops over its shields to its track
LINE = 140
PIN = 400  # nm of each pin's own metal in the top cell

VIA_HALF = dev.VIA // 2 + dev.VIA_ENCLOSURE
VIA_END = dev.VIA // 2 + dev.VIA_ENCLOSURE_END
VIA2_HALF = dev.VIA2 // 2 + dev.MET2_ENCLOSES_VIA2
VIA2_END = dev.VIA2 // 2 + dev.MET2_ENCLOSES_VIA2_END
MET3_HALF = dev.MET3_WIDTH // 2
MET4_HALF = dev.MET4_WIDTH // 2


class TileError(rf_cell.LayoutError):
    pass


@dataclass
class Plan:
    design: dict
    name: str = ""
    words: int = 0
    bits: int = 0
    cell: object = None
    amplifier: object = None
    precharge: object = None
    width: int = 0
    height: int = 0
    amplifiers: dict = field(default_factory=dict)
    channels: dict = field(default_factory=dict)
    precharge_y: int = 0
    array_y: int = 0


def place(design, cell=None):
    """Outlines of every block: amplifiers from port 3 at the bottom up to port 0, each under its channel,
    then the precharge row and the array of words above it. cell is the storage cell's plan, built when not given."""
    tile = design["tile"]
    plan = Plan(design, tile["name"], tile["words"], tile["bits"])
    plan.cell = cell or rf_cell.build(design)[1]
    plan.amplifier = rf_sense_amp.place(design)
    plan.precharge = rf_precharge.place(design, plan.cell)
    columns = plan.bits + len(REPLICA_COLUMNS)
    plan.width = columns * plan.cell.width
    y = 0
    for port in reversed(range(PORTS)):
        plan.amplifiers[port] = y
        y += plan.amplifier.height
        plan.channels[port] = y + CHANNEL
        y += CHANNEL
    plan.precharge_y = y
    plan.array_y = y + plan.precharge.height
    plan.height = plan.array_y + plan.words * plan.cell.height
    return plan


def texts(canvas):
    """{text: (x, y)} of a canvas's labels"""
    return {text: (x, y) for _, text, x, y in canvas.texts}


def vertical(canvas, layer, x, y1, y2, half=LINE // 2):
    canvas.add(layer, box(x - half, min(y1, y2), x + half, max(y1, y2)))


def horizontal(canvas, layer, y, x1, x2, half=LINE // 2):
    canvas.add(layer, box(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half))


def pin(canvas, layer, text, x, y, vertical_pin):
    """Metal of the top cell under a port's label"""
    shape = box(x - LINE // 2, y - PIN // 2, x + LINE // 2, y + PIN // 2) if vertical_pin else \
        box(x - PIN // 2, y - MET3_HALF, x + PIN // 2, y + MET3_HALF)
    canvas.add(layer, shape)
    canvas.label(layer, text, x, y, shape)


def draw(plan, cells):
    """The tile's own shapes; cells gives the sub-cells' canvases by name"""
    canvas = dev.Canvas()
    cell_width, cell_height = plan.cell.width, plan.cell.height
    amplifier = texts(cells["amplifier"])
    cell = texts(cells["cell"])
    tracks = plan.precharge.tracks
    columns = {net: snap((x1 + x2) // 2) for net, x1, x2 in tracks if net.startswith("RBL")}
    top = plan.channels[0]
    rbl_pin, ref_pin = amplifier["RBL"][0], amplifier["REF"][0]
    se_y = amplifier["SE"][1]
    well = cells["amplifier"].region("nwell").bbox()
    vdd_y = amplifier["VDD"][1]

    # check that no jog of channel 0 crosses another bitline, which still runs down to the jogs
    targets = {0: rbl_pin} | PASSING
    for port, target in targets.items():
        start = columns[f"RBL{port}"]
        crossed = [net for net, x in columns.items() if net != f"RBL{port}" and min(start, target) - LINE < x < max(start, target) + LINE]
        if crossed:
            raise TileError(f"the jog of RBL{port} from {start} to {target} nm crosses {', '.join(crossed)}")

    # check the amplifier's VDD tap against its own met1
    tap_pad = box(VDD_TAP - VIA_END, vdd_y - VIA_HALF, VDD_TAP + VIA_END, vdd_y + VIA_HALF)
    vdd_line = cells["amplifier"].region("met1").merged().interacting(db.Region(dev.square(*amplifier["VDD"], 1)))
    near = cells["amplifier"].region("met1").merged() - vdd_line
    if not near.interacting(db.Region(tap_pad.enlarged(dev.MET_SPACE - 1, dev.MET_SPACE - 1))).is_empty():
        raise TileError(f"the VDD tap of the amplifier at {tap_pad} comes within {dev.MET_SPACE} nm of other met1")

    # channel rails across the tile
    for port, channel_top in plan.channels.items():
        for offset in (VSS_TRACK, VDD_TRACK, REFERENCE_TRACK):
            y = channel_top - offset
            canvas.add("met3", box(0, y - MET3_HALF, plan.width, y + MET3_HALF))
        y = plan.amplifiers[port] + se_y
        canvas.add("met3", box(0, y - MET3_HALF, plan.width, y + MET3_HALF))

    for bit in range(plan.bits):
        left = bit * cell_width

        # shields of the bit end above the jogs of channel 0
        for net, x1, x2 in tracks:
            if not net.startswith("RBL"):
                canvas.add("met2", box(left + x1, top - SHIELD_END, left + x2, top))

        # bitline of port 0 down to its amplifier, jogging in met2
        x = left + columns["RBL0"]
        vertical(canvas, "met2", x, top, top - JOG)
        horizontal(canvas, "met2", top - JOG, x, left + rbl_pin)
        vertical(canvas, "met2", left + rbl_pin, top - JOG, top - CHANNEL)

        # bitlines of ports 1 to 3 up to met4 in channel 0, over the amplifiers above theirs, and down in their channel
        for port, passing in PASSING.items():
            x, x4 = left + columns[f"RBL{port}"], left + passing
            vertical(canvas, "met2", x, top, top - JOG)
            horizontal(canvas, "met2", top - JOG, x, x4)
            vertical(canvas, "met2", x4, top - JOG, top - BITLINE_DROP)
            dev.via_stack(canvas, x4, top - BITLINE_DROP, "met2", "met4")
            own = plan.channels[port]
            vertical(canvas, "met4", x4, top - BITLINE_DROP, own - BITLINE_DROP, MET4_HALF)
            dev.via_stack(canvas, x4, own - BITLINE_DROP, "met2", "met4")
            horizontal(canvas, "met2", own - BITLINE_DROP, x4, left + rbl_pin)
            vertical(canvas, "met2", left + rbl_pin, own - BITLINE_DROP, own - CHANNEL)

        # VSS shields of the passing bitlines, tied to every channel's VSS track
        lowest = plan.channels[3] - VSS_TRACK
        for shield in PASSING_SHIELDS:
            x = left + shield
            vertical(canvas, "met4", x, top - VSS_TRACK, lowest, MET4_HALF)
            for channel_top in plan.channels.values():
                dev.via_stack(canvas, x, channel_top - VSS_TRACK, "met3", "met4", on_track=True)

        for port, channel_top in plan.channels.items():
            base = plan.amplifiers[port]

            # reference line down to the amplifier
            x = left + ref_pin
            dev.via_stack(canvas, x, channel_top - REFERENCE_TRACK, "met2", "met3")
            vertical(canvas, "met2", x, channel_top - REFERENCE_TRACK, channel_top - CHANNEL)

            # VDD from the amplifier's VDD line to the bit's strap, and the strap to the VDD track
            canvas.add("met1", tap_pad.moved(left, base))
            dev.via_stack(canvas, left + VDD_TAP, base + vdd_y, "met1", "met2")
            horizontal(canvas, "met2", base + vdd_y, left + VDD_TAP, left + VDD_STRAP)
            dev.via_stack(canvas, left + VDD_STRAP, channel_top - VDD_TRACK, "met2", "met3")

            # VSS rails bridged to the next amplifier
            for rail_y in (base + rf_sense_amp.RAIL // 2, base + plan.amplifier.height - rf_sense_amp.RAIL // 2):
                canvas.add("met1", box(left + plan.amplifier.width, rail_y - rf_sense_amp.RAIL // 2,
                                       left + cell_width, rail_y + rf_sense_amp.RAIL // 2))

            # n-well bridged to the next amplifier's, closer than the well spacing
            if bit + 1 < plan.bits:
                canvas.add("nwell", box(left + plan.amplifier.width, base + well.bottom, left + cell_width, base + well.top))

            # name the bitline and reference line at the amplifier, so that a bench can probe them under any fault
            canvas.label("met2", f"RBL{port}_{bit}", left + rbl_pin, channel_top - CHANNEL + LINE)
            if bit == 0:
                canvas.label("met2", f"REF{port}", left + ref_pin, channel_top - CHANNEL + LINE)

            # read data pin on the amplifier's DOUT stub
            x, y = amplifier["DOUT"]
            pin(canvas, "met2", f"DOUT{port}_{bit}", left + x, base + y, True)
        vertical(canvas, "met2", left + VDD_STRAP, top - VDD_TRACK, plan.amplifiers[3] + vdd_y, 100)

    # reference column: its lines and shields continue down, each line to its port's reference track
    for column in range(plan.bits, plan.bits + len(REPLICA_COLUMNS)):
        left = column * cell_width
        # the bottom rail of the lowest amplifier takes no via, whose pad would reach past the tile's edge
        rails = [base + offset for base in plan.amplifiers.values()
                 for offset in (rf_sense_amp.RAIL // 2, plan.amplifier.height - rf_sense_amp.RAIL // 2)
                 if base + offset > rf_sense_amp.RAIL // 2]
        for net, x1, x2 in tracks:
            x = left + snap((x1 + x2) // 2)

            # each line hops in met1 under its neighbours to a via up to its track, because a via2 pad
            # would not keep its space from the shields beside it
            if net.startswith("RBL"):
                end = plan.channels[int(net[3:])] - REFERENCE_TRACK
                canvas.add("met2", box(left + x1, end - VIA_END, left + x2, top))
                dev.via_stack(canvas, x, end, "met1", "met2")
                horizontal(canvas, "met1", end, x, left + REFERENCE_HOP, VIA_HALF)
                dev.via_stack(canvas, left + REFERENCE_HOP, end, "met1", "met3")
                continue

            # shields: VSS ones on the amplifiers' rails, the wide VDD one on the channels' VDD tracks
            canvas.add("met2", box(left + x1, 0, left + x2, top))
            if net == "VSS":
                for y in rails:
                    dev.via_stack(canvas, x, y, "met1", "met2")
            elif x2 - x1 >= 2 * VIA2_HALF:
                for channel_top in plan.channels.values():
                    dev.via_stack(canvas, x, channel_top - VDD_TRACK, "met2", "met3")

        # VSS spine from the amplifiers' rails to the channels' VSS tracks
        x = left + VSS_SPINE
        vertical(canvas, "met2", x, 0, top - VSS_TRACK + VIA2_END, 100)
        for y in rails:
            dev.via_stack(canvas, x, y, "met1", "met2")
        for channel_top in plan.channels.values():
            dev.via_stack(canvas, x, channel_top - VSS_TRACK, "met2", "met3")

    # amplifier rails across the reference column
    for port, base in plan.amplifiers.items():
        for rail_y in (base + rf_sense_amp.RAIL // 2, base + plan.amplifier.height - rf_sense_amp.RAIL // 2):
            canvas.add("met1", box(plan.bits * cell_width, rail_y - rf_sense_amp.RAIL // 2, plan.width, rail_y + rf_sense_amp.RAIL // 2))

    # pins: wordlines on the left edge, write bitlines on the top edge, port-wide lines on the left edge
    for word in range(plan.words):
        base = plan.array_y + word * cell_height
        for net in rf_cell.WORDLINES:
            y = cell[net][1]
            y = base + (y if word % 2 == 0 else cell_height - y)
            pin(canvas, "met3", f"{net}_{word}", PIN // 2, y, False)
    for bit in range(plan.bits):
        for net in ("WBL0", "WBL1"):
            pin(canvas, "met2", f"{net}_{bit}", bit * cell_width + cell[net][0], plan.height - PIN // 2, True)
    for port in range(PORTS):
        level = next(level for level in plan.precharge.levels if level.port == port)
        pin(canvas, "met3", f"PCHB{port}", PIN // 2, plan.precharge_y + level.gate_y, False)
        pin(canvas, "met3", f"SE{port}", PIN // 2, plan.amplifiers[port] + se_y, False)
    for net, y in (("VSS", plan.height - rf_cell.RAIL // 2), ("VDD", plan.array_y + cell_height - rf_cell.RAIL // 2)):
        rail = box(0, y - rf_cell.RAIL // 2, PIN, y + rf_cell.RAIL // 2)
        canvas.add("met1", rail)
        canvas.label("met1", net, PIN // 2, y, rail)
    return canvas


def build(design):
    """The tile's layout with its sub-cells, and its plan"""
    canvas, cell_plan = rf_cell.build(design)
    plan = place(design, cell_plan)
    cells = {"cell": canvas, "amplifier": rf_sense_amp.build(design)[0],
             "precharge": rf_precharge.draw(plan.precharge)}
    cells |= {f"replica_{kind}": rf_cell.draw(cell_plan, kind) for kind in ("on", "off")}
    names = {"cell": design["cell"]["name"], "amplifier": design["amplifier"]["name"],
             "precharge": rf_precharge.NAME} | {f"replica_{kind}": name for kind, name in rf_cell.REPLICAS.items()}

    layout = db.Layout()
    layout.dbu = 0.001
    made = {key: cells[key].into(layout, names[key]) for key in cells}
    top = draw(plan, cells).into(layout, plan.name)

    # array rows, mirrored on odd words so that rails of one supply meet
    cell_width, cell_height = plan.cell.width, plan.cell.height
    for word in range(plan.words):
        y = plan.array_y + word * cell_height
        for column in range(plan.bits + len(REPLICA_COLUMNS)):
            key = "cell" if column < plan.bits else f"replica_{REPLICA_COLUMNS[column - plan.bits]}"
            trans = db.Trans(0, False, column * cell_width, y) if word % 2 == 0 else \
                db.Trans(0, True, column * cell_width, y + cell_height)
            top.insert(db.CellInstArray(made[key].cell_index(), trans))

    # precharge row and amplifiers
    for column in range(plan.bits + len(REPLICA_COLUMNS)):
        top.insert(db.CellInstArray(made["precharge"].cell_index(), db.Trans(column * cell_width, plan.precharge_y)))
    for bit in range(plan.bits):
        for port, base in plan.amplifiers.items():
            top.insert(db.CellInstArray(made["amplifier"].cell_index(), db.Trans(bit * cell_width, base)))
    return layout, plan


def write(folder, design):
    layout, plan = build(design)
    path = folder / f"{plan.name}.gds"
    layout.write(str(path))
    return path, plan


def write_all(folder, design):
    """Draw the cell, amplifier, precharge, tile and replica cells into folder; [(path, plan or None)]"""
    drawn = [generator.write(folder, design) for generator in (rf_cell, rf_sense_amp, rf_precharge)]
    drawn.append(write(folder, design))
    return drawn + [(path, None) for path in rf_cell.write_replicas(folder, design)]
