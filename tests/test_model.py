import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import bench  # noqa: E402
import sampled  # noqa: E402
import stagefit  # noqa: E402

LINEAR = {
    "clocks.phi1_rise_ns": 54.75, "clocks.phi1_fall_ns": 1.06, "clocks.phi2_rise_ns": 4.0,
    "clocks.phi2_fall_ns": 51.67, "clocks.read_delay_ns": 40.0,
    "stage1.center": 0.4, "stage1.p0": 1.1, "stage1.p1": 1.0, "stage1.p2": 0.0, "stage1.p3": 0.0,
    "stage1.tau": 1.5e-9, "stage1.level": 1.1, "stage1.aperture0": 1.5e-9, "stage1.aperture1": 0.0,
    "stage1.step0": 0.0, "stage1.step1": 0.0, "stage1.step2": 0.0,
    "stage2.center": 1.1, "stage2.p0": 0.5, "stage2.p1": 0.9, "stage2.p2": 0.0, "stage2.p3": 0.0,
    "stage2.tau_rise": 5e-9, "stage2.tau_fall": 5e-9, "stage2.kick_rise": 0.0, "stage2.kick_fall": 0.0,
    "stage2.level": 0.5,
    "stage2.step0": 0.0, "stage2.step1": 0.0, "stage2.step2": 0.0, "stage2.feedthrough": 0.0,
    "output.center": 0.5, "output.p0": 0.9, "output.p1": 0.8, "output.p2": 0.0, "output.p3": 0.0,
    "output.tau_rise": 5e-9, "output.tau_fall": 5e-9,
}
RAMP = ["+shape=ramp", "+ramp_start_v=0.2", "+ramp_stop_v=0.6", "+ramp_start_ns=500", "+ramp_stop_ns=6800"]
SINE = ["+shape=sine", "+sine_offset_v=0.4", "+sine_amplitude_v=0.2", "+sine_frequency_hz=2.34375e6"]


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    bench.compile_model(str(path))
    return path


def run(folder, name, arguments, samples=64, **changes):
    parameters = dict(LINEAR, **{key.replace("__", "."): value for key, value in changes.items()})
    path = str(folder / f"{name}.parameters")
    bench.write_parameters(path, parameters)
    return bench.run_model(str(folder), path, name, samples, arguments)


def test_linear_chain_has_the_product_gain_and_no_bow(folder):
    # the ramp starts before the first sample and ends after the last, so every sample lags alike
    source, held = run(folder, "linear", RAMP[:3] + ["+ramp_start_ns=400", "+ramp_stop_ns=6900"])
    figures = sampled.endpoint_figures(source, held)
    assert figures["gain"] == pytest.approx(0.72, abs=1e-4)
    assert figures["inl_mv"] < 0.005
    assert source[0] == pytest.approx(0.2 + 0.4 * 101 / 6500, abs=1e-4)


def test_curved_stage2_bows_the_ramp_by_its_term(folder):
    # 0.045 (x - 1.1)^2 over 1.1 +- 0.2 bows hold2 by 1.8 mV, 1.44 mV at vout, 2.0 mV at the input
    source, held = run(folder, "curved", RAMP, stage2__p2=0.045)
    assert sampled.endpoint_figures(source, held)["inl_mv"] == pytest.approx(2.0, abs=0.03)


def test_hold_step_and_feedthrough_move_the_output(folder):
    source, linear = run(folder, "reference", RAMP)
    _, stepped = run(folder, "stepped", RAMP, stage2__step0=-5e-3)
    _, quick = run(folder, "quick", RAMP, output__tau_rise=0.2e-9, output__tau_fall=0.2e-9)
    _, coupled = run(folder, "coupled", RAMP, stage2__feedthrough=0.1, output__tau_rise=0.2e-9,
                     output__tau_fall=0.2e-9)
    assert numpy.mean((stepped - linear)[:-1]) == pytest.approx(-4e-3, abs=0.01e-3)
    # hold1 follows the ramp from the opening (1.06 + 1.5 ns) to the read (91.67 ns) less its 1.5 ns lag
    assert numpy.mean((coupled - quick)[:-1]) == pytest.approx(0.8 * 0.1 * 0.4 / 6300 * 88.61, abs=0.01e-3)


