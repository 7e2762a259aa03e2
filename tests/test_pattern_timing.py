"""Edges of the write-and-read pattern"""

import math

import numpy as np
import pytest

from toksar import design, pattern
from toksar.benches import pattern as pattern_bench, read as read_bench
from toksar.studies import pattern_timing

import wrdata

VDD = 1.2
CASES = design.ROOT / "tests" / "cases"
READ_FIGURES = CASES / "read_tt.txt"


def ramp(time, start_ps, length_ps, rising):
    """A linear edge between the rails"""
    fraction = np.clip((time - start_ps * 1e-12) / (length_ps * 1e-12), 0.0, 1.0)
    return VDD * (fraction if rising else 1.0 - fraction)


def synthetic(cycles, schedule, rise_ps=200, delay_ps=500, rises=None, delays=None):
    """Waveforms in which SE rises linearly over rise_ps from the wordline 300 ps on in every cycle that its port
    reads, and each DOUT moves to its expected level with a 20 ps edge centred delay_ps after SE's middle. rises maps
    (cycle, port) and delays (cycle, port, bit) to other values; a delay of None holds the DOUT."""
    rises, delays = rises or {}, delays or {}
    time = np.arange(0, schedule.stop_ps + 200, 5) * 1e-12
    waves = {"time": time}
    for port in range(pattern.READ_PORTS):
        se = np.zeros(len(time))
        douts = [np.zeros(len(time)) for _ in range(4)]
        for index, cycle in enumerate(cycles):
            if cycle.reads[port] is None:
                continue
            start, end = schedule.wordline(index) + 300, schedule.end(index)
            length = rises.get((index, port), rise_ps)
            inside = (time >= schedule.start(index) * 1e-12) & (time < end * 1e-12)
            se[inside] = ramp(time, start, length, True)[inside]
            for bit in range(4):
                delay = delays.get((index, port, bit), delay_ps)
                if delay is None:
                    continue
                begin = (start + length / 2 + delay - 10) * 1e-12
                after = time >= begin
                held = douts[bit][np.searchsorted(time, begin) - 1]
                target = VDD * (cycle.expected[port] >> bit & 1)
                douts[bit][after] = held + (target - held) * np.clip((time[after] - begin) / 20e-12, 0.0, 1.0)
        waves[f"v(se{port})"] = se
        for bit in range(4):
            waves[f"v(dout{port}_{bit})"] = douts[bit]
    return waves


def timing(waves, cycles, schedule, ports=range(4)):
    return pattern_timing.port_timing(waves, cycles, schedule, VDD, 4, ports)


def test_synthetic_edges_give_their_own_times(cycles, schedule):
    figures = timing(synthetic(cycles, schedule), cycles, schedule)
    print(figures)
    for port in range(4):
        assert figures[port]["se_rise_ps"] == pytest.approx(0.8 * 200, abs=0.5)
        assert figures[port]["rise_after_se_ps"] == pytest.approx(500, abs=0.5)
        assert figures[port]["fall_after_se_ps"] == pytest.approx(500, abs=0.5)
        assert figures[port]["missed"] == 0

    # SE's middle is 400 ps after the wordline, 1.9 ns before the cycle end
    assert schedule.end(6) - schedule.wordline(6) == 1900
    assert figures[0]["slack_ps"] == pytest.approx(1900 - 400 - 500, abs=0.5)


def test_port_zero_changes_match_the_hand_count(cycles, schedule):
    # benches/pattern.vec, port 0 from its first read: 0 5 7 7 a d (idle) f e b 9 9 4 3 (idle) 1
    hand = 2 + 1 + 0 + 3 + 3 + 1 + 1 + 2 + 1 + 0 + 3 + 3 + 1
    assert timing(synthetic(cycles, schedule), cycles, schedule)[0]["changes"] == hand == 21


