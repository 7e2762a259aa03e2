"""Pattern testbench of the tile: its drivers and its error counter"""

import io
import re

import numpy as np
import pytest

from toksar import design, netlist, pattern
from toksar.benches import pattern as pattern_bench, read as read_bench

import wrdata

VDD = 1.2
ROOT = design.ROOT


def synthetic(cycles, schedule, late=None, garbage=0.6):
    """Waveforms of a tile that reads every expected value 1 ns into the evaluate phase; late maps (cycle, port)
    to ps after the cycle's end at which that read arrives instead. Before its first read a DOUT sits at garbage."""
    time = np.arange(0, schedule.stop_ps + 200, 10) * 1e-12
    waves = {"time": time}
    late = late or {}
    for port in range(pattern.READ_PORTS):
        for bit in range(4):
            level = np.full(len(time), garbage)
            for index, cycle in enumerate(cycles):
                if cycle.reads[port] is None:
                    continue
                when = schedule.end(index) + late[index, port] if (index, port) in late else schedule.wordline(index) + 1000
                level[time >= when * 1e-12] = VDD * (cycle.expected[port] >> bit & 1)
            waves[f"v(dout{port}_{bit})"] = level
        waves[f"v(se{port})"] = np.zeros(len(time))
    return waves


def count(waves, cycles, schedule):
    return pattern_bench.measure(waves, cycles, schedule, VDD, 4, log=io.StringIO())


def test_a_correct_tile_counts_no_error(cycles, schedule):
    figures = count(synthetic(cycles, schedule), cycles, schedule)
    print(figures)
    assert figures["errors"] == 0
    assert figures["judged"] == sum(4 for cycle in cycles for data in cycle.expected if data is not None)


def test_one_wrong_bit_counts_one(cycles, schedule):
    waves = synthetic(cycles, schedule)
    index = 9
    when = schedule.end(index) * 1e-12
    around = (waves["time"] > when - 300e-12) & (waves["time"] < when + 300e-12)
    waves["v(dout2_1)"][around] = VDD - waves["v(dout2_1)"][around]
    figures = count(waves, cycles, schedule)
    assert figures["errors"] == 1 and figures["errors_p2"] == 1


def test_a_late_dout_counts(cycles, schedule):
    # port 1 reads word 14 in cycle 16, after DOUT held 6 in cycle 14, so all four bits change
    index, port = 16, 1
    assert cycles[index].reads[port] is not None
    changed = cycles[index].expected[port] ^ cycles[index - 1].expected[port]
    assert changed
    figures = count(synthetic(cycles, schedule, late={(index, port): 50}), cycles, schedule)
    assert figures["errors"] == bin(changed).count("1") == figures[f"errors_p{port}"]


def test_a_dout_that_arrives_just_in_time_counts_no_error(cycles, schedule):
    figures = count(synthetic(cycles, schedule, late={(16, 1): -20}), cycles, schedule)
    assert figures["errors"] == 0


def test_an_idle_port_before_its_first_read_is_not_judged(cycles, schedule):
    first = {port: next(index for index, cycle in enumerate(cycles) if cycle.reads[port] is not None) for port in range(4)}
    print(f"first reads: {first}")
    assert max(first.values()) > 1
    for garbage in (0.0, 0.6, VDD):
        assert count(synthetic(cycles, schedule, garbage=garbage), cycles, schedule)["errors"] == 0


def test_an_idle_port_that_loses_its_value_counts(cycles, schedule):
    # port 0 is idle in cycle 8 and must hold what it read in cycle 7
    index = 8
    assert cycles[index].reads[0] is None and cycles[index].expected[0] is not None
    waves = synthetic(cycles, schedule)
    inside = (waves["time"] > schedule.wordline(index) * 1e-12) & (waves["time"] < schedule.end(index + 1) * 1e-12)
    waves["v(dout0_0)"][inside] = VDD - waves["v(dout0_0)"][inside]
    assert count(waves, cycles, schedule)["errors_p0"] >= 1


@pytest.mark.parametrize("expected, level, wrong", [(1, 0.9 * VDD - 0.001, True), (1, 0.9 * VDD + 0.001, False),
                                                    (0, 0.1 * VDD + 0.001, True), (0, 0.1 * VDD - 0.001, False)])
