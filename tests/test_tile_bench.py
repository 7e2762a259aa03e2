"""Measurement of the read testbench"""

import dataclasses
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from toksar import corners, coupling, design as sizes, spice
from toksar.benches import read as read_bench

import wrdata

FIGURES = Path(__file__).resolve().parent / "cases" / "read_tt.txt"
VDD = corners.by_name("tt").vdd
REFERENCE_DROP = 0.25
MARGIN_MV = 150.0
ACCESS_NS = 1.0
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "regfile_2w4r.toml"
BALANCE = next((spec["min"], spec["max"]) for spec in tomllib.loads(CONFIG.read_text())["spec"]
               if spec["name"] == "reference_balance")
EPSILON_0 = 8.8541878128e-12
NET = "rbl3_2"

DESIGN = sizes.load()
BITS = range(DESIGN["tile"]["bits"])
SCHEDULE = read_bench.Schedule(se_delay_ps=round(DESIGN["tile"]["read"]["se_delay"] * 1000))
NAMES = read_bench.vectors(DESIGN)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The text of the tile extracted by sign-off into a folder of the tests"""
    tile = DESIGN["tile"]["name"]
    folder = tmp_path_factory.mktemp("extracted")
    print(f"extracting {tile}")
    done = subprocess.run(["signoff", "extract", "signoff/regfile_2w4r.toml", tile, "--to", str(folder)],
                          cwd=sizes.ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"extraction failed: {done.stdout}{done.stderr}"
    return (folder / f"{tile}.spice").read_text()


def spec_limit(name, bound):
    specs = tomllib.loads(corners.LIMITS.read_text())["spec"]
    return next(spec[bound] for spec in specs if spec["name"] == name)


def judged_cycle(port):
    return next(cycle for judged, cycle in read_bench.judged_reads(SCHEDULE) if judged == port)


def wordline_50(cycle):
    return SCHEDULE.wordline(cycle) + SCHEDULE.slew_ps / 2


def placed(table, port, bit, cycle, default):
    """A value given for one read as (port, bit, cycle), for every read of a bit as (port, bit), or the default"""
    return table.get((port, bit, cycle), table.get((port, bit), default))


def synthetic(access=None, margins=None, sense_at=None, silent=(), flat=(), unset=(), draw=25e-6, schedule=SCHEDULE):
    """{name: array} of a run in which every read gives DOUT 50% access ns after RWL 50% and margin mV at SE 50%.

    access and margins are keyed as placed() reads them, and unplaced reads get ACCESS_NS and MARGIN_MV. SE 50%
    comes sense_at ps after RWL 50% or else the schedule's SE delay. Each RBL and REF falls linearly from VDD at
    RWL 50% to its level at SE 50%, holds to the end of the cycle and is restored in the next precharge. Every DOUT
    starts at the value opposite its port's first read, except those in unset, which start at that value. DOUTs in
    silent, keyed as for access, hold their level through that read, and the pins in flat stay low. The tile draws
    draw amperes in the last cycle and three times as much before it.
    """
    access, margins, sense_at = access or {}, margins or {}, sense_at or {}
    slew = schedule.slew_ps
    points = {name: [(0, 0.0)] for name in NAMES}
    for port in range(4):
        points[f"v(pchb{port})"] = [(0, VDD)]
        points[f"v(xtile.ref{port})"] = [(0, VDD)]
        first = read_bench.word_read(port, 0)
        for bit in BITS:
            points[f"v(xtile.rbl{port}_{bit})"] = [(0, VDD)]
            rises = read_bench.reads_zero(bit, first)
            points[f"v(dout{port}_{bit})"] = [(0, VDD if rises == ((port, bit) in unset) else 0.0)]

    # place the edges and levels of every read
    for cycle in range(schedule.cycles):
        for port in range(4):
            word = read_bench.word_read(port, cycle)
            end = schedule.end(cycle)
            rise, wordline = schedule.wordline(cycle), schedule.wordline(cycle) + slew / 2
            sense = wordline + sense_at.get(port, schedule.se_delay_ps)
            fall = sense + schedule.wordline_hold_ps
            release = end - schedule.release_ps
            if f"v(rwl{port}_{word})" not in flat:
                points[f"v(rwl{port}_{word})"] += [(rise, 0.0), (rise + slew, VDD), (fall, VDD), (fall + slew, 0.0)]
            if f"v(se{port})" not in flat:
                points[f"v(se{port})"] += [(sense - slew / 2, 0.0), (sense + slew / 2, VDD), (release, VDD),
                                           (release + slew, 0.0)]
            reference = VDD - REFERENCE_DROP
            points[f"v(xtile.ref{port})"] += [(wordline, VDD), (sense, reference), (end, reference)]
            for bit in BITS:
                zero = read_bench.reads_zero(bit, word)
                margin = placed(margins, port, bit, cycle, MARGIN_MV) / 1e3
                level = reference + margin if zero else reference - margin
                points[f"v(xtile.rbl{port}_{bit})"] += [(wordline, VDD), (sense, level), (end, level)]
                dout = points[f"v(dout{port}_{bit})"]
                before = dout[-1][1]
                after = before if (port, bit, cycle) in silent or (port, bit) in silent else VDD if zero else 0.0
                middle = wordline + placed(access, port, bit, cycle, ACCESS_NS) * 1e3
                dout += [(middle - 10, before), (middle + 10, after), (end, after)]

    # draw more before the last cycle so that the energy window shows
    last = schedule.start(schedule.cycles - 1)
    points["i(vtile)"] = [(0, -3 * draw), (last - 1, -3 * draw), (last, -draw)]

    # sample on the schedule's step and on every breakpoint, so that linear interpolation is exact
    stop = schedule.stop_ps
    breaks = [time for track in points.values() for time, _ in track]
    grid = np.union1d(np.arange(0, stop, schedule.step_ps), [*breaks, stop])
    waves = {"time": grid * 1e-12}
    for name, track in points.items():
        times, values = zip(*track)
        assert np.all(np.diff(times) > 0), f"{name} has breakpoints out of order"
        waves[name] = np.interp(grid, times, values)
    return waves


def measured(folder, waves):
    path = wrdata.write(folder / read_bench.WAVEFORMS, waves, NAMES)
    return read_bench.measure(read_bench.read_waveforms(path, NAMES), DESIGN, SCHEDULE, VDD)


def read_margins(port, read_zero, read_one):
    return {(port, bit): read_zero if read_bench.reads_zero(bit) else read_one for bit in BITS}


# Values on each side of a limit

@pytest.mark.parametrize("row, bound, placed", [("access_time", "max", 1.49), ("access_time", "max", 1.51),
                                                ("sense_swing", "min", 74.9), ("sense_swing", "min", 75.1)])
def test_figure_next_to_its_limit(tmp_path, row, bound, placed):
    limit = spec_limit(row, bound)
    placing = {"access_time": {"access": {(2, 3): placed}}, "sense_swing": {"margins": {(1, 2): placed}}}[row]
    figures = measured(tmp_path, synthetic(**placing))
    print(f"placed {placed}, measured {figures[row]:.6f}, limit {limit}")
    assert figures[row] == pytest.approx(placed, abs=1e-6)
    assert (figures[row] <= limit if bound == "max" else figures[row] >= limit) == \
        (placed < limit if bound == "max" else placed > limit)


@pytest.mark.parametrize("placed", [0.449, 0.451, 0.549, 0.551])
def test_balance_next_to_its_limits(tmp_path, placed):
    port, total = 3, 200.0
    figures = measured(tmp_path, synthetic(margins=read_margins(port, placed * total, (1 - placed) * total)))
    found = figures["balance"][port]
    print(f"placed {placed}, measured {found:.6f}, limits {BALANCE}")
    assert found == pytest.approx(placed, abs=1e-9)
    assert figures[f"balance_p{port}"] == found
    assert (BALANCE[0] <= found <= BALANCE[1]) == (BALANCE[0] < placed < BALANCE[1])


@pytest.mark.parametrize("delay_ps", [450, 700])
def test_margin_is_read_at_the_se_edge(tmp_path, delay_ps):
    figures = measured(tmp_path, synthetic(margins={(2, 0): 90.0}, sense_at={2: delay_ps}))
    print(f"SE {delay_ps} ps after RWL: se_delay_p2 {figures['se_delay_p2']:.6f} ns, sense_swing {figures['sense_swing']:.6f} mV")
    assert figures["se_delay_p2"] == pytest.approx(delay_ps / 1e3, abs=1e-6)
    assert figures["sense_swing"] == pytest.approx(90.0, abs=1e-6)


def test_reference_on_the_wrong_side_gives_a_negative_swing(tmp_path):
    figures = measured(tmp_path, synthetic(margins={(0, 1): -20.0}))
    print(f"REF 20 mV above a read-0 RBL: sense_swing {figures['sense_swing']:.6f} mV")
    assert figures["sense_swing"] == pytest.approx(-20.0, abs=1e-6)
    assert figures["read0_margin_p0"] == pytest.approx(-20.0, abs=1e-6)


# Worst, least and greatest in either order

PAIRS = [((0, 0), (0, 2)), ((0, 2), (0, 0)), ((1, 1), (3, 1)), ((3, 1), (1, 1)), ((2, 3), (0, 0)), ((0, 0), (2, 3))]


@pytest.mark.parametrize("slow, fast", PAIRS)
def test_slower_dout_sets_access_time(tmp_path, slow, fast):
    figures = measured(tmp_path, synthetic(access={slow: 1.4, fast: 1.2}))
    data = 0 if read_bench.reads_zero(slow[1]) else 1
    print(f"1.4 ns at {slow}, 1.2 ns at {fast}: access_time {figures['access_time']:.6f} ns")
    assert figures["access_time"] == pytest.approx(1.4, abs=1e-6)
    assert figures[f"access_p{slow[0]}d{data}"] == pytest.approx(1.4, abs=1e-6)


def data_of(port, bit, cycle):
    return 0 if read_bench.reads_zero(bit, read_bench.word_read(port, cycle)) else 1


@pytest.mark.parametrize("port, bit", [(0, 3), (1, 0), (2, 0), (3, 2)])
@pytest.mark.parametrize("slow_cycle", [0, 1, 2])
def test_slowest_read_sets_access_time_first_read_included(tmp_path, port, bit, slow_cycle):
    figures = measured(tmp_path, synthetic(access={(port, bit): 1.2, (port, bit, slow_cycle): 1.45}))
    first, later = f"first_access_p{port}d{data_of(port, bit, 0)}", f"access_p{port}d{data_of(port, bit, slow_cycle)}"
    print(f"DOUT{port}_{bit} 1.45 ns in cycle {slow_cycle}, 1.2 ns in the others: access_time {figures['access_time']:.6f}, "
          f"{first} {figures[first]:.6f}, {later} {figures[later]:.6f} ns")
    assert figures["access_time"] == pytest.approx(1.45, abs=1e-6)
    if slow_cycle == 0:
        assert figures[first] == pytest.approx(1.45, abs=1e-6)
        assert all(figures[f"access_p{port}d{data}"] == pytest.approx(1.2, abs=1e-6) for data in (0, 1))
    else:
        assert figures[first] == pytest.approx(1.2, abs=1e-6)
        assert figures[later] == pytest.approx(1.45, abs=1e-6)


@pytest.mark.parametrize("first, later", [(1.43, 1.41), (1.41, 1.43)])
def test_first_and_later_reads_are_kept_apart(tmp_path, first, later):
    port, bit = 2, 1
    figures = measured(tmp_path, synthetic(access={(port, bit): later, (port, bit, 0): first}))
    data = data_of(port, bit, 0)
    print(f"first read {first} ns, later reads {later} ns: access_time {figures['access_time']:.6f}, "
          f"first_access_p{port}d{data} {figures[f'first_access_p{port}d{data}']:.6f}, "
          f"access_p{port}d{data} {figures[f'access_p{port}d{data}']:.6f} ns")
    assert figures["access_time"] == pytest.approx(max(first, later), abs=1e-6)
    assert figures[f"first_access_p{port}d{data}"] == pytest.approx(first, abs=1e-6)
    assert figures[f"access_p{port}d{data}"] == pytest.approx(later, abs=1e-6)


def test_margins_leave_out_the_first_read(tmp_path):
    figures = measured(tmp_path, synthetic(margins={(0, 2, 0): 20.0, (3, 1, 0): 30.0}))
    print(f"20 and 30 mV in first reads only: sense_swing {figures['sense_swing']:.6f} mV")
    assert figures["sense_swing"] == pytest.approx(MARGIN_MV, abs=1e-6)


@pytest.mark.parametrize("small, large", PAIRS)
def test_smaller_margin_sets_sense_swing(tmp_path, small, large):
    figures = measured(tmp_path, synthetic(margins={small: 80.0, large: 120.0}))
    print(f"80 mV at {small}, 120 mV at {large}: sense_swing {figures['sense_swing']:.6f} mV")
    assert figures["sense_swing"] == pytest.approx(80.0, abs=1e-6)


@pytest.mark.parametrize("small, large", [((0, 0), (0, 1)), ((0, 1), (0, 0)), ((2, 2), (2, 3)), ((2, 3), (2, 2))])
def test_smaller_margin_of_each_data_value_is_kept(tmp_path, small, large):
    port, bit = small
    data = 0 if read_bench.reads_zero(bit) else 1
    figures = measured(tmp_path, synthetic(margins={small: 90.0, large: 110.0}))
    print(f"90 mV at {small}, 110 mV at {large}: read{data}_margin_p{port} {figures[f'read{data}_margin_p{port}']:.6f} mV")
    assert figures[f"read{data}_margin_p{port}"] == pytest.approx(90.0, abs=1e-6)
    assert figures[f"settled_margin_p{port}d{data}"] == pytest.approx(90.0, abs=1e-6)


@pytest.mark.parametrize("slow, fast", [(2, 3), (3, 2)])
def test_slower_read_one_bitline_sets_the_slope(tmp_path, slow, fast):
    port = 1
    figures = measured(tmp_path, synthetic(margins={(port, slow): 100.0, (port, fast): 200.0}))
    drop = REFERENCE_DROP * 1e3 + 100.0
    expected = drop / (SCHEDULE.se_delay_ps / 1e3)
    print(f"bit {slow} falls {drop:.0f} mV by SE: slope_p{port} {figures[f'slope_p{port}']:.3f} mV/ns, expected {expected:.3f}")
    assert figures[f"slope_p{port}"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("read_zero, read_one, expected", [(60.0, 40.0, 0.6), (40.0, 60.0, 0.4)])
def test_balance_follows_the_larger_margin(tmp_path, read_zero, read_one, expected):
    figures = measured(tmp_path, synthetic(margins=read_margins(1, read_zero, read_one)))
    print(f"read 0 {read_zero} mV, read 1 {read_one} mV: balance {figures['balance']}")
    assert figures["balance"][1] == pytest.approx(expected, abs=1e-9)
    assert figures["balance"][0] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("read_zero, read_one, expected", [(-30.0, 10.0, 0.0), (10.0, -30.0, 1.0), (-20.0, 20.0, 0.0),
                                                           (20.0, -20.0, 1.0)])
def test_balance_without_a_positive_sum(read_zero, read_one, expected):
    print(f"balance({read_zero}, {read_one}) = {read_bench.balance(read_zero, read_one)}")
    assert read_bench.balance(read_zero, read_one) == expected


def test_dout_that_never_switches_gives_the_window(tmp_path):
    port, bit = 2, 0
    cycle = judged_cycle(port)
    window = (SCHEDULE.end(cycle) - wordline_50(cycle)) / 1e3
    figures = measured(tmp_path, synthetic(silent={(port, bit)}))
    print(f"silent DOUT{port}_{bit}: access_time {figures['access_time']:.6f} ns, window {window} ns")
    assert figures["access_time"] == pytest.approx(window, abs=1e-6)
    assert figures["access_time"] > spec_limit("access_time", "max")


def test_energy_of_a_constant_current(tmp_path):
    draw = 25e-6
    figures = measured(tmp_path, synthetic(draw=draw))
    expected = VDD * draw * SCHEDULE.period_ps * 1e-12 / (4 * len(BITS)) * 1e15
    print(f"{draw * 1e6} uA in the last cycle: read_energy {figures['read_energy']:.6f} fJ, expected {expected:.6f} fJ")
    assert figures["read_energy"] == pytest.approx(expected, rel=1e-9)


# Refused input

def good_lines(folder):
    return wrdata.write(folder / "good.txt", synthetic(), NAMES).read_text().splitlines()


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


GARBLED = {
    "empty": lambda lines: [],
    "a renamed vector": lambda lines: [lines[0].replace("v(se3)", "v(se4)"), *lines[1:]],
    "a missing vector": lambda lines: [lines[0].replace("i(vtile)", ""), *lines[1:]],
    "a non-numeric field": lambda lines: [*lines[:5], replace_field(lines[5], 3, "1.2x0"), *lines[6:]],
    "a short row": lambda lines: [*lines[:5], " ".join(lines[5].split()[:-1]), *lines[6:]],
    "a long row": lambda lines: [*lines[:5], lines[5] + " 0.0", *lines[6:]],
    "a time that does not rise": lambda lines: [*lines[:5], replace_field(lines[5], 0, lines[4].split()[0]), *lines[6:]],
    "a header alone": lambda lines: lines[:1],
}


@pytest.mark.parametrize("reason", GARBLED)
def test_garbled_file_is_refused(tmp_path, reason):
    path = tmp_path / read_bench.WAVEFORMS
    path.write_text("\n".join(GARBLED[reason](good_lines(tmp_path))))
    with pytest.raises(read_bench.ReadError) as error:
        read_bench.read_waveforms(path, NAMES)
    print(f"{reason}: {error.value}")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(read_bench.ReadError) as error:
        read_bench.read_waveforms(tmp_path / read_bench.WAVEFORMS, NAMES)
    print(error.value)


@pytest.mark.parametrize("pin", ["v(rwl3_0)", "v(se0)"])
def test_missing_edge_is_refused(tmp_path, pin):
    with pytest.raises(read_bench.ReadError) as error:
        measured(tmp_path, synthetic(flat={pin}))
    print(f"{pin} held low: {error.value}")


def test_unset_latch_is_refused(tmp_path):
    with pytest.raises(read_bench.ReadError, match="DOUT1_2 holds the value of its first read") as error:
        measured(tmp_path, synthetic(unset={(1, 2)}))
    print(error.value)


@pytest.mark.parametrize("offset", [0.01, -0.01])
def test_first_read_starts_on_the_far_side_of_half_the_supply(tmp_path, offset):
    port, bit = 1, 2
    waves = synthetic()
    dout = waves[f"v(dout{port}_{bit})"]
    before = waves["time"] < (wordline_50(0) + ACCESS_NS * 1e3 - 10) * 1e-12
    dout[before] = VDD / 2 + offset
    print(f"DOUT{port}_{bit} starts {offset * 1e3:+.0f} mV from half the supply before a first read that drives it low")
    if offset > 0:
        figures = measured(tmp_path, waves)
        assert figures[f"first_access_p{port}d1"] == pytest.approx(ACCESS_NS, abs=1e-6)
        return
    with pytest.raises(read_bench.ReadError, match=f"DOUT{port}_{bit} holds the value of its first read"):
        measured(tmp_path, waves)


def test_initial_conditions_on_a_missing_node_fail_the_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    tile = ".subckt latch a\nr1 a b 1k\nc1 b 0 1f\n.ends latch\n"
    for node, level in (("b", "{vdd}"), ("missing", "{vdd}"), ("missing", "0")):
        body = "\n".join(["xtile out latch", "rload out 0 1meg", f".ic v(out)=0 v(xtile.{node})={level}", ".control",
                          "set wr_singlescale", "set wr_vecnames", "tran 1p 10p", "wrdata probe.txt v(out)", ".endc"])
        run = lambda: read_bench.simulate(body, tile, 1.0, tmp_path / node, header, "probe.txt", ["v(out)"])
        if node == "b":
            waves, _ = run()
            print(f"xtile.b set to {level}: the run gives {len(waves['time'])} points")
            continue
        with pytest.raises(read_bench.ReadError) as error:
            run()
        print(f"xtile.{node} set to {level}: {error.value}")


# Output latches at power-up

IC = re.compile(r"\.ic v\((\S+)\)=(\S+) v\((\S+)\)=(\S+)")
LEVELS = {"0": 0, "{vdd}": 1}


def test_latches_start_opposite_their_first_read():
    deck = read_bench.render(DESIGN)
    lines = [line for line in deck.splitlines() if line.startswith(".ic") and "_doutb)" in line]
    found = [IC.fullmatch(line) for line in lines]
    assert all(found), f"unread .ic line in {lines}"
    instance = next(line for line in deck.splitlines() if line.startswith("xtile ")).split()
    states = {}
    for match in found:
        amplifier = re.fullmatch(r"xtile\.xa(\d+)_(\d+)_doutb", match[3])
        assert amplifier, f"{match[3]} is not the DOUTB of an amplifier"
        port, bit = int(amplifier[1]), int(amplifier[2])
        assert (port, bit) not in states, f"amplifier {port}_{bit} is set twice"
        assert match[1] == f"DOUT{port}_{bit}" and match[1] in instance
        dout, doutb = LEVELS[match[2]], LEVELS[match[4]]
        assert dout != doutb
        states[port, bit] = dout
    print(" ".join(f"{port}_{bit}:{level}" for (port, bit), level in sorted(states.items())))
    assert sorted(states) == [(port, bit) for port in range(4) for bit in BITS]
    for (port, bit), level in states.items():
        assert level == data_of(port, bit, 0), f"DOUT{port}_{bit} starts at its first read's value"
    for port in range(4):
        assert {states[port, bit] for bit in BITS} == {0, 1}, f"port {port} starts its latches in one state"


def test_every_cell_starts_opposite_the_value_written():
    print("reading the storage cells' .ic lines of the rendered deck")
    deck = read_bench.render(DESIGN)
    lines = [line for line in deck.splitlines() if line.startswith(".ic") and "_doutb)" not in line]
    states = {}
    for line in lines:
        match = IC.fullmatch(line)
        assert match, f"unread .ic line {line!r}"
        cell = re.fullmatch(r"xtile\.xc(\d+)_(\d+)_q", match[1])
        assert cell and match[3] == f"xtile.xc{cell[1]}_{cell[2]}_s", line
        word, bit = int(cell[1]), int(cell[2])
        assert (word, bit) not in states, f"cell {word}_{bit} is set twice"
        assert LEVELS[match[2]] != LEVELS[match[4]]
        states[word, bit] = LEVELS[match[2]]
    assert sorted(states) == [(word, bit) for word in range(DESIGN["tile"]["words"]) for bit in BITS]
    for (word, bit), level in states.items():
        written = 0 if read_bench.reads_zero(bit, word) else 1
        assert level != written, f"cell {word}_{bit} starts at the value it is written"
    assert {states[0, bit] for bit in BITS} == {0, 1} and {states[5, bit] for bit in BITS} == {0, 1}


def test_cell_nets_are_nets_of_the_extracted_tile(extracted):
    nets = set(re.findall(r"\S+", extracted.lower()))
    for s, q, _ in read_bench.cell_states(DESIGN):
        assert s.removeprefix("xtile.") in nets and q.removeprefix("xtile.") in nets, f"{s} or {q} is no net of the tile"


def test_latch_nets_are_nets_of_the_extracted_tile(extracted):
    ports = next(line for line in extracted.splitlines() if line.lower().startswith(".subckt")).split()[2:]
    nets = set(re.findall(r"\S+", extracted.lower()))
    for dout, doutb, _ in read_bench.latch_states(DESIGN):
        assert dout in ports, f"{dout} is no pin of the extracted tile"
        assert doutb.removeprefix("xtile.") in nets, f"{doutb} is no net of the extracted tile"
    print(f"{len(read_bench.latch_states(DESIGN))} latches named as in the extracted tile")


# Wiring factor

def test_scaled_multiplies_only_read_line_capacitors():
    text = "\n".join([
        "* rbl0_0 in a comment",
        "C1 rbl0_1 VSS 1e-15",
        "C2 VSS RBL3_2 2f",
        "c3 Ref2 net_7 0.5f",
        "C4 rbl1_0 ref1 3e-16",
        "C5 WBL0_1 VSS 1e-15",
        "C6 rbl0 VSS 1e-15",
        "C7 xrbl0_1 rbl0_1x 1e-15",
        "C8 net_1 net_2 1e-15",
        "X1 rbl0_1 RWL0_0 net_3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35",
        "R1 ref0 net_4 10",
    ])
    result, count = read_bench.scaled(text, 1.25)
    print(result)
    before, after = text.splitlines(), result.splitlines()
    assert count == 4 and len(after) == len(before)
    changed = {line.split()[0]: line for line in after if line not in before}
    assert sorted(changed) == ["C1", "C2", "C4", "c3"]
    for name, farads in (("C1", 1e-15), ("C2", 2e-15), ("c3", 0.5e-15), ("C4", 3e-16)):
        assert coupling.value(changed[name].split()[3]) == pytest.approx(farads * 1.25, rel=1e-12)
        original = next(line for line in before if line.split()[0] == name)
        assert changed[name].split()[:3] == original.split()[:3]


def test_scaled_refuses_a_fifth_field():
    with pytest.raises(read_bench.ReadError) as error:
        read_bench.scaled("C1 rbl2_3 VSS 1e-15 m=2\n", 1.2)
    print(error.value)


@pytest.mark.parametrize("cap, expected", [("high", 1.31), ("low", 0.86), ("", 1.0), ("nom", 1.0), ("typical", 1.0)])
def test_factor_of_cap_setting(cap, expected):
    table = {"high": 1.31, "low": 0.86}
    print(f"{cap or 'no cap'}: {read_bench.factor_of(cap, table)}")
    assert read_bench.factor_of(cap, table) == expected


# Printing

def test_printed_lists_one_line_per_item():
    lines = read_bench.printed({"access_time": 1.25, "balance": [0.46, 0.5, 0.51, 0.48], "sense_swing": 80.5})
    print("\n".join(lines))
    assert lines == ["access_time = 1.25", "balance = 0.46", "balance = 0.5", "balance = 0.51", "balance = 0.48",
                     "sense_swing = 80.5"]


# Hand calculation of the bitline slope

def read_figures(path):
    """{name: value} of a figures file, with a repeated name as a list"""
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"{path.name}: cannot read {line!r}"
        found.setdefault(match[1], []).append(float(match[2]))
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def model_bin(process, flavour, width, length):
    """{parameter: expression} of the kit's model bin that holds a device of width and length in um"""
    library = spice.library()
    section = re.search(rf"(?ms)^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl", library.read_text(errors="replace"))
    assert section, f"{library.name} has no section {process}"
    for name in re.findall(r'(?m)^\.include\s+"?([^"\s]+)', section[1]):
        found = re.search(rf"(?ms)^\.subckt\s+sky130_fd_pr__{flavour}\s.*?^\.ends", (library.parent / name).read_text(errors="replace"))
        if found:
            break
    else:
        pytest.fail(f"section {process} of {library.name} defines no {flavour}")

    # pick the bin by its limits, which the kit gives in metres
    for _, line in coupling.lines(found[0]):
        if not line.lower().startswith(".model"):
            continue
        fields = {key.lower(): value.strip("{}") for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", line)}
        edges = {key: round(float(fields[key]) * 1e6, 6) for key in ("lmin", "lmax", "wmin", "wmax")}
        if edges["lmin"] <= length < edges["lmax"] and edges["wmin"] <= width < edges["wmax"]:
            return fields
    pytest.fail(f"no bin of {flavour} holds w = {width} l = {length}")


def terminals_on(text, net):
    """[(instance, flavour, w, l, area, perimeter)] of every drain or source on net, and the count of gates on it.

    Widths and lengths stay in um as the kit's scale reads them, and areas and perimeters are given in m2 and m.
    """
    found, gates = [], 0
    for _, line in coupling.lines(text):
        fields = line.split()
        if line[0] not in "Xx" or len(fields) < 6 or not fields[5].startswith("sky130_fd_pr__"):
            continue
        drain, gate, source = (node.lower() for node in fields[1:4])
        values = {key.lower(): coupling.value(value) for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        flavour = fields[5].removeprefix("sky130_fd_pr__")
        gates += gate == net
        for node, side in ((drain, "d"), (source, "s")):
            if node == net:
                found.append((fields[0], flavour, values["w"], values["l"], values[f"a{side}"] * 1e-12, values[f"p{side}"] * 1e-6))
    return found, gates


def test_bitline_slope_matches_hand_calculation(tmp_path, monkeypatch, extracted):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    corner = spice.resolve("tt")
    assert corner.cap in ("", "nom"), "the tt corner must run unscaled wiring"
    figures = read_figures(FIGURES)
    assert figures["wiring_factor"] == 1.0
    slope = figures["slope_p3"]
    print(f"measured slope_p3 {slope:.1f} mV/ns from {FIGURES.name}")
    text = extracted

    # sum the wiring and find the junctions on the bitline
    wiring, _ = coupling.couplings(coupling.capacitors(text), NET)
    junctions, gates = terminals_on(text, NET)
    assert junctions, f"no drain or source on {NET}"
    print(f"{NET}: wiring {wiring * 1e15:.2f} fF, {len(junctions)} drains or sources, {gates} gates")

    # gather the model terms that ngspice evaluates at tt
    pair = DESIGN["amplifier"]["device"]["input"]
    oxide = model_bin(corner.process, pair["flavour"], pair["w"], pair["l"])
    terms = {"toxe": oxide["toxe"], "epsrox": oxide["epsrox"]}
    kinds = sorted({(flavour, width, length) for _, flavour, width, length, _, _ in junctions})
    for index, (flavour, width, length) in enumerate(kinds):
        model = model_bin(corner.process, flavour, width, length)
        # BSIM4 gives a drain the source's junction unless cjd and cjswd are set, and the kit sets neither
        terms[f"cj_{index}"] = model.get("cjd", model["cjs"])
        terms[f"cjsw_{index}"] = model.get("cjswd", model["cjsws"])

    # run the read stack at DC with both gates on
    select, data = DESIGN["device"]["read_select"], DESIGN["device"]["read_data"]
    drain = 1.15
    body = "\n".join([
        f"xselect rbl word middle 0 sky130_fd_pr__{select['flavour']} w={select['w']} l={select['l']}",
        f"xdata middle bit 0 0 sky130_fd_pr__{data['flavour']} w={data['w']} l={data['l']}",
        f"vrbl rbl 0 {drain}",
        f"vword word 0 {corner.vdd}",
        f"vbit bit 0 {corner.vdd}",
        f".dc vrbl {drain - 0.05:.3f} {drain + 0.05:.3f} 0.01",
        f".meas dc stack_current find i(vrbl) at={drain}",
        *[f".meas dc {name} param='{expression}'" for name, expression in terms.items()],
    ])
    print("running the read stack at DC")
    run = spice.simulate(body, tmp_path / "stack", corner, "read stack")
    assert not run.failed, f"DC run failed: {run.problems}"
    missing = [name for name in ["stack_current", *terms] if name not in run.values]
    assert not missing, f"DC run printed no {', '.join(missing)}"
    current = -run.values["stack_current"]
    assert current > 0

    # add the pair's gate and the junctions to the wiring
    # Junctions are taken at zero bias as cj x area + cjsw x perimeter. This leaves out the gate-edge sidewall (cjswg)
    # and the fall of each junction under reverse bias, which pull the estimate in opposite directions.
    cox = run.values["epsrox"] * EPSILON_0 / run.values["toxe"]
    gate = pair["fingers"] * pair["w"] * pair["l"] * 1e-12 * cox
    junction = 0.0
    for index, kind in enumerate(kinds):
        cj, cjsw = run.values[f"cj_{index}"], run.values[f"cjsw_{index}"]
        on = [(area, perimeter) for _, flavour, width, length, area, perimeter in junctions if (flavour, width, length) == kind]
        share = sum(area * cj + perimeter * cjsw for area, perimeter in on)
        print(f"{len(on)} x {kind[0]} w={kind[1]:g} l={kind[2]:g}: cj {cj:.5g} F/m2, cjsw {cjsw:.5g} F/m, "
              f"{share * 1e15:.3f} fF")
        junction += share
    total = wiring + gate + junction
    estimate = current / total * 1e-6

    print(f"stack current {current * 1e6:.3f} uA at {drain} V")
    print(f"toxe {run.values['toxe']:.5g} m, epsrox {run.values['epsrox']:g}, cox {cox * 1e3:.4f} fF/um2")
    print(f"gate {pair['fingers']} x {pair['w']} x {pair['l']} um: {gate * 1e15:.3f} fF")
    print(f"wiring {wiring * 1e15:.3f} fF, junctions {junction * 1e15:.3f} fF, total {total * 1e15:.3f} fF")
    print(f"I/C {estimate:.1f} mV/ns, measured {slope:.1f} mV/ns, ratio {slope / estimate:.3f}")
    assert abs(slope / estimate - 1) <= 0.3


# Schedules that leave a read untimed

def test_schedule_without_judged_reads_of_a_port_fails():
    schedule = dataclasses.replace(SCHEDULE, cycles=2)
    judged = {port for port, _ in read_bench.judged_reads(schedule)}
    print(f"two cycles judge the margins of ports {sorted(judged)}")
    assert judged != set(range(4))
    with pytest.raises(read_bench.ReadError, match="times no read of port 0 that the margins judge"):
        read_bench.measure(synthetic(schedule=schedule), DESIGN, schedule, VDD)


def test_schedule_that_leaves_a_first_read_untimed_fails(monkeypatch):
    waves = synthetic()
    monkeypatch.setattr(read_bench, "timed_reads", read_bench.judged_reads)
    with pytest.raises(read_bench.ReadError, match="leaves the first read of port 0 untimed") as error:
        read_bench.measure(waves, DESIGN, SCHEDULE, VDD)
    print(error.value)


def test_every_read_is_timed():
    timed = read_bench.timed_reads(SCHEDULE)
    print(timed)
    assert sorted(timed) == [(port, cycle) for port in range(4) for cycle in range(SCHEDULE.cycles)]
