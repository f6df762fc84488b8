import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# each shadow device of the headroom bench and the current source units it copies
SHADOWS = {
    "xshadow_stage1": ("cells/vetsample_stage1.spice", "xsource"),
    "xshadow_sink": ("cells/vetsample_stage2.spice", "xsink"),
    "xshadow_feed": ("cells/vetsample_stage2.spice", "xfeed"),
    "xshadow_output": ("cells/vetsample_output.spice", "xsource"),
    "xshadow_mirror": ("cells/vetsample_bias.spice", "xmirror"),
}
SIZE_KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps")


def device_lines(text):
    lines = {}
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith("x"):
            lines[line.split()[0]] = line
    return lines


def model_and_sizes(line):
    words = line.split()
    model = next(word for word in words if word.startswith("sky130_fd_pr__"))
    sizes = dict(re.findall(r"(\w+)=([^\s]+)", line))
    return model, {key: sizes.get(key) for key in SIZE_KEYS}


def units(path, prefix):
    lines = device_lines((ROOT / path).read_text())
    found = [line for name, line in lines.items() if re.fullmatch(prefix + r"\d+", name)]
    assert found, f"no {prefix} units in {path}"
    return [model_and_sizes(line) for line in found]


@pytest.mark.parametrize("shadow", sorted(SHADOWS))
def test_shadow_device_copies_its_current_source_unit(shadow):
    bench = device_lines((ROOT / "benches/headroom.sp").read_text())
    assert shadow in bench, f"{shadow} is missing from the headroom bench"
    path, prefix = SHADOWS[shadow]
    cell_units = units(path, prefix)
    assert all(unit == cell_units[0] for unit in cell_units), f"the {prefix} units of {path} differ"
    assert model_and_sizes(bench[shadow]) == cell_units[0]


# each device of the unit mismatch bench and the cell device whose unit it stands for
UNITS = {
    "xsf1": ("cells/vetsample_stage1.spice", "xfollower"),
    "xsf2": ("cells/vetsample_stage2.spice", "xfollower"),
    "xsf3": ("cells/vetsample_output.spice", "xfollower"),
    "xsource": ("cells/vetsample_stage1.spice", "xsource1"),
    "xsink": ("cells/vetsample_stage2.spice", "xsink1"),
}


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_unit_mismatch_device_copies_its_cell_device(unit):
    bench = device_lines((ROOT / "benches/unit_sigma.sp").read_text())
    assert unit in bench, f"{unit} is missing from the unit mismatch bench"
    path, name = UNITS[unit]
    cell = device_lines((ROOT / path).read_text())
    assert model_and_sizes(bench[unit]) == model_and_sizes(cell[name])


# each switch load of the clock bench and the track switch device it copies
SWITCH_LOADS = {
    "xtg1n": ("cells/vetsample_stage1.spice", "xswitchn"),
    "xtg1p": ("cells/vetsample_stage1.spice", "xswitchp"),
    "xtg2n": ("cells/vetsample_stage2.spice", "xswitchn"),
    "xtg2p": ("cells/vetsample_stage2.spice", "xswitchp"),
}


@pytest.mark.parametrize("load", sorted(SWITCH_LOADS))
def test_clock_bench_load_copies_its_switch(load):
    bench = device_lines((ROOT / "benches/clocks.sp").read_text())
    assert load in bench, f"{load} is missing from the clock bench"
    path, name = SWITCH_LOADS[load]
    cell = device_lines((ROOT / path).read_text())
    assert model_and_sizes(bench[load]) == model_and_sizes(cell[name])


def test_size_comparison_sees_a_changed_length():
    unit = "xsource1 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
    shadow = "xshadow drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
    assert model_and_sizes(unit) != model_and_sizes(shadow)
    assert model_and_sizes(unit) == model_and_sizes(shadow.replace("l=1 ", "l=0.5 "))
