"""Model header of the driver"""

import time
from pathlib import Path

import pytest

from toksar import corners, spice
from toksar.throughput import Chain

CASES = Path(__file__).parent / "cases" / "models"
LIBRARY = CASES / "sky130.lib.spice"
GARBLED = CASES / "garbled.lib.spice"
LOADS = [1, 4]


def test_section_keeps_parameters_and_continuous_fet_models_in_order():
    lines = spice.model_lines("tt", LIBRARY)
    assert lines == [".param MC_MM_SWITCH=0", ".param corner_factor=1",
                     f'.include "{CASES / "continuous" / "parameters_fet_tt.spice"}"',
                     f'.include "{CASES / "continuous" / "parameters_res_nom.spice"}"',
                     f'.include "{CASES / "continuous" / "models_global.spice"}"',
                     f'.include "{CASES / "continuous" / "models_fet.spice"}"']


def test_mismatch_section_keeps_its_switch_and_continuation():
    lines = spice.model_lines("TT_MM", LIBRARY)
    assert lines[:2] == [".param MC_MM_SWITCH=1", "+ mismatch_factor=1"]
    assert len(lines) == 5


@pytest.mark.parametrize("section, message", [
    ("lost", "includes continuous/parameters_fet_lost.spice, which is missing"),
    ("lost_legacy", "includes corners/lost.spice, which is missing"),
    ("discrete", "includes no continuous/models_fet.spice"),
    ("nokit", "has no section nokit"),
])
def test_broken_section_fails(section, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.model_lines(section, LIBRARY)


@pytest.mark.parametrize("section, message", [
    ("typo", r"cannot read '\.inclde"),
    ("bare", r"cannot read '\.include'"),
    ("quote", "cannot read '.include \"continuous"),
    ("continued", r"cannot read '\+ continuous"),
    ("misnamed", r"ends with '\.endl typo'"),
    ("cut", r"'\.lib after' opens inside section cut"),
    ("tail", r"section tail has no \.endl"),
])
def test_garbled_library_fails(section, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.model_lines(section, GARBLED)


def test_unreadable_library_fails(tmp_path):
    binary = tmp_path / "sky130.lib.spice"
    binary.write_bytes(b".lib tt\n\xff\xfe\x00\n.endl tt\n")
    with pytest.raises(spice.SimulationError, match="cannot read the model library"):
        spice.model_lines("tt", binary)
    with pytest.raises(spice.SimulationError, match="cannot read the model library"):
        spice.model_lines("tt", tmp_path / "absent.lib.spice")


def test_unknown_models_fail(tmp_path):
    with pytest.raises(ValueError, match="models must be one of"):
        spice.header(corners.by_name("tt"), models="nokit")
    with pytest.raises(ValueError, match="models must be one of"):
        spice.evaluate(Chain(), LOADS, ["tt"], tmp_path, models="nokit")


def test_kit_sections_of_every_corner_load_continuous_models():
    for corner in corners.load():
        for section in (corner.process, corner.process + "_mm"):
            lines = spice.model_lines(section)
            switch = "1" if section.endswith("_mm") else "0"
            assert f".param MC_MM_SWITCH={switch}" in lines
            assert [line.rsplit("/", 1)[-1] for line in lines if line.startswith(".include")] == [
                f'parameters_fet_{corner.process}.spice"', 'parameters_res_nom.spice"', 'parameters_cap_nom.spice"',
                'models_global.spice"', 'models_fet.spice"']


def run_chain(folder, models, mismatch):
    print(f"running the inverter chain at every corner with the {models} models, mismatch {'on' if mismatch else 'off'}")
    started = time.monotonic()
    found = spice.evaluate(Chain(), LOADS, corners.load(), folder / f"{models}_{int(mismatch)}", workers=3,
                           mismatch=mismatch, models=models, report=lambda text: None)
    print(f"  took {time.monotonic() - started:.1f} s")
    return found


def test_continuous_models_match_the_library_at_every_corner(tmp_path):
    every = corners.load()
    runs = {(models, mismatch): run_chain(tmp_path, models, mismatch)
            for mismatch in (False, True) for models in spice.MODELS}
    deck = (tmp_path / "library_1" / "ss_cold" / "deck000" / "run.sp").read_text()
    assert '/sky130.lib.spice" ss_mm\n' in deck

    for corner in every:
        worst = {}
        for mismatch in (False, True):
            fast = runs["continuous", mismatch][corner.name]
            full = runs["library", mismatch][corner.name]
            assert all(result.feasible for result in fast + full), f"{corner.name}: {[r.reason for r in fast + full]}"
            worst[mismatch] = 0.0
            for load, one, other in zip(LOADS, fast, full):
                assert one.figures.keys() == other.figures.keys()
                for figure, value in one.figures.items():
                    assert value == pytest.approx(other.figures[figure], rel=1e-9, abs=0), \
                        f"{corner.name} mismatch {mismatch} load {load} fF: {figure}"
                    worst[mismatch] = max(worst[mismatch], abs(value - other.figures[figure]) / abs(other.figures[figure]))

        # mismatch must move the delays of every candidate
        for plain, sampled in zip(runs["continuous", False][corner.name], runs["continuous", True][corner.name]):
            assert plain.figures["fall"] != sampled.figures["fall"], corner.name
            assert plain.figures["rise"] != sampled.figures["rise"], corner.name
        print(f"  {corner.name}: largest relative difference {worst[False]:.1e} with mismatch off, "
              f"{worst[True]:.1e} with mismatch on")