def test_a_rise_and_a_fall_are_timed_apart(cycles, schedule):
    # port 0 goes from 7 to a in cycle 6: bits 0 and 2 fall and bit 3 rises
    assert (cycles[5].expected[0], cycles[6].expected[0]) == (0x7, 0xA)
    waves = synthetic(cycles, schedule, delays={(6, 0, 0): 800, (6, 0, 3): 650})
    figures = timing(waves, cycles, schedule)[0]
    assert figures["fall_after_se_ps"] == pytest.approx(800, abs=0.5)
    assert figures["rise_after_se_ps"] == pytest.approx(650, abs=0.5)


@pytest.mark.parametrize("first, second", [(300, 400), (400, 300)])
def test_the_slowest_se_rise_wins_in_either_order(cycles, schedule, first, second):
    # port 1 reads in cycles 1 and 3
    waves = synthetic(cycles, schedule, rises={(1, 1): first, (3, 1): second})
    assert timing(waves, cycles, schedule)[1]["se_rise_ps"] == pytest.approx(0.8 * 400, abs=0.5)


@pytest.mark.parametrize("first, second", [(600, 700), (700, 600)])
def test_the_latest_dout_wins_in_either_order(cycles, schedule, first, second):
    # bits 0 and 2 of port 0 fall in cycle 6
    waves = synthetic(cycles, schedule, delays={(6, 0, 0): first, (6, 0, 2): second})
    assert timing(waves, cycles, schedule)[0]["fall_after_se_ps"] == pytest.approx(700, abs=0.5)


@pytest.mark.parametrize("first, second", [(600, 900), (900, 600)])
def test_the_least_slack_wins_in_either_order(cycles, schedule, first, second):
    # port 3 changes bits in cycles 3 and 5
    assert cycles[3].expected[3] != cycles[2].expected[3] and cycles[5].expected[3] != cycles[4].expected[3]
    changed = [next(bit for bit in range(4) if (cycles[index].expected[3] ^ cycles[index - 1].expected[3]) >> bit & 1)
               for index in (3, 5)]
    waves = synthetic(cycles, schedule, delays={(3, 3, changed[0]): first, (5, 3, changed[1]): second})
    assert timing(waves, cycles, schedule)[3]["slack_ps"] == pytest.approx(1900 - 400 - 900, abs=0.5)


@pytest.mark.parametrize("delay, missed", [(None, 1), (10_000, 1), (0.5, 0)])
def test_a_dout_that_does_not_change_by_the_cycle_end_is_missed(cycles, schedule, delay, missed):
    waves = synthetic(cycles, schedule, delays={(6, 0, 3): delay})
    figures = timing(waves, cycles, schedule)[0]
    assert figures["missed"] == missed and figures["changes"] == 21


def test_a_dout_just_before_the_cycle_end_is_timed_and_just_after_is_missed(cycles, schedule):
    # SE's middle is 400 ps after the wordline starts, and the DOUT edge is 20 ps long
    room = schedule.end(6) - (schedule.wordline(6) + 300 + 100)
    for delay, missed, slack in ((room - 11, 0, 11), (room + 1, 1, None)):
        figures = timing(synthetic(cycles, schedule, delays={(6, 0, 3): delay}), cycles, schedule)[0]
        assert figures["missed"] == missed
        if slack is not None:
            assert figures["slack_ps"] == pytest.approx(slack, abs=0.5)


def test_an_se_that_stops_short_of_ninety_percent_is_not_reached(cycles, schedule):
    waves = synthetic(cycles, schedule)
    waves["v(se2)"] = np.minimum(waves["v(se2)"], 0.85 * VDD)
    figures = timing(waves, cycles, schedule)
    assert math.isinf(figures[2]["se_rise_ps"])
    assert "not reached" in "\n".join(pattern_timing.report("case", figures))


def test_a_read_without_se_fails(cycles, schedule):
    waves = synthetic(cycles, schedule)
    waves["v(se3)"] = np.zeros(len(waves["time"]))
    with pytest.raises(read_bench.ReadError, match="rising edge"):
        timing(waves, cycles, schedule)


