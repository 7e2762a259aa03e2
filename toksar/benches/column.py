"""Column model of the read path"""

import re

from toksar import coupling, netlist, spice, wiring
from toksar.benches import read
from toksar.layout import rf_precharge

PORTS = 4
REPLICA_TRACKS = (True, True, False, False)
READ_WORDS = 2


class ColumnError(ValueError):
    """A candidate whose extracted cell or amplifier does not have the devices that the column model takes"""


def devices_of(text):
    """[(name, (drain, gate, source, bulk), model and parameters)] of the kit devices of a subcircuit"""
    try:
        return netlist.kit_devices(text)
    except netlist.NetlistError as error:
        raise ColumnError(str(error)) from None


def read_stack(cell_text, port):
    """(select, data) of a read port of the extracted cell, each (nets, model): the select device has RBLk on one
    side and RWLk on its gate, and the data device joins its other side to VSS under Q"""
    found = devices_of(cell_text)
    line, wordline = f"RBL{port}", f"RWL{port}"
    selects = [(nets, model) for _, nets, model in found
               if nets[1].upper() == wordline and line in (nets[0].upper(), nets[2].upper())]
    if len(selects) != 1:
        raise ColumnError(f"the cell has {len(selects)} devices from {line} gated by {wordline}, not one")
    nets, model = selects[0]
    middle = nets[2] if nets[0].upper() == line else nets[0]
    datas = [(other, model) for _, other, model in found
             if other[1].upper() == "Q" and middle in (other[0], other[2])
             and "VSS" in (other[0].upper(), other[2].upper())]
    if len(datas) != 1:
        raise ColumnError(f"the cell has {len(datas)} devices from {line}'s stack to VSS gated by Q, not one")
    return (nets, model), datas[0]


def stack_lines(stack, port, line, wordline, data_gate, key, count=1):
    """Device lines of one read stack on line, gated by wordline, with its data device gated by data_gate (VDD or
    VSS to hold it); count stacks whose nets all move alike are one kit device of that multiplicity"""
    (select_nets, select_model), (data_nets, data_model) = stack
    if count > 1:
        select_model, data_model = f"{select_model} m={count}", f"{data_model} m={count}"
    middle = f"n{key}"
    rbl = f"RBL{port}"

    def select(net):
        return line if net.upper() == rbl else middle

    def data(net):
        return "VSS" if net.upper() == "VSS" else middle

    return [f"XS{key} {select(select_nets[0])} {wordline} {select(select_nets[2])} VSS {select_model}",
            f"XD{key} {data(data_nets[0])} {data_gate} {data(data_nets[2])} VSS {data_model}"]


def output_complement(amplifier_text):
    """The amplifier's DOUTB, the far side of the one pfet from VDD gated by DOUT"""
    found = [nets for _, nets, model in devices_of(amplifier_text) if "pfet" in model and nets[1].upper() == "DOUT"
             and "VDD" in (nets[0].upper(), nets[2].upper())]
    if len(found) != 1:
        raise ColumnError(f"the amplifier has {len(found)} pfets from VDD gated by DOUT, not one")
    nets = found[0]
    return nets[2] if nets[0].upper() == "VDD" else nets[0]


def inner_nodes(amplifier_text):
    """[DR, DF, OR, OF] of the extracted amplifier: the drains of the input pair and the latch nodes above them"""
    found = devices_of(amplifier_text)
    drains = []
    for pin in ("RBL", "REF"):
        sides = {net for _, nets, model in found if "nfet" in model and nets[1].upper() == pin
                 for net in (nets[0], nets[2])}
        drains.append(sides)
    tail = drains[0] & drains[1]
    if len(tail) != 1 or len(drains[0] - tail) != 1 or len(drains[1] - tail) != 1:
        raise ColumnError("the amplifier's input pair does not have one tail and one drain a side")
    nodes = [next(iter(drains[0] - tail)), next(iter(drains[1] - tail))]
    for drain in list(nodes):
        above = {other for _, nets, model in found if "nfet" in model and drain in (nets[0], nets[2])
                 and nets[1].upper() not in ("RBL", "REF", "SE")
                 for other in (nets[0], nets[2]) if other != drain}
        if len(above) != 1:
            raise ColumnError(f"the amplifier has {len(above)} latch nodes above {drain}, not one")
        nodes.append(above.pop())
    return nodes


