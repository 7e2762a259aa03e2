"""Run-time figures of the extracted tile's transient"""

from pathlib import Path

import pytest

from toksar import design as sizes, netlist
from toksar.studies import tile_timing

LOG = Path(__file__).resolve().parent / "cases" / "tile_timing_klu.log"


def test_reads_the_recorded_run():
    figures = tile_timing.read(LOG.read_text(), [], "klu")
    print(figures)

    # elapsed 32.008 s, analysis 21.9053 s, transient 21.4056 s in the log
    assert figures["setup"] == pytest.approx(32.008 - 21.9053)
    assert figures["operating"] == pytest.approx(21.9053 - 21.4056)
    assert figures["transient"] == pytest.approx(21.4056)
    assert figures["memory"] == pytest.approx(981.148)
    assert figures["steps"] == 526
    assert figures["setup"] + figures["operating"] + figures["transient"] == pytest.approx(32.008)


@pytest.mark.parametrize("unit, megabytes", [("kB", 981.148 / 1024), ("GB", 981.148 * 1024), ("MB", 981.148)])
def test_memory_units(unit, megabytes):
    text = LOG.read_text().replace("Maximum ngspice program size =  981.148 MB.", f"Maximum ngspice program size =  981.148 {unit}.")
    print(unit, tile_timing.read(text, [], "klu")["memory"])
    assert tile_timing.read(text, [], "klu")["memory"] == pytest.approx(megabytes)


@pytest.mark.parametrize("line", ["Transient analysis time = 21.4056", "Total elapsed time (seconds) = 32.008",
                                  "Accepted timepoints = 526", "Maximum ngspice program size =  981.148 MB."])
def test_missing_figure_fails(line):
    text = LOG.read_text()
    assert line in text
    with pytest.raises(tile_timing.TimingError, match="no ") as raised:
        tile_timing.read(text.replace(line, ""), [], "klu")
    print(raised.value)


def test_garbled_figure_fails():
    text = LOG.read_text().replace("Transient analysis time = 21.4056", "Transient analysis time = 21.4x56")
    with pytest.raises(tile_timing.TimingError, match="transient") as raised:
        tile_timing.read(text, [], "klu")
    print(raised.value)


def test_failed_run_fails():
    with pytest.raises(tile_timing.TimingError, match="exited with status 1"):
        tile_timing.read(LOG.read_text(), ["ngspice exited with status 1"], "klu")
    with pytest.raises(tile_timing.TimingError, match="Timestep too small") as raised:
        tile_timing.read(LOG.read_text() + "\ndoAnalyses: TRAN:  Timestep too small\n", [], "klu")
    print(raised.value)


def test_deck_drives_every_input_once_and_leaves_outputs_open():
    design = sizes.load()
    text = tile_timing.deck(design, Path("tile.spice"), "klu")
    sources = [line.split() for line in text.splitlines() if line.startswith("v")]
    driven = [words[1] for words in sources]
    print(f"{len(driven)} sources")
    ports = netlist.tile_ports(design)
    inputs = [pin for pin in ports if not pin.startswith("DOUT")]
    assert sorted(driven) == sorted(inputs)
    assert ".options klu" in text and ".options sparse" not in text

    # precharge ends, then word 0 is read on every port and sensed
    by_pin = {words[1]: " ".join(words[3:]) for words in sources}
    for port in range(4):
        assert by_pin[f"PCHB{port}"].startswith("pulse(0 {vdd} 1n")
        assert by_pin[f"RWL{port}_0"].startswith("pulse(0 {vdd} 1.1n")
        assert by_pin[f"RWL{port}_1"] == "dc 0"
        assert by_pin[f"SE{port}"].startswith("pulse(0 {vdd} 1.7n")
    assert by_pin["WWLB0_3"] == "dc {vdd}" and by_pin["WWL0_3"] == "dc 0"