def test_a_port_that_never_reads_fails(cycles, schedule):
    idle = [pattern.Cycle(cycle.writes, (*cycle.reads[:2], None, *cycle.reads[3:]), cycle.expected) for cycle in cycles]
    with pytest.raises(read_bench.ReadError, match="port 2"):
        timing(synthetic(cycles, schedule), idle, schedule)


# Crossings of two runs

def test_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.2, 1.2, 0.0])
    assert read_bench.crossings(time, values, 0.3) == [(0.25, True), (2.75, False)]


@pytest.mark.parametrize("first, second", [(1e-12, 3e-12), (3e-12, 1e-12)])
def test_the_largest_shift_wins_in_either_order(first, second):
    time = np.linspace(0, 1e-9, 1001)
    base = {"time": time, "v(a)": ramp(time, 300, 20, True), "v(b)": ramp(time, 500, 20, False)}
    moved = {"time": time, "v(a)": ramp(time, 300 + first * 1e12, 20, True),
             "v(b)": ramp(time, 500 + second * 1e12, 20, False)}
    shift, where = pattern_timing.largest_shift(base, moved, VDD)
    assert shift == pytest.approx(3.0, abs=0.01)
    assert where == ("v(b)" if second > first else "v(a)")


def test_a_different_crossing_count_fails():
    time = np.linspace(0, 1e-9, 101)
    base = {"time": time, "v(a)": ramp(time, 300, 20, True)}
    held = {"time": time, "v(a)": np.zeros(len(time))}
    with pytest.raises(read_bench.ReadError, match="crosses 1 times in one run and 0"):
        pattern_timing.largest_shift(base, held, VDD)


def test_crossings_before_a_start_are_not_compared():
    # one run's DOUT drifts through half the supply before its port's first read ends, the other's does not
    time = np.linspace(0, 1e-9, 1001)
    drifted = {"time": time, "v(a)": ramp(time, 700, 20, True) - ramp(time, 100, 20, True) + VDD}
    held = {"time": time, "v(a)": ramp(time, 702, 20, True)}
    assert pattern_timing.largest_shift(drifted, held, VDD, {"v(a)": 500e-12}) == (pytest.approx(2.0, abs=0.01), "v(a)")
    with pytest.raises(read_bench.ReadError, match="crosses 2 times in one run and 1"):
        pattern_timing.largest_shift(drifted, held, VDD)


def test_douts_are_compared_from_the_end_of_their_ports_first_read(cycles, schedule):
    # benches/pattern.vec: port 1 first reads in cycle 1 and ports 0 and 3 in cycle 2
    starts = pattern_timing.defined_from(cycles, schedule, 4)
    assert starts["v(dout1_2)"] == pytest.approx(schedule.end(1) * 1e-12)
    assert starts["v(dout0_0)"] == starts["v(dout3_3)"] == pytest.approx(schedule.end(2) * 1e-12)
    assert "v(se0)" not in starts and len(starts) == 16


def test_a_waveform_missing_from_the_second_run_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(read_bench.ReadError, match="missing"):
        pattern_timing.largest_shift({"time": time, "v(a)": time}, {"time": time}, VDD)


# Command line