def amplifier_lines(amplifier_text, port, bit):
    """The extracted amplifier flattened for one port and bit, its inner nets named xak_b_net as in a flat extraction
    of the tile, without its capacitors from RBL and REF to its pins and supplies, which the wiring table carries"""
    complement = output_complement(amplifier_text).upper()
    named = dict(zip((node.upper() for node in inner_nodes(amplifier_text)), ("dr", "df", "or", "of")))
    pins = {"RBL": f"RBL{port}_{bit}", "REF": f"REF{port}", "SE": f"SE{port}", "DOUT": f"DOUT{port}_{bit}",
            "VDD": "VDD", "VSS": "VSS"}
    prefix = f"xa{port}_{bit}_"

    def net(name):
        upper = name.upper()
        if upper == complement:
            return prefix + "doutb"
        if upper in named:
            return prefix + named[upper]
        return pins.get(upper, prefix + name)

    lines = []
    for line in amplifier_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or re.match(r"(?i)^\.(subckt|ends)\b", fields[0]):
            continue
        if fields[0][0] in "Xx":
            match = netlist.DEVICE.match(line.strip())
            if not match:
                raise ColumnError(f"amplifier line {line[:60]!r} is not a kit device")
            nets = " ".join(net(name) for name in match.group(2, 3, 4, 5))
            lines.append(f"X{prefix}{match[1][1:]} {nets} {match[6]}")
        elif fields[0][0] in "Cc":
            if len(fields) != 4:
                raise ColumnError(f"amplifier line {line[:60]!r} is not a capacitor of two nets")
            nets = {fields[1].upper(), fields[2].upper()}
            if nets & {"RBL", "REF"} and nets <= set(pins):
                continue
            lines.append(f"C{prefix}{fields[0][1:]} {net(fields[1])} {net(fields[2])} {fields[3]}")
        else:
            raise ColumnError(f"amplifier line {line[:60]!r} is not parsed")
    return lines


def stored_one(word, bit):
    """Q of a word and bit as the read testbench writes it"""
    return not read.reads_zero(bit, word)


def wiring_lines(table, words, bits, cell_scale, amplifier_scale, nodes=("dr", "df", "or", "of"), lumped=False):
    """Capacitors of every read bitline and reference line from the wiring table. A coupling between two modelled
    lines is taken half from each side, and one to a net that does not move during a read goes to VSS. A line's
    coupling to its own amplifier is left to the amplifier's extraction, and a bitline's coupling to the amplifiers
    that it passes over is spread over their inner nodes. lumped puts every coupling to VSS instead, whole on each
    line, for the comparison of the model's parts."""
    scaled = {"cell_scale": cell_scale, "amplifier_scale": amplifier_scale}
    share = 1.0 if lumped else 0.5
    caps = {}

    def add(first, second, value_fF):
        if lumped and {first, second} != {first, "VSS"}:
            second = "VSS"
        if value_fF > 0 and first != second:
            key = tuple(sorted((first, second)))
            caps[key] = caps.get(key, 0.0) + value_fF

    def spread(first, targets, value_fF):
        for target in targets:
            add(first, target, value_fF / len(targets))

    for port in range(PORTS):
        others = [other for other in range(PORTS) if other != port]
        for kind in ("rbl", "ref"):
            line_name = f"{kind}{port}"
            owners = [(f"RBL{port}_{bit}", bit) for bit in range(bits)] if kind == "rbl" else [(f"REF{port}", None)]
            for owner, bit in owners:
                bit_of = range(bits) if bit is None else [bit]
                for net in wiring.CLASSES:
                    per_word = wiring.capacitance_fF(table, line_name, net, words=1, amplifiers=0, **scaled)
                    whole = wiring.capacitance_fF(table, line_name, net, words=words, **scaled)
                    rest = whole - words * per_word
                    if re.fullmatch(r"rbl\d", net):
                        spread(owner, [f"RBL{net[3]}_{each}" for each in bit_of], whole * share)
                    elif net in ("wbl0", "wbl1"):
                        spread(owner, [f"WBL{net[3]}_{each}" for each in bit_of], whole)
                    elif net in ("rwl_own", "rwl_other"):
                        ports = [port] if net == "rwl_own" else others
                        for word in range(words):
                            spread(owner, [f"RWL{each}_{word}" for each in ports], per_word)
                        add(owner, "VSS", rest)
                    elif net in ("ref_own", "ref_other"):
                        ports = [port] if net == "ref_own" else others
                        spread(owner, [f"REF{each}" for each in ports], whole * share)
                    elif net in ("pchb_own", "pchb_other", "se_own", "se_other"):
                        pin = net.split("_")[0].upper()
                        spread(owner, [f"{pin}{each}" for each in ([port] if net.endswith("own") else others)], whole)
                    elif net == "amp_own":
                        continue
                    elif net == "amp_other" and kind == "rbl":
                        passed = [f"xa{each}_{bit}_{node}" for each in range(port) for node in nodes]
                        if passed:
                            spread(owner, passed, whole)
                        else:
                            add(owner, "VSS", whole)
                    elif net in ("dout_own", "dout_other"):
                        ports = [port] if net == "dout_own" else others
                        spread(owner, [f"DOUT{each}_{place}" for each in ports for place in bit_of], whole)
                    else:
                        add(owner, "VSS", whole)
    return [f"Cw{index} {first} {second} {value * 1e-15!r}" for index, ((first, second), value) in enumerate(sorted(caps.items()))]