def test_a_level_just_past_the_band_counts(cycles, schedule, expected, level, wrong):
    index, port = 10, 0
    bit = next(bit for bit in range(4) if (cycles[index].expected[port] >> bit & 1) == expected)
    waves = synthetic(cycles, schedule)
    when = schedule.end(index) * 1e-12
    around = (waves["time"] > when - 300e-12) & (waves["time"] < when + 300e-12)
    waves[f"v(dout{port}_{bit})"][around] = level
    assert count(waves, cycles, schedule)["errors"] == int(wrong)


@pytest.mark.parametrize("first, second", [(0.03, 0.05), (0.05, 0.03)])
def test_worst_level_is_the_farthest_in_either_order(cycles, schedule, first, second):
    waves = synthetic(cycles, schedule)
    for (port, bit, index), offset in zip(((0, 0, 9), (1, 2, 11)), (first, second)):
        when = schedule.end(index) * 1e-12
        around = (waves["time"] > when - 300e-12) & (waves["time"] < when + 300e-12)
        high = cycles[index].expected[port] >> bit & 1
        waves[f"v(dout{port}_{bit})"][around] = VDD - offset if high else offset
    assert count(waves, cycles, schedule)["worst_level_mv"] == pytest.approx(50.0)


def test_a_pattern_that_judges_nothing_fails(cycles, schedule):
    idle = [pattern.Cycle(cycle.writes, (None,) * 4, (None,) * 4) for cycle in cycles]
    with pytest.raises(read_bench.ReadError, match="judges no DOUT"):
        count(synthetic(cycles, schedule), idle, schedule)


def test_a_run_that_stops_before_the_last_cycle_ends_fails(cycles, schedule):
    waves = synthetic(cycles, schedule)
    short = waves["time"] < schedule.end(len(cycles) - 2) * 1e-12
    with pytest.raises(read_bench.ReadError, match="outside the run"):
        count({name: values[short] for name, values in waves.items()}, cycles, schedule)


# Waveform files

def test_waveforms_round_trip(tmp_path, tile_design, cycles, schedule):
    names = pattern_bench.vectors(tile_design)
    wrdata.write(tmp_path / "pattern.txt", synthetic(cycles, schedule), names)
    waves = read_bench.read_waveforms(tmp_path / "pattern.txt", names)
    assert count(waves, cycles, schedule)["errors"] == 0


def test_a_missing_waveform_file_fails(tmp_path, tile_design):
    with pytest.raises(read_bench.ReadError, match="not written"):
        read_bench.read_waveforms(tmp_path / "pattern.txt", pattern_bench.vectors(tile_design))


def test_a_waveform_file_without_a_dout_fails(tmp_path, tile_design, cycles, schedule):
    names = pattern_bench.vectors(tile_design)
    wrdata.write(tmp_path / "pattern.txt", synthetic(cycles, schedule), names[1:])
    with pytest.raises(read_bench.ReadError, match="not the deck's vectors"):
        read_bench.read_waveforms(tmp_path / "pattern.txt", names)