def test_level_dependent_aperture_makes_the_second_harmonic(folder):
    # a lag of 2 ns/V times the level gives a second harmonic of a1 A^2 w / 2
    _, held = run(folder, "aperture", SINE, stage1__aperture1=2e-9)
    figures = stagefit.spectrum_figures(held, 15)
    second = 2e-9 * 0.2 ** 2 * 2 * math.pi * 2.34375e6 / 2
    assert figures["spur_harmonic"] == 2
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(0.2 / second), abs=0.3)


def test_negative_aperture_opens_at_the_edge(folder):
    _, edge = run(folder, "edge", SINE, stage1__aperture0=0.0)
    _, early = run(folder, "early", SINE, stage1__aperture0=-1e-9)
    assert numpy.max(numpy.abs(early - edge)) == 0.0


def test_slow_stage2_fall_shows_as_incomplete_steps(folder):
    _, fast = run(folder, "fast", SINE)
    _, slow = run(folder, "slow", SINE, stage2__tau_fall=9e-9)
    assert stagefit.spectrum_figures(fast, 15)["sfdr_db"] > 80
    assert stagefit.spectrum_figures(slow, 15)["sfdr_db"] < 70


def test_missing_parameter_fails(folder):
    parameters = dict(LINEAR)
    del parameters["stage2.feedthrough"]
    path = str(folder / "missing.parameters")
    bench.write_parameters(path, parameters)
    with pytest.raises(bench.BenchError):
        bench.run_model(str(folder), path, "missing", 64, RAMP)


def test_phases_that_never_read_a_sample_fail(folder):
    with pytest.raises(bench.BenchError):
        run(folder, "stuck", RAMP, clocks__phi2_fall_ns=4.0)


def test_garbled_parameter_or_stimulus_fails(folder):
    path = str(folder / "garbled.parameters")
    bench.write_parameters(path, LINEAR)
    with open(path) as handle:
        text = handle.read().replace("stage1.tau 1.5", "stage1.tau x1.5")
    with open(path, "w") as handle:
        handle.write(text)
    with pytest.raises(bench.BenchError):
        bench.run_model(str(folder), path, "garbled", 64, RAMP)
    with pytest.raises(bench.BenchError):
        run(folder, "square", ["+shape=square"])


def test_staircase_steps_between_levels_at_the_phase():
    text = bench.staircase("hold1", [1.0, 1.1, 1.2], 55e-9)
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 1.0)
    assert points[1] == pytest.approx((bench.STAIR_START + 100e-9 + 55e-9, 1.0))
    assert points[2] == pytest.approx((bench.STAIR_START + 100e-9 + 56e-9, 1.1))
    assert points[-1] == pytest.approx((bench.STAIR_START + 200e-9 + 56e-9, 1.2))


# sample extraction from the block decks' waveforms

EDGES = {"phi1": (54.75e-9, 1.06e-9), "phi2": (4.0e-9, 51.67e-9)}


def phase(time, rise, fall, vdd=1.8, edge=0.2e-9):
    points = []
    for start in numpy.arange(-100e-9, time[-1] + 100e-9, 100e-9):
        for instant, level in ((start + rise, 0.0), (start + fall + (100e-9 if fall < rise else 0), vdd)):
            points += [(instant - edge / 2, level), (instant + edge / 2, vdd - level)]
    points.sort()
    return numpy.interp(time, [p[0] for p in points], [p[1] for p in points])


def clocked_waves(stop=4.8e-6):
    time = numpy.arange(0, stop, 0.05e-9)
    return {"time": time, "v(vdd)": numpy.full(len(time), 1.8),
            "v(phi1)": phase(time, *EDGES["phi1"]), "v(phi2)": phase(time, *EDGES["phi2"])}


def test_phase_edges_are_read_within_the_period():
    times = bench.phase_times(clocked_waves(2e-6))
    assert times["clocks.phi1_rise_ns"] == pytest.approx(54.75, abs=1e-3)
    assert times["clocks.phi1_fall_ns"] == pytest.approx(1.06, abs=1e-3)
    assert times["clocks.phi2_rise_ns"] == pytest.approx(4.0, abs=1e-3)
    assert times["clocks.phi2_fall_ns"] == pytest.approx(51.67, abs=1e-3)


