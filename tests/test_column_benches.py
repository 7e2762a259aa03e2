"""Write and leakage testbenches on cells whose answer is known by hand"""

import math

import pytest

from toksar import corners, design as sizes, netlist, spice
from toksar.benches import cell as cell_bench, decks
from toksar.studies import leakage

TT = corners.by_name("tt")
PORTS = "WBL0 WBL1 WWL0 WWL1 WWLB0 WWLB1 RWL0 RWL1 RWL2 RWL3 RBL0 RBL1 RBL2 RBL3 VDD VSS"
STORAGE = 1e-15


def switched_cell(resistances, threshold=0.6):
    """A cell whose S charges from WBLn through a switch of resistance resistances[n] closed by WWLn, with Q = VDD - S"""
    lines = [f".subckt switched {PORTS}"]
    for port, resistance in enumerate(resistances):
        lines += [f"S{port} WBL{port} s WWL{port} VSS wsw{port}",
                  f".model wsw{port} sw vt={threshold} vh=0.001 ron={resistance} roff=1e15"]
    lines += [f"CS s VSS {STORAGE}", "BQ qi VSS v = v(VDD) - v(s)", "RQ qi q 1", "CQ q VSS 1e-18", ".ends switched"]
    return "\n".join(lines) + "\n"


def hand_write_time(resistance):
    """S from 0 to 90% through the switch, which closes at WWL 50%, in ps"""
    return resistance * STORAGE * math.log(10) * 1e12


def test_write_time_is_the_slower_port_in_both_orders(tmp_path):
    slow, fast = 200e3, 100e3
    cells = [switched_cell((fast, slow)), switched_cell((slow, fast))]
    results = spice.evaluate_one(cell_bench.ColumnWrite(), cells, TT, tmp_path, workers=1)
    for result in results:
        print(result.figures)
        assert result.feasible, result.reason
        assert result.figures["write_time"] == pytest.approx(hand_write_time(slow), rel=0.02)
    assert results[0].figures["write_time_p0d1"] == pytest.approx(hand_write_time(fast), rel=0.02)
    assert results[1].figures["write_time_p1d1"] == pytest.approx(hand_write_time(fast), rel=0.02)
    assert results[0].figures["write_time_p1d0"] == pytest.approx(hand_write_time(slow), rel=0.02)

    # a write 1 takes C V^2 from the driver's supply and a write 0 takes nothing
    for result in results:
        assert result.figures["write_energy"] == pytest.approx(STORAGE * 1.2 ** 2 * 1e15, rel=0.05)
        assert abs(result.figures["write_energy_p0d0"]) < 0.05


def coupled_cell(coupling):
    """The switched cell of 100 kOhm on both ports, with a capacitor between its two write bitlines"""
    return switched_cell((100e3, 100e3)).replace(".ends switched", f"CC WBL0 WBL1 {coupling}\n.ends switched")


def test_idle_bitline_against_the_data_slows_every_write(tmp_path):
    # 16 cells of 10 fF between the bitlines keep the written bitline moving when WWL rises, because the idle
    # bitline switches the other way; an idle bitline that switched the same way would leave the coupling uncharged
    # and the write as fast as without it
    results = spice.evaluate_one(cell_bench.ColumnWrite(), [switched_cell((100e3, 100e3)), coupled_cell(10e-15)],
                                 TT, tmp_path, workers=1)
    plain, coupled = (result.figures for result in results)
    print(plain, coupled, sep="\n")
    assert all(result.feasible for result in results)
    for column in ("p0d1", "p0d0", "p1d1", "p1d0"):
        assert coupled[f"write_time_{column}"] > plain[f"write_time_{column}"] + 20
    # the written bitline is still rising when WWL does, and its driver draws much of its charge after that; for a
    # write of 0 the idle bitline rises as late, but its driver's supply is not counted, so under 2% of that is drawn
    for port in (0, 1):
        assert coupled[f"write_energy_p{port}d1"] > 50
        assert abs(coupled[f"write_energy_p{port}d0"]) < 0.02 * coupled[f"write_energy_p{port}d1"]


def test_idle_bitline_starts_at_the_written_value():
    text = cell_bench.ColumnWrite().render([("cell", PORTS.split(), "", "")], "cell")
    # port 0 writes 1: its driver's input falls and the idle port's driver's input rises, so WBL1 falls
    assert "vdin_c0p0d1 din_c0p0d1 0 pwl(0 {vdd} 50p {vdd} 100p 0)" in text
    assert "vidle_c0p0d1 idle_c0p0d1 0 pwl(0 0 50p 0 100p {vdd})" in text
    assert "xdrv1_c0p0d1 idle_c0p0d1 wbl1_c0p0d1 vdrvidle_c0p0d1 0 wbl_driver" in text
    # port 1 writes 0: WBL1 falls and WBL0 rises
    assert "vdin_c0p1d0 din_c0p1d0 0 pwl(0 0 50p 0 100p {vdd})" in text
    assert "vidle_c0p1d0 idle_c0p1d0 0 pwl(0 {vdd} 50p {vdd} 100p 0)" in text
    assert "xdrv0_c0p1d0 idle_c0p1d0 wbl0_c0p1d0 vdrvidle_c0p1d0 0 wbl_driver" in text