def test_measuring_written_waveforms_prints_every_port(tmp_path, capsys, tile_design, cycles, schedule):
    path = wrdata.write(tmp_path / "pattern.txt", synthetic(cycles, schedule), pattern_bench.vectors(tile_design))
    assert pattern_timing.main(["--corner", "tt", "--waveforms", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 4 + 1 and lines[2].split()[:5] == ["0", "160", "500", "500", "1000"]
    assert "counts 0 errors in 264 judged values" in lines[-1]


def test_a_missing_waveform_file_fails(tmp_path, capsys):
    assert pattern_timing.main(["--corner", "tt", "--waveforms", str(tmp_path / "pattern.txt")]) == 1
    assert "was not written" in capsys.readouterr().err


def test_a_garbled_waveform_file_fails(tmp_path, capsys, tile_design, cycles, schedule):
    path = wrdata.write(tmp_path / "pattern.txt", synthetic(cycles, schedule), pattern_bench.vectors(tile_design))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert pattern_timing.main(["--corner", "tt", "--waveforms", str(path)]) == 1
    assert "pattern timing" in capsys.readouterr().err


def test_an_unknown_corner_fails(tmp_path, capsys, tile_design, cycles, schedule):
    path = wrdata.write(tmp_path / "pattern.txt", synthetic(cycles, schedule), pattern_bench.vectors(tile_design))
    assert pattern_timing.main(["--corner", "zz_cold", "--waveforms", str(path)]) == 1
    assert "not in the limits file" in capsys.readouterr().err


# Recorded run against the read testbench

# The file keeps time, port 0's DOUTs and SE0 of pattern.txt from `signoff run` at tt on the clean tile, from 100 ps
# before the wordline of cycle 6 to the cycle's end, where port 0 goes from 7 to a.
def test_port_zero_at_tt_matches_the_read_testbench(tile_design, cycles, schedule):
    names = [f"v(dout0_{bit})" for bit in range(4)] + ["v(se0)"]
    waves = read_bench.read_waveforms(CASES / "pattern_port0_cycle6_tt.txt", names)
    only = [pattern.Cycle(cycle.writes, (None,) * 4, (None,) * 4) for cycle in cycles[:7]]
    only[5] = pattern.Cycle(cycles[5].writes, (None,) * 4, (cycles[5].expected[0], None, None, None))
    only[6] = pattern.Cycle(cycles[6].writes, (cycles[6].reads[0], None, None, None), (cycles[6].expected[0], None, None, None))
    figures = pattern_timing.port_timing(waves, only, schedule, VDD, 4, ports=(0,))[0]

    # the read testbench reads Q=0 as a rising DOUT and Q=1 as a falling one, timed from RWL
    read = dict(line.split(" = ") for line in READ_FIGURES.read_text().splitlines())
    rise = (float(read["access_p0d0"]) - float(read["se_delay_p0"])) * 1000
    fall = (float(read["access_p0d1"]) - float(read["se_delay_p0"])) * 1000
    print(f"pattern: rise {figures['rise_after_se_ps']:.0f} ps, fall {figures['fall_after_se_ps']:.0f} ps; "
          f"read testbench: rise {rise:.0f} ps, fall {fall:.0f} ps")
    assert figures["changes"] == 3 and figures["missed"] == 0
    assert figures["rise_after_se_ps"] == pytest.approx(rise, rel=0.1)
    assert figures["fall_after_se_ps"] == pytest.approx(fall, rel=0.1)


# The second file is cut the same way from the run under the shared_sense_enable fault, in which SE0 drives all
# sixteen amplifiers.
def test_shared_sense_enable_slows_se_zero_by_its_load(schedule):
    names = [f"v(dout0_{bit})" for bit in range(4)] + ["v(se0)"]
    rises = []
    for name in ("pattern_port0_cycle6_tt.txt", "pattern_shared_sense_enable_port0_cycle6_tt.txt"):
        waves = read_bench.read_waveforms(CASES / name, names)
        only = [pattern.Cycle(None, (None,) * 4, (None,) * 4)] * 6 + [pattern.Cycle(None, (10, None, None, None), (0xA, None, None, None))]
        rises.append(pattern_timing.port_timing(waves, only, schedule, VDD, 4, ports=(0,))[0]["se_rise_ps"])

    # SE0's wiring from toksar.coupling on each run's extracted netlist, and the gates of each amplifier on SE:
    # two nfet fingers of 1.0 x 0.15 um and four pfets of 0.6 x 0.35 um at 8.32 fF/um2 (4.15 nm of oxide)
    gates = (2 * 1.0 * 0.15 + 4 * 0.6 * 0.35) * 8.32
    hand = (91.56 + 16 * gates) / (22.35 + 4 * gates)
    print(f"SE0 rise {rises[0]:.0f} ps clean, {rises[1]:.0f} ps faulted, ratio {rises[1] / rises[0]:.2f}, hand {hand:.2f}")
    assert rises[1] / rises[0] == pytest.approx(hand, rel=0.15)