def test_stair_samples_take_input_track_and_read_at_their_instants():
    waves = clocked_waves()
    levels = bench.stair_levels(0.9, 1.4)
    text = bench.staircase("hold1", levels, 55.75e-9)
    values = [float(word) for word in text[text.index("(") + 1:text.index(")")].split()]
    waves["v(hold1)"] = numpy.interp(waves["time"], values[::2], values[1::2])
    # an output that is 0.5 times the input, delayed by 10 ns, so the track and read instants show
    waves["v(hold2)"] = 0.5 * numpy.interp(waves["time"] - 10e-9, waves["time"], waves["v(hold1)"])
    samples = bench.stair_samples(waves, "v(hold1)", "v(hold2)", 55.75e-9, clocked=True)
    assert samples["input"] == pytest.approx(levels, abs=1e-6)
    assert samples["track"] == pytest.approx(0.5 * numpy.array(levels), abs=1e-6)
    # the read comes after the next level has arrived
    assert samples["held"][:-1] == pytest.approx(0.5 * numpy.array(levels[1:]), abs=1e-6)
    assert samples["duration"] == pytest.approx(numpy.full(len(levels), 51.67e-9 - 2e-9 - 4.0e-9), abs=1e-12)


def test_missing_or_garbled_deck_output_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(vdd) v(phi1)\n0 1.8 0\n1e-9 1.8 x\n")
    with pytest.raises(bench.BenchError):
        bench.load(str(path), "v(vdd)", "v(phi1)")
    path.write_text("time v(vdd)\n0 1.8\n1e-9 1.8\n")
    with pytest.raises(bench.BenchError):
        bench.load(str(path), "v(vdd)", "v(phi1)")
    with pytest.raises(bench.BenchError):
        bench.load(str(tmp_path / "absent.txt"), "v(vdd)")


def test_failing_deck_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty header\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = os.path.relpath(os.path.join(os.path.dirname(__file__), "cases", "broken_deck.sp"), bench.ROOT)
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(str(tmp_path / "run"), deck, str(tmp_path / "header.spice"),
                          str(tmp_path / "cells.spice"))


def stage1_source(time):
    # the stage-1 deck's source: its pwl, then the sine from 4.101 us, which gives 0.2 V before it starts
    pwl = numpy.interp(time, [0, 0.5e-6, 3.7e-6, 3.76e-6, 3.761e-6, 3.86e-6, 3.861e-6, 3.96e-6, 3.961e-6,
                              4.06e-6, 4.061e-6, 4.101e-6],
                       [-0.01, -0.01, 0.41, 0.41, 0.1, 0.1, 0.3, 0.3, 0.1, 0.1, 0.4, 0.4])
    sine = numpy.where(time < 4.101e-6, 0.2, 0.2 * numpy.cos(2 * math.pi * 2.34375e6 * (time - 4.101e-6)))
    return pwl + sine


def test_stage1_samples_take_source_slope_and_steps():
    waves = clocked_waves(5.8e-6)
    waves["v(source)"] = stage1_source(waves["time"])
    # hold1 is the source delayed by 1 ns and lifted by 0.7 V
    waves["v(hold1)"] = 0.7 + stage1_source(waves["time"] - 1e-9)
    samples, tau, timed = bench.stage1_samples(waves)
    assert timed == 4
    ramp, sine = samples["ramp"], samples["sine"]
    assert len(ramp["source"]) == 31 and len(sine["source"]) == 15
    assert ramp["source"][0] == pytest.approx(0.19 + 0.42 * 101.06 / 3200, abs=1e-6)
    assert ramp["slope"][5] == pytest.approx(0.42 / 3.2e-6, rel=1e-3)
    assert ramp["track"] - ramp["track_source"] == pytest.approx(numpy.full(31, 0.7 - 0.42 / 3.2e-6 * 1e-9),
                                                                 abs=1e-6)
    edges = 4.3e-6 + 1.06e-9 + 100e-9 * numpy.arange(15)
    assert sine["source"] == pytest.approx(stage1_source(edges), abs=1e-5)
    assert sine["slope"] == pytest.approx(
        -0.2 * 2 * math.pi * 2.34375e6 * numpy.sin(2 * math.pi * 2.34375e6 * (edges - 4.101e-6)), rel=1e-3, abs=1e3)
    # a 1 ns delay of a 1 ns edge covers 63% of the step 1.13 ns after the edge's middle
    assert tau == pytest.approx(1.13e-9, abs=0.02e-9)