def own_supply_fF(amplifier_text, pin):
    """fF from an amplifier pin to VDD and VSS inside the amplifier's own extraction"""
    total = 0.0
    for line in amplifier_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) == 4:
            nets = {fields[1].upper(), fields[2].upper()}
            if pin in nets and nets & {"VDD", "VSS"} and len(nets) == 2:
                total += coupling.value(fields[3]) * 1e15
    return total


def control_lines(controls, amplifier_text, bits):
    """Capacitors of the read wordlines, precharge lines and sense-enable lines from the control table, less the
    part of each sense-enable line's that the flattened amplifiers carry already"""
    inside = bits * own_supply_fF(amplifier_text, "SE")
    lines = []
    for index, ((net, other), value_fF) in enumerate(controls.items()):
        if other == "vss" and net.startswith("se"):
            value_fF = max(value_fF - inside, 0.0)
        if value_fF > 0:
            lines.append(f"Cc{index} {net.upper()} {other.upper()} {value_fF * 1e-15!r}")
    return lines


def storage_sources(words, bits, schedule, flip=True):
    """Sources of the storage nodes Q that gate the data devices, each at the opposite of its word's value until the
    testbench's write and at that value after it, as the read testbench sets and writes its cells, or at that value
    throughout where flip is false"""
    start = schedule.write_start_ps + schedule.slew_ps
    lines = []
    for word in range(words):
        for bit in range(bits):
            new, old = ("{vdd}", "0") if stored_one(word, bit) else ("0", "{vdd}")
            old = old if flip else new
            lines.append(f"VQ{word}_{bit} Q{word}_{bit} VSS pwl(0 {old} {start}p {old} {start + schedule.slew_ps}p {new})")
    return lines


