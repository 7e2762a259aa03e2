"""Sizes file and schematic rendering"""

import re

import pytest

from toksar import design as sizes, netlist


def write_sizes(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


def test_committed_sizes_load():
    print("loading design/regfile_2w4r.toml")
    design = sizes.load()
    assert set(design["device"]) == {"forward_n", "forward_p", "feedback_n", "feedback_p",
                                     "write_n", "write_p", "read_data", "read_select"}


def test_length_just_under_bound_fails(tmp_path):
    path = write_sizes(tmp_path, '[device.a]\nflavour = "nfet_01v8"\nw = 0.42\nl = 0.349\n')
    with pytest.raises(sizes.DesignError, match="under 0.35"):
        sizes.load(path)
    path = write_sizes(tmp_path, '[device.a]\nflavour = "nfet_01v8"\nw = 0.42\nl = 0.35\n')
    assert sizes.load(path)["device"]["a"]["l"] == 0.35


def test_width_just_under_model_fails(tmp_path):
    path = write_sizes(tmp_path, '[device.a]\nflavour = "nfet_01v8_lvt"\nw = 0.41\nl = 0.35\n')
    with pytest.raises(sizes.DesignError, match="w = 0.41"):
        sizes.load(path)


@pytest.mark.parametrize("text", [
    "",
    "[device.a]\nflavour = 'nfet_nokit'\nw = 0.42\nl = 0.35\n",
    "[device.a]\nw = 0.42\nl = 0.35\n",
    "[device.a\nflavour = 'nfet_01v8'\n",
])
def test_garbled_sizes_fail(tmp_path, text):
    with pytest.raises(sizes.DesignError):
        sizes.load(write_sizes(tmp_path, text))


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(sizes.DesignError):
        sizes.load(tmp_path / "absent.toml")


def test_schematic_carries_sizes_and_junctions():
    print("rendering rf_cell_2w4r")
    design = sizes.load()
    text = netlist.render_cell(design)
    devices = [line.split() for line in text.split("\n") if line.startswith("X")]
    assert len(devices) == 16
    assert not re.search(r"(?i)\bm\s*=", text)
    header = re.search(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert header[1] == "rf_cell_2w4r"
    assert header[2].split() == ["WBL0", "WBL1", "WWL0", "WWL1", "WWLB0", "WWLB1", "RWL0", "RWL1", "RWL2", "RWL3",
                                 "RBL0", "RBL1", "RBL2", "RBL3", "VDD", "VSS"]
    for words in devices:
        fields = dict(word.split("=") for word in words[6:])
        assert float(fields["l"]) >= 0.35
        assert all(float(fields[key]) > 0 for key in ("ad", "as", "pd", "ps"))

    # check one line against the sizes file
    forward = next(words for words in devices if words[0] == "XFN")
    assert forward[1:6] == ["Q", "S", "VSS", "VSS", f"sky130_fd_pr__{design['device']['forward_n']['flavour']}"]
    assert float(dict(word.split("=") for word in forward[6:])["w"]) == design["device"]["forward_n"]["w"]


AMPLIFIER = '''[device.a]
flavour = "nfet_01v8"
w = 0.42
l = 0.35

[amplifier]
name = "amp"

[amplifier.device.input]
flavour = "nfet_01v8"
w = {w}
l = {l}
fingers = {fingers}
'''


def test_amplifier_length_just_under_the_kit_minimum_fails(tmp_path):
    with pytest.raises(sizes.DesignError, match="under 0.15"):
        sizes.load(write_sizes(tmp_path, AMPLIFIER.format(w=1.0, l=0.149, fingers=1)))
    assert sizes.load(write_sizes(tmp_path, AMPLIFIER.format(w=1.0, l=0.15, fingers=1)))["amplifier"]["device"]["input"]["l"] == 0.15


def test_amplifier_point_outside_the_legality_table_fails(tmp_path):
    # 0.42/0.15 um is the kit's minimum, which the legality table refuses
    with pytest.raises(sizes.DesignError, match="amplifier input"):
        sizes.load(write_sizes(tmp_path, AMPLIFIER.format(w=0.42, l=0.15, fingers=1)))


@pytest.mark.parametrize("fingers", ["0", "1.5", "'2'", "true"])
def test_amplifier_fingers_must_be_a_whole_count(tmp_path, fingers):
    with pytest.raises(sizes.DesignError, match="fingers"):
        sizes.load(write_sizes(tmp_path, AMPLIFIER.format(w=1.0, l=0.15, fingers=fingers)))


def test_amplifier_without_devices_fails(tmp_path):
    with pytest.raises(sizes.DesignError, match="amplifier"):
        sizes.load(write_sizes(tmp_path, '[device.a]\nflavour = "nfet_01v8"\nw = 0.42\nl = 0.35\n\n[amplifier]\nname = "amp"\n'))


def test_amplifier_schematic_repeats_fingers_and_carries_sizes():
    print("rendering rf_sense_amp")
    design = sizes.load()
    amplifier = design["amplifier"]["device"]
    text = netlist.render_amplifier(design)
    devices = [line.split() for line in text.split("\n") if line.startswith("X")]
    assert len(devices) == amplifier["tail"]["fingers"] + 2 * amplifier["input"]["fingers"] + 16
    assert not re.search(r"(?i)\bm\s*=", text)
    header = re.search(r"(?m)^\.subckt (\S+) (.*)$", text)
    assert header[1] == "rf_sense_amp"
    assert header[2].split() == ["RBL", "REF", "SE", "DOUT", "VDD", "VSS"]
    pair = [words for words in devices if re.fullmatch(r"XI[RF]\d+", words[0])]
    assert sorted(words[2] for words in pair) == ["RBL"] * amplifier["input"]["fingers"] + ["REF"] * amplifier["input"]["fingers"]
    for words in pair:
        fields = dict(word.split("=") for word in words[6:])
        assert words[5] == f"sky130_fd_pr__{amplifier['input']['flavour']}"
        assert (float(fields["w"]), float(fields["l"])) == (amplifier["input"]["w"], amplifier["input"]["l"])
        assert all(float(fields[key]) > 0 for key in ("ad", "as", "pd", "ps"))