def test_a_garbled_waveform_value_fails(tmp_path, tile_design, cycles, schedule):
    names = pattern_bench.vectors(tile_design)
    wrdata.write(tmp_path / "pattern.txt", synthetic(cycles, schedule), names)
    text = (tmp_path / "pattern.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "pattern.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(read_bench.ReadError):
        read_bench.read_waveforms(tmp_path / "pattern.txt", names)


def test_outside_signoff_a_missing_setting_fails(capsys, monkeypatch):
    for key in ("DIR", "HEADER", "NETLIST", "CAP", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{key}", raising=False)
    assert pattern_bench.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_a_garbled_vector_file_stops_the_bench(tmp_path, capsys):
    (tmp_path / "pattern.vec").write_text("0 0=0 1=1 - - - -\n")
    assert pattern_bench.main(["--vectors", str(tmp_path / "pattern.vec"), "--write", str(tmp_path / "deck.sp")]) == 1
    assert "fields" in capsys.readouterr().err


# Drivers and the write-bitline rule

def edges(source):
    """[(start, end)] in ps of each edge of a PWL input"""
    points = [(int(time), level) for time, level in re.findall(r"(\d+)p (\{vdd\}|0)", source)]
    return [(first[0], second[0]) for first, second in zip(points, points[1:]) if first[1] != second[1]]


@pytest.fixture(scope="module")
def drivers(tile_design, cycles, schedule):
    found = pattern_bench.write_drivers(tile_design, cycles, schedule) + read_bench.pin_drivers(tile_design, schedule, [cycle.reads for cycle in cycles])
    return {driver["pin"]: driver for driver in found}


def test_every_input_pin_is_driven_once(tile_design, drivers):
    inputs = [pin for pin in netlist.tile_ports(tile_design) if not pin.startswith("DOUT") and pin not in ("VDD", "VSS")]
    assert sorted(drivers) == sorted(inputs)


def test_write_bitlines_change_only_while_every_port_precharges(drivers, cycles, schedule):
    moved = 0
    for pin, driver in drivers.items():
        if not pin.startswith("WBL"):
            continue
        for start, end in edges(driver["input"]):
            cycle = (start - schedule.first_cycle_ps) // schedule.period_ps
            # the driver's output follows within a few tens of ps, well inside the phase
            assert schedule.start(cycle) + 100 <= start and end + 500 <= schedule.precharge_end(cycle), pin
            moved += 1
    print(f"{moved} write-bitline edges")
    assert moved > 0


def test_write_wordlines_pulse_in_the_evaluate_phase_of_their_write(drivers, cycles, schedule):
    for pin, driver in drivers.items():
        match = re.fullmatch(r"WWLB?(\d)_(\d+)", pin)
        if not match:
            continue
        port, word = int(match[1]), int(match[2])
        written = [index for index, cycle in enumerate(cycles) if cycle.writes[port] and cycle.writes[port][0] == word]
        found = edges(driver["input"])
        assert len(found) == 2 * len(written), pin
        for index, (rise, fall) in zip(written, zip(found[::2], found[1::2])):
            assert rise[0] >= schedule.precharge_end(index) and fall[1] <= schedule.end(index) - 100, pin


def test_an_idle_port_stays_precharged_with_se_low(drivers, cycles, schedule):
    for port in range(4):
        reading = [index for index, cycle in enumerate(cycles) if cycle.reads[port] is not None]
        for role in ("PCHB", "SE"):
            pulses = edges(drivers[f"{role}{port}"]["input"])[::2]
            starts = [(pulse[0] - schedule.first_cycle_ps) // schedule.period_ps for pulse in pulses]
            assert starts == reading, f"{role}{port}"


def test_each_read_wordline_pulses_for_its_reads(drivers, cycles):
    for port in range(4):
        for word in range(16):
            reads = sum(cycle.reads[port] == word for cycle in cycles)
            assert len(edges(drivers[f"RWL{port}_{word}"]["input"])) == 2 * reads


def test_the_committed_deck_is_rendered_from_the_vectors(tile_design):
    assert (ROOT / "benches" / "pattern.sp").read_text() == pattern_bench.render(tile_design)


# Recorded runs

# Each file keeps the header, the first row and the two rows around the end of every cycle of pattern.txt from
# `signoff run` at tt, on the clean tile and under the shared_sense_enable fault, so the counter reads the same
# levels there as in the whole file.
CASES = ROOT / "tests" / "cases"


def recorded(name, tile_design):
    return read_bench.read_waveforms(CASES / name, pattern_bench.vectors(tile_design))


def word_at(waves, schedule, port, index):
    """DOUT of a port at the end of a cycle, read at half the supply as a number"""
    levels = [read_bench.value_at(waves["time"], waves[f"v(dout{port}_{bit})"], schedule.end(index) * 1e-12) for bit in range(4)]
    return sum(1 << bit for bit, level in enumerate(levels) if level > VDD / 2)


def test_the_clean_tile_at_tt_reads_the_vector_file(tile_design, cycles, schedule):
    waves = recorded("pattern_tt.txt", tile_design)
    figures = count(waves, cycles, schedule)
    print(figures)
    assert figures["errors"] == 0 and figures["judged"] == 264

    # cycle 9 of benches/pattern.vec reads words 15, 1, 0 and 14 after their complements were written: f e f e
    assert [word_at(waves, schedule, port, 9) for port in range(4)] == [0xF, 0xE, 0xF, 0xE]


def test_shared_sense_enable_at_tt_counts_what_sign_off_printed(tile_design, cycles, schedule):
    figures = count(recorded("pattern_shared_sense_enable_tt.txt", tile_design), cycles, schedule)
    print(figures)
    assert (figures["errors"], *[figures[f"errors_p{port}"] for port in range(4)]) == (51, 10, 15, 14, 12)


def test_shared_sense_enable_errors_of_an_idle_port_zero_match_the_hand_count(tile_design, cycles, schedule):
    # With port 0 idle in cycle 16, SE0 stays low and the amplifiers of ports 1 to 3 never fire, so each holds its
    # cycle-15 value, and each bit in which that differs from the expected word is one error.
    waves = recorded("pattern_shared_sense_enable_tt.txt", tile_design)
    index = 16
    assert cycles[index].reads[0] is None
    held = [word_at(waves, schedule, port, index - 1) for port in range(1, 4)]
    assert [word_at(waves, schedule, port, index) for port in range(1, 4)] == held
    hand = sum(bin(value ^ cycles[index].expected[port]).count("1") for port, value in zip(range(1, 4), held))
    only = [pattern.Cycle(cycle.writes, cycle.reads, cycle.expected if number == index else (None,) * 4)
            for number, cycle in enumerate(cycles)]
    only[index] = pattern.Cycle(cycles[index].writes, cycles[index].reads, (None, *cycles[index].expected[1:]))
    print(f"held {held}, expected {cycles[index].expected[1:]}, hand count {hand}")
    assert hand == 5
    assert count(waves, only, schedule)["errors"] == hand


# Excursion of a held DOUT

def glitch(waves, schedule, port, bit, index, size, cycles):
    """Move a DOUT toward the other rail by size for 100 ps in the middle of a cycle"""
    middle = (schedule.start(index) + schedule.period_ps // 2) * 1e-12
    around = (waves["time"] > middle - 50e-12) & (waves["time"] < middle + 50e-12)
    high = cycles[index].expected[port] >> bit & 1
    waves[f"v(dout{port}_{bit})"][around] = VDD - size if high else size


def test_an_idle_glitch_sets_the_excursion_and_no_error(cycles, schedule):
    # port 0 idles in cycle 8
    waves = synthetic(cycles, schedule)
    glitch(waves, schedule, 0, 1, 8, 0.3, cycles)
    figures = count(waves, cycles, schedule)
    assert figures["errors"] == 0
    assert figures["idle_excursion_mv"] == pytest.approx(300.0)


@pytest.mark.parametrize("first, second", [(0.02, 0.04), (0.04, 0.02)])
def test_the_excursion_is_the_largest_in_either_order(cycles, schedule, first, second):
    # port 0 idles in cycle 8 and port 2 in cycle 12
    assert cycles[8].reads[0] is None and cycles[12].reads[2] is None
    waves = synthetic(cycles, schedule)
    glitch(waves, schedule, 0, 0, 8, first, cycles)
    glitch(waves, schedule, 2, 3, 12, second, cycles)
    assert count(waves, cycles, schedule)["idle_excursion_mv"] == pytest.approx(40.0)


def test_a_reading_port_sets_no_excursion(cycles, schedule):
    # port 0 reads in cycle 9, where its DOUT may move
    assert cycles[9].reads[0] is not None
    waves = synthetic(cycles, schedule)
    glitch(waves, schedule, 0, 0, 9, 0.5, cycles)
    assert count(waves, cycles, schedule)["idle_excursion_mv"] == pytest.approx(0.0)


def test_the_clean_tile_at_tt_holds_its_idle_douts(tile_design, cycles, schedule):
    # the recorded rows are only those around each cycle's end, where the whole run gave 15.9 mV
    figures = count(recorded("pattern_tt.txt", tile_design), cycles, schedule)
    print(f"idle excursion {figures['idle_excursion_mv']:.2f} mV")
    assert figures["idle_excursion_mv"] < 15.9 + 0.01
