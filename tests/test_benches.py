import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# each shadow device of the headroom bench and the current source units it copies
SHADOWS = {
    "xshadow_stage1": ("cells/vetsample_stage1.spice", "xsource"),
    "xshadow_sink": ("cells/vetsample_stage2.spice", "xsink"),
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


# devices that a bench retypes, each with the cell device it copies
COPIES = {
    ("benches/unit_sigma.sp", "xsf1"): ("cells/vetsample_stage1.spice", "xfollower"),
    ("benches/unit_sigma.sp", "xsf2"): ("cells/vetsample_stage2.spice", "xfollower"),
    ("benches/unit_sigma.sp", "xsf3"): ("cells/vetsample_output.spice", "xfollower"),
    ("benches/unit_sigma.sp", "xsource"): ("cells/vetsample_stage1.spice", "xsource1"),
    ("benches/unit_sigma.sp", "xsink"): ("cells/vetsample_stage2.spice", "xsink1"),
    ("benches/clocks.sp", "xtg1n"): ("cells/vetsample_stage1.spice", "xswitchn"),
    ("benches/clocks.sp", "xtg1p"): ("cells/vetsample_stage1.spice", "xswitchp"),
    ("benches/clocks.sp", "xtg2n"): ("cells/vetsample_stage2.spice", "xswitchn"),
    ("benches/clocks.sp", "xtg2p"): ("cells/vetsample_stage2.spice", "xswitchp"),
    ("benches/pd_clocks.sp", "xtg1n_p"): ("cells/vetsample_stage1.spice", "xswitchn"),
    ("benches/pd_clocks.sp", "xtg1p_p"): ("cells/vetsample_stage1.spice", "xswitchp"),
    ("benches/pd_clocks.sp", "xtg2n_p"): ("cells/vetsample_stage2.spice", "xswitchn"),
    ("benches/pd_clocks.sp", "xtg2p_p"): ("cells/vetsample_stage2.spice", "xswitchp"),
    ("benches/pd_clocks.sp", "xtg1n_n"): ("cells/vetsample_stage1.spice", "xswitchn"),
    ("benches/pd_clocks.sp", "xtg1p_n"): ("cells/vetsample_stage1.spice", "xswitchp"),
    ("benches/pd_clocks.sp", "xtg2n_n"): ("cells/vetsample_stage2.spice", "xswitchn"),
    ("benches/pd_clocks.sp", "xtg2p_n"): ("cells/vetsample_stage2.spice", "xswitchp"),
    ("benches/headroom.sp", "xshadow_feed"): ("cells/vetsample_bias.spice", "xfeed"),
    ("benches/headroom.sp", "xshadow_cascode"): ("cells/vetsample_stage2.spice", "xcascode"),
}


@pytest.mark.parametrize("deck, device", sorted(COPIES))
def test_bench_device_copies_its_cell_device(deck, device):
    bench = device_lines((ROOT / deck).read_text())
    assert device in bench, f"{device} is missing from {deck}"
    path, name = COPIES[(deck, device)]
    cell = device_lines((ROOT / path).read_text())
    assert model_and_sizes(bench[device]) == model_and_sizes(cell[name])


def test_size_comparison_sees_a_changed_length():
    unit = "xsource1 follow vbp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
    shadow = "xshadow drain gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16"
    assert model_and_sizes(unit) != model_and_sizes(shadow)
    assert model_and_sizes(unit) == model_and_sizes(shadow.replace("l=1 ", "l=0.5 "))