def reduced_tile(design, cell_text, amplifier_text, table, cell_scale=1.0, amplifier_scale=1.0, controls=None,
                 schedule=None, flip=True, lumped=False):
    """A tile netlist of the read path alone, with the tile's pins and the flat names of its extracted netlist: every
    read stack and replica stack, every finger of the precharge pfets, the 16 amplifiers and the lines' wiring from
    the table"""
    schedule = schedule or read.Schedule(se_delay_ps=round(design["tile"]["read"]["se_delay"] * 1000))
    tile = design["tile"]
    words, bits = tile["words"], tile["bits"]
    precharge = rf_precharge.junctions(design)
    lines = [f"* column model of {tile['name']}", f".subckt {tile['name']} {' '.join(netlist.tile_ports(design))}"]

    # read stacks of the storage cells and the reference column, the words that are never read merged into one
    # stack a line, gated by the first of their wordlines, because every one of them holds the same value with its
    # wordline held low. Each storage node flips at the write, so a word's first read finds its stack's midpoint
    # where the write left it.
    idle = words - READ_WORDS
    for port in range(PORTS):
        stack = read_stack(cell_text, port)
        for word in range(READ_WORDS + (1 if idle else 0)):
            wordline, count = f"RWL{port}_{word}", (1 if word < READ_WORDS else idle)
            for bit in range(bits):
                lines += stack_lines(stack, port, f"RBL{port}_{bit}", wordline, f"Q{word}_{bit}",
                                     f"{port}_{bit}_{word}", count)
            for track, held_on in enumerate(REPLICA_TRACKS):
                lines += stack_lines(stack, port, f"REF{port}", wordline, "VDD" if held_on else "VSS",
                                     f"{port}_r{track}_{word}", count)
    lines += storage_sources(READ_WORDS + (1 if idle else 0), bits, schedule, flip)

    # precharge of every bitline and reference track, one pfet a finger
    for port, pfets in enumerate(rf_precharge.names(design)):
        for finger, name in enumerate(pfets):
            device = netlist.kit_device(tile["device"]["precharge"], precharge[name])
            for bit in range(bits):
                lines.append(f"XP{port}_{bit}_{finger} RBL{port}_{bit} PCHB{port} VDD VDD {device}")
            for track in range(len(REPLICA_TRACKS)):
                lines.append(f"XPR{port}_{track}_{finger} REF{port} PCHB{port} VDD VDD {device}")

    # amplifiers and wiring
    for bit in range(bits):
        for port in range(PORTS):
            lines += amplifier_lines(amplifier_text, port, bit)
    lines += wiring_lines(table, words, bits, cell_scale, amplifier_scale, lumped=lumped)
    if controls is not None:
        lines += control_lines(controls, amplifier_text, bits)
    return "\n".join(lines + [f".ends {tile['name']}"]) + "\n"


class Column(spice.Bench):
    """The read testbench on each candidate's column model.

    A candidate is (sizes dict, Extracted). Figures are those of the read testbench (access_time, sense_swing,
    balance of each port and the rest), measured by the same code.
    """

    title = "column model"

    def __init__(self, table=None, controls=None, factors=None, parts=None):
        self.table = table if table is not None else wiring.load()
        self.controls = controls if controls is not None else wiring.load_controls()
        self.factors = factors
        self.parts = {"controls": True, "flip": True, "lumped": False} | (parts or {})
        unknown = set(self.parts) - {"controls", "flip", "lumped"}
        if unknown:
            raise ValueError(f"the column model has no part {sorted(unknown)[0]}")

    def deck(self, candidates):
        raise NotImplementedError("the column model's deck depends on the corner's wiring factor")

    def deck_at(self, candidates, corner):
        if len(candidates) != 1:
            raise ValueError(f"the column model takes one candidate a deck, not {len(candidates)}")
        design, extracted = candidates[0]
        cell_scale, amplifier_scale = wiring.scales(self.table, extracted.cell_height, extracted.amplifier_height)
        text = reduced_tile(design, extracted.cell, extracted.amplifier, self.table, cell_scale, amplifier_scale,
                            self.controls if self.parts["controls"] else None, flip=self.parts["flip"],
                            lumped=self.parts["lumped"])
        text, _ = read.scaled(text, read.factor_of(corner.cap, self.factors))

        # drop the storage cells' initial conditions, for which the model's storage sources stand in
        cells = {f".ic v({q})" for _, q, _ in read.cell_states(design)}
        body = [line for line in read.render(design).splitlines() if line.split("=")[0] not in cells]
        return text + "\n".join(body) + "\n"

    def figures(self, run, index, candidate):
        design, _ = candidate
        dropped = [line.strip() for line in run.log.splitlines() if read.IGNORED.search(line)]
        if dropped:
            raise spice.MissingFigure(f"ngspice dropped an initial condition: {dropped[0]}")
        try:
            waves = read.read_waveforms(run.folder / read.WAVEFORMS, read.vectors(design))
            schedule = read.Schedule(se_delay_ps=round(design["tile"]["read"]["se_delay"] * 1000))
            return read.measure(waves, design, schedule, run.corner.vdd)
        except read.ReadError as error:
            raise spice.MissingFigure(str(error)) from None