def test_stage1_that_follows_no_step_takes_the_track_window():
    waves = clocked_waves(5.8e-6)
    waves["v(source)"] = stage1_source(waves["time"])
    waves["v(hold1)"] = numpy.where(waves["time"] < 3.7e-6, 0.7 + stage1_source(waves["time"] - 1e-9), 1.13)
    samples, tau, timed = bench.stage1_samples(waves)
    assert timed == 0
    # from the middle of the step at 3.76 us to the fall of phi1 at 3.80106 us
    assert tau == pytest.approx(3.80106e-6 - 3.7605e-6, abs=0.01e-9)


# the model bench's copies of the whole-circuit benches

def deck_lines(path, skip=("*", ".include")):
    with open(os.path.join(bench.ROOT, path)) as handle:
        lines = handle.read().splitlines()[1:]
    return [line for line in lines if line.strip() and not line.startswith(skip)]


def test_model_ramp_is_the_ramp_bench():
    assert deck_lines("model/chain_ramp.sp") == deck_lines("benches/ramp.sp")


def test_block_fixture_drives_as_the_whole_circuit_benches():
    # every source of the fixture is the harness's, but for en, which each whole-circuit deck sets itself
    harness = deck_lines("benches/harness.spice")
    sources = [line for line in deck_lines("model/fixture.spice") if not line.startswith(("x", "ven "))]
    assert len(sources) == 5
    assert all(line in harness for line in sources)
    assert "ven en_drive 0 {vdd}" in deck_lines("benches/ramp.sp")


# the two-channel model

@pytest.fixture(scope="module")
def pair_folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("pair")
    bench.compile_model(str(path), pair=True)
    return path


def run_pair(folder, name, arguments, samples=64, **changes):
    parameters = dict(LINEAR, **{key.replace("__", "."): value for key, value in changes.items()})
    path = str(folder / f"{name}.parameters")
    bench.write_parameters(path, parameters)
    return bench.run_model(str(folder), path, name, samples, arguments + ["+common_v=0.4"], pair=True)


def test_pair_has_the_chain_gain_on_the_differential_input(pair_folder):
    source, held = run_pair(pair_folder, "linear", RAMP[:3] + ["+ramp_start_ns=400", "+ramp_stop_ns=6900"])
    figures = sampled.endpoint_figures(source, held)
    assert figures["gain"] == pytest.approx(0.72, abs=1e-4)
    assert figures["inl_mv"] < 0.005
    assert source[0] == pytest.approx(2 * (0.2 + 0.4 * 101 / 6500 - 0.4), abs=2e-4)
    assert held[-1] > held[0]


def test_pair_cancels_the_even_bow_and_keeps_the_odd(pair_folder):
    # the 2.0 mV bow of the single chain from 0.045 (x - 1.1)^2 leaves the difference
    source, held = run_pair(pair_folder, "even", RAMP, stage2__p2=0.045)
    assert sampled.endpoint_figures(source, held)["inl_mv"] < 0.1
    # 0.5 (x - 1.1)^3 bows each hold2 by 1.54 mV from its endpoint line, antiphase, so the
    # difference by 3.08 mV, 2.46 mV at the outputs and 3.42 mV at the input
    source, held = run_pair(pair_folder, "odd", RAMP, stage2__p3=0.5)
    assert sampled.endpoint_figures(source, held)["inl_mv"] == pytest.approx(3.42, rel=0.05)


def test_pair_without_a_common_mode_fails(pair_folder):
    path = str(pair_folder / "nocommon.parameters")
    bench.write_parameters(path, LINEAR)
    with pytest.raises(bench.BenchError):
        bench.run_model(str(pair_folder), path, "nocommon", 64, RAMP, pair=True)