def test_write_that_never_flips_prints_the_window(tmp_path):
    bench = cell_bench.ColumnWrite()
    results = spice.evaluate_one(bench, [switched_cell((100e3, 100e3), threshold=5)], TT, tmp_path, workers=1)
    print(results[0])
    assert results[0].feasible, results[0].reason
    assert results[0].figures["write_time"] == pytest.approx(bench.window_ps)


def test_column_write_needs_its_printed_figures():
    run = spice.Run("unused", "", {"write_time_0": 300.0}, [])
    with pytest.raises(spice.MissingFigure, match="write_energy_0"):
        cell_bench.ColumnWrite().figures(run, 0, None)
    with pytest.raises(ValueError, match="no write bitline"):
        cell_bench.ColumnWrite().render([("odd", ["RWL0", "RBL0", "VDD", "VSS"], "", "")], "odd")
    with pytest.raises(ValueError, match="port XYZ"):
        cell_bench.ColumnWrite().render([("odd", ["WBL0", "XYZ", "VDD", "VSS"], "", "")], "odd")


def resistor_cell(wbl_to_ground, vdd_to_wbl, vdd_to_ground=1e9):
    """A cell that leaks through resistors, with S and Q held by the deck's node set"""
    return "\n".join([f".subckt resistors {PORTS}", f"R1 VDD VSS {vdd_to_ground}", f"R2 WBL0 VSS {wbl_to_ground}",
                      f"R3 VDD WBL1 {vdd_to_wbl}", "RS s VSS 1e15", "RQ q VSS 1e15", ".ends resistors"]) + "\n"


def test_leakage_takes_the_larger_state_in_both_orders(tmp_path):
    # with S low, WBL sits at the supply and R2 draws; with S high, WBL is at 0 V and R3 draws from VDD,
    # while the bitline source only returns that current and adds nothing
    supply = 1.2
    low_larger = resistor_cell(1e9, 4e9)
    high_larger = resistor_cell(4e9, 1e9)
    results = spice.evaluate_one(cell_bench.Leakage(), [low_larger, high_larger], TT, tmp_path, workers=1)
    expected = [(supply / 1e9 + supply / 4e9, supply / 1e9 + supply / 1e9), (supply / 1e9 + supply / 1e9, supply / 1e9 + supply / 4e9)]
    for result, (high, low) in zip(results, expected):
        print(result.figures)
        assert result.figures["leakage_s_high"] == pytest.approx(high * 1e12, rel=1e-3)
        assert result.figures["leakage_s_low"] == pytest.approx(low * 1e12, rel=1e-3)
        assert result.figures["leakage_per_bit"] == pytest.approx(max(high, low) * 1e12, rel=1e-3)


def test_leakage_needs_its_printed_figures():
    run = spice.Run("unused", "", {"leakage_per_bit_0": 5.0, "leakage_c0shigh": 5.0}, [])
    with pytest.raises(spice.MissingFigure, match="leakage_c0slow"):
        cell_bench.Leakage().figures(run, 0, None)


def test_committed_decks_are_the_rendered_ones(tmp_path):
    for path in decks.signoff_decks(tmp_path):
        committed = sizes.ROOT / "benches" / path.name
        print(f"comparing {committed.name} with a fresh render")
        assert committed.read_text() == path.read_text(), f"{committed.name} is stale; run python -m toksar.benches"


# Devices biased alone

def test_devices_alone_group_the_read_stacks():
    cell = netlist.render_cell(sizes.load())
    found = netlist.kit_devices(cell)
    grouped = leakage.groups(found, leakage.levels(True))
    names = {frozenset(found[index][0] for index in members) for members in grouped}
    print(sorted(sorted(members) for members in names))
    stacks = {frozenset({f"XR{port}S", f"XR{port}D"}) for port in range(4)}
    assert stacks <= names
    assert len(names - stacks) == 8 and all(len(members) == 1 for members in names - stacks)


def test_kit_devices_refuse_a_netlist_without_devices():
    with pytest.raises(netlist.NetlistError, match="no kit device"):
        netlist.kit_devices(".subckt empty A B\nR1 A B 1k\n.ends\n")


def test_leakage_bench_agrees_with_the_devices_alone(tmp_path):
    # the bench and the sum of off currents differ only by how far S and Q sit from the rails
    for label, (bench, alone, parts) in leakage.compare("tt", tmp_path).items():
        print(f"S {label}: bench {bench:.4g} pA, devices alone {alone:.4g} pA")
        assert bench == pytest.approx(alone, rel=0.05)
