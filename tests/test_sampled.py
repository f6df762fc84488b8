import math
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_cases  # noqa: E402
import sampled  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "sampled.py"


def bowed_ramp(gain, bow, points=64):
    return make_cases.bowed_ramp(gain, bow, points)


# ramp

def test_ramp_bow_is_referred_to_the_input():
    source, held = bowed_ramp(0.78, 2.9e-3)
    figures = sampled.endpoint_figures(source, held)
    assert figures["gain"] == pytest.approx(0.78, abs=1e-9)
    assert figures["inl_mv"] == pytest.approx(2.9 / 0.78, rel=1e-3)


def test_ramp_gain_above_one_is_not_scaled():
    source, held = bowed_ramp(1.1, 1.0e-3)
    assert sampled.endpoint_figures(source, held)["inl_mv"] == pytest.approx(1.0, rel=1e-3)


def test_ramp_offset_at_mid_input():
    source, held = bowed_ramp(0.8, 0.0)
    # held output at 0.4 V input is 0.35 + 0.32, so the offset is 0.27 V
    assert sampled.endpoint_figures(source, held)["offset_mv"] == pytest.approx(270.0, abs=1e-6)


def test_ramp_falling_output_fails():
    source, held = bowed_ramp(-0.8, 0.0)
    with pytest.raises(sampled.SampleError):
        sampled.endpoint_figures(source, held)


def test_ramp_falling_input_fails():
    source, held = bowed_ramp(0.8, 0.0)
    with pytest.raises(sampled.SampleError):
        sampled.endpoint_figures(source[::-1], held)


# sine

def coherent_sine(gain=0.8, points=64, cycles=7):
    phase = 2 * math.pi * cycles * numpy.arange(points) / points
    source = 0.4 + 0.2 * numpy.sin(phase)
    return source, 0.5 + gain * source


def test_sine_clean_fit_is_zero():
    source, held = coherent_sine()
    assert sampled.trimmed_fit_error(source, held)["fit_error_mv"] < 1e-6


def test_sine_single_error_is_found_and_scaled():
    source, held = coherent_sine(gain=0.8)
    held[10] += 2e-3
    figure = sampled.trimmed_fit_error(source, held)["fit_error_mv"]
    # the fit absorbs 1/64 of the error in its offset
    assert figure == pytest.approx(2.0 * (1 - 1 / 64) / 0.8, rel=0.02)


def test_sine_dead_output_fails_the_row():
    source, _ = coherent_sine()
    held = numpy.full_like(source, 1.0)
    figure = sampled.trimmed_fit_error(source, held)
    assert figure["fit_gain"] == pytest.approx(0.6)
    assert figure["fit_error_mv"] > 100


def test_sine_inverted_output_fails_the_row():
    source, held = coherent_sine()
    figure = sampled.trimmed_fit_error(source, 2 - held)
    assert figure["fit_error_mv"] > 100


def test_sine_late_sampling_is_seen():
    # a chain that tracks reads the source a quarter period late
    points, cycles = 64, 7
    phase = 2 * math.pi * cycles * numpy.arange(points) / points
    source = 0.4 + 0.2 * numpy.sin(phase)
    held = 0.5 + 0.8 * (0.4 + 0.2 * numpy.sin(phase + 2 * math.pi * cycles * 0.25 / points))
    assert sampled.trimmed_fit_error(source, held)["fit_error_mv"] > 10


# settle

def step_record(stay_error=0.0, arrive_error=0.0, fall_stay=0.0, fall_arrive=0.0):
    source = numpy.array([0.2] * 6 + [0.6] * 6 + [0.2] * 6)
    held = 0.35 + 0.78 * source
    held[5] += stay_error
    held[6] += arrive_error
    held[11] += fall_stay
    held[12] += fall_arrive
    return source, held


@pytest.mark.parametrize("errors, expected", [
    ((1e-3, 2e-3, 0, 0), 2.0),
    ((2e-3, 1e-3, 0, 0), 2.0),
    ((0, 0, 0.5e-3, 3e-3), 3.0),
    ((0, 0, 3e-3, 0.5e-3), 3.0),
    ((-4e-3, 0, 0, 1e-3), 4.0),
])
def test_settle_takes_the_worst_of_four(errors, expected):
    source, held = step_record(*errors)
    figure = sampled.settling_error(source, held)
    assert figure["steps"] == 2
    assert figure["error_mv"] == pytest.approx(expected, rel=1e-6)


def test_settle_output_that_follows_the_step_is_caught():
    source, held = step_record()
    held[5] = held[6]
    assert sampled.settling_error(source, held)["error_mv"] > 300


def test_settle_without_step_fails():
    source = numpy.full(12, 0.4)
    with pytest.raises(sampled.SampleError):
        sampled.settling_error(source, source)


def test_settle_too_short_after_step_fails():
    source, held = step_record()
    with pytest.raises(sampled.SampleError):
        sampled.settling_error(source[:15], held[:15])


def disturbed_reference_record(high_samples):
    # rising step after sample 3 whose first sample is 2.46 mV high; the read
    # four cycles later is lifted 0.87 mV by a falling step inside its hold
    source = numpy.array([0.2] * 4 + [0.6] * high_samples + [0.2] * 6)
    held = 0.35 + 0.78 * source
    held[4] += 2.46e-3
    held[8] += 0.87e-3 if high_samples == 5 else 0.0
    return source, held


def test_settle_disturbed_reference_is_refused():
    # the old pairing read this record as 1.59 mV
    source, held = disturbed_reference_record(5)
    with pytest.raises(sampled.SampleError, match="undisturbed"):
        sampled.settling_error(source, held)


def test_settle_long_plateau_reads_the_true_error():
    source, held = disturbed_reference_record(6)
    assert sampled.settling_error(source, held)["error_mv"] == pytest.approx(2.46, rel=1e-6)


def test_settle_reference_needs_a_following_sample():
    source, held = step_record()
    with pytest.raises(sampled.SampleError, match="undisturbed"):
        sampled.settling_error(source[:17], held[:17])


@pytest.mark.parametrize("kicks, expected", [
    ((0.5e-3, 2e-3, 1e-3), 2.0),
    ((2e-3, 0.5e-3, 1e-3), 2.0),
    ((0.2e-3, 0.1e-3, 3e-3), 3.0),
])
def test_line_excursion_takes_the_largest_line(kicks, expected):
    settled = numpy.array([1.1, 1.1, 1.1, 1.1, 1.1, 1.1])
    lines = {}
    for name, kick in zip(("vbp1", "vbn2", "vbp3"), kicks):
        trace = settled.copy()
        trace[3] -= kick
        trace[4] -= kick / 2
        lines[name] = trace
    figures = sampled.line_excursion(lines)
    assert figures["line_excursion_mv"] == pytest.approx(expected, rel=1e-6)
    assert figures["vbp1_excursion_mv"] == pytest.approx(1e3 * kicks[0], rel=1e-6)


def test_line_excursion_needs_every_line():
    with pytest.raises(sampled.SampleError):
        sampled.line_excursion({"vbp1": numpy.ones(4), "vbn2": numpy.ones(4)})


# waveforms

def test_samples_taken_at_falling_phi1_and_read_in_hold():
    source, held = bowed_ramp(0.78, 1e-3, points=8)
    table = make_cases.waves(source, held)
    samples = sampled.held_samples(table, start=150e-9, count=8)
    assert numpy.allclose(samples["source"], source)
    assert numpy.allclose(samples["held"], held)
    assert numpy.allclose(samples["sampling"] - 200e-9, numpy.arange(8) * 100e-9 + 1e-9)
    assert numpy.allclose(samples["reads"] - samples["sampling"], 90e-9)


def test_rising_edges_are_not_sampling_edges():
    time = numpy.array([0, 1, 2, 3, 4, 5.0])
    value = numpy.array([0, 0, 2, 2, 0, 0.0])
    assert numpy.allclose(sampled.crossings(time, value, 1.0, "rise"), [1.5])
    assert numpy.allclose(sampled.crossings(time, value, 1.0, "fall"), [3.5])


def test_missing_stage2_hold_fails():
    source, held = bowed_ramp(0.78, 1e-3, points=8)
    table = make_cases.waves(source, held)
    table["v(xdut.phi2)"] = numpy.zeros_like(table["time"])
    with pytest.raises(sampled.SampleError):
        sampled.held_samples(table, start=150e-9, count=8)


def test_too_few_samples_fail():
    source, held = bowed_ramp(0.78, 1e-3, points=8)
    with pytest.raises(sampled.SampleError):
        sampled.held_samples(make_cases.waves(source, held), start=150e-9, count=10)


def test_run_ending_before_last_read_fails():
    source, held = bowed_ramp(0.78, 1e-3, points=8)
    table = make_cases.waves(source, held)
    keep = table["time"] < 200e-9 + 7 * 100e-9 + 80e-9
    table = {name: column[keep] for name, column in table.items()}
    with pytest.raises(sampled.SampleError):
        sampled.held_samples(table, start=150e-9, count=8)


def waves_text():
    source, held = bowed_ramp(0.78, 1e-3, points=4)
    return make_cases.wrdata_text(make_cases.waves(source, held))


def test_read_round_trip():
    table = sampled.read_waves(waves_text())
    assert set(sampled.COLUMNS.values()) <= set(table)


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("time", "tick", 1),
    lambda text: text.replace("v(vout)", "v(out)", 1),
    lambda text: text.replace(" 1.8000000000e+00", " nan", 1),
    lambda text: "\n".join(text.splitlines()[:9]) + "\n 3.0e-07 1.8 0.0\n",
    lambda text: "\n".join(text.splitlines()[:9]) + "\n 3.0e-07 1.8 0.0 0.0 0.2 Error\n",
    lambda text: "\n".join(text.splitlines()[:1]) + "\n",
])
def test_read_rejects_garbled_files(damage):
    with pytest.raises(sampled.SampleError):
        sampled.read_waves(damage(waves_text()))


def test_read_rejects_time_going_back():
    lines = waves_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(sampled.SampleError):
        sampled.read_waves("\n".join(lines))


# command line

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_command_on_case_file():
    result = run_script("ramp", "--start", "150e-9", "--count", "5", "--waves", str(CASES / "ramp_bowed.waves"))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["inl_mv"]) == pytest.approx(2.9 / 0.78, rel=1e-3)
    assert float(printed["gain"]) == pytest.approx(0.78, rel=1e-6)


def test_command_missing_log_fails(tmp_path):
    result = run_script("sine", "--start", "0", "--count", "5", "--waves", str(tmp_path / "missing.waves"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_settle_without_lines_fails():
    result = run_script("settle", "--start", "150e-9", "--count", "5", "--waves", str(CASES / "ramp_bowed.waves"))
    assert result.returncode != 0
    assert "bias lines" in result.stderr


def test_command_garbled_log_fails():
    result = run_script("settle", "--start", "0", "--count", "5", "--waves", str(CASES / "garbled.waves"))
    assert result.returncode != 0
    assert result.stdout == ""


# offset and power-up

def test_offset_is_held_minus_source():
    source = numpy.full(4, 0.4)
    held = numpy.array([0.95, 0.951, 0.949, 0.95])
    assert sampled.held_offset(source, held)["offset_mv"] == pytest.approx(550.0)


@pytest.mark.parametrize("late, reference, expected", [
    ([0.9, 0.7], [0.9, 0.702], 2.0),
    ([0.702, 0.9], [0.7, 0.9], 2.0),
    ([0.5], [0.81], 310.0),
])
def test_powerup_difference(late, reference, expected):
    figure = sampled.run_difference(numpy.array(late), numpy.array(reference))
    assert figure["error_mv"] == pytest.approx(expected)


def waves_with_release(release):
    source, held = bowed_ramp(0.78, 1e-3, points=8)
    table = make_cases.waves(source, held)
    time = numpy.union1d(table["time"], [release, release + 1e-9])
    table = {name: numpy.interp(time, table["time"], column) for name, column in table.items()}
    table["v(en)"] = numpy.interp(time, [0.0, release, release + 1e-9, 1.0], [0.0, 0.0, 1.8, 1.8])
    return table


def test_release_is_the_rising_edge_of_en():
    assert sampled.release_instant(waves_with_release(330e-9)) == pytest.approx(330.5e-9, abs=1e-12)


def test_release_needs_en():
    source, held = bowed_ramp(0.78, 1e-3, points=8)
    with pytest.raises(sampled.SampleError):
        sampled.release_instant(make_cases.waves(source, held))


def test_release_needs_a_rising_en():
    table = waves_with_release(330e-9)
    table["v(en)"] = 1.8 - table["v(en)"]
    with pytest.raises(sampled.SampleError):
        sampled.release_instant(table)


@pytest.mark.parametrize("release, first", [(330e-9, 2), (240e-9, 1), (401e-9, 3)])
def test_command_takes_the_first_sample_after_release(tmp_path, release, first):
    table = waves_with_release(release)
    path = tmp_path / "waves.txt"
    path.write_text(make_cases.wrdata_text(table))
    # sampling edges lie at 201 ns plus whole periods, so a delay of 50 ns picks the edge after release + 50 ns
    result = run_script("powerup", "--after-release", "50e-9", "--count", "1", "--waves", str(path),
                        "--reference", str(path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "error_mv = 0"
    samples = sampled.held_samples(table, sampled.release_instant(table) + 50e-9, 1)
    assert samples["sampling"][0] == pytest.approx(201e-9 + first * 100e-9, abs=1e-12)


@pytest.mark.parametrize("options", [[], ["--start", "0", "--after-release", "1e-6"]])
def test_command_needs_one_start(options):
    result = run_script("powerup", *options, "--count", "1", "--waves", str(CASES / "ramp_bowed.waves"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_powerup_needs_equal_runs():
    with pytest.raises(sampled.SampleError):
        sampled.run_difference(numpy.array([0.5, 0.6]), numpy.array([0.5]))


def test_command_powerup_missing_reference_fails(tmp_path):
    result = run_script("powerup", "--start", "150e-9", "--count", "1",
                        "--waves", str(CASES / "ramp_bowed.waves"),
                        "--reference", str(tmp_path / "missing.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_powerup_same_run_reads_zero():
    path = str(CASES / "ramp_bowed.waves")
    result = run_script("powerup", "--start", "150e-9", "--count", "1", "--waves", path, "--reference", path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "error_mv = 0"


def test_committed_cases_match_their_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(make_cases, "HERE", tmp_path)
    make_cases.main()
    for name in ("ramp_bowed.waves", "garbled.waves"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


# supply rejection

def supply_record(tone=0.5e-3, tone_cycles=7, ripple=20e-3, ripple_cycles=7, gain=0.75):
    # gain record of 0.3 and 0.5 V plateaus, then 64 samples at 0.4 V under the ripple
    source = numpy.array([0.3] * 6 + [0.5] * 4 + [0.4] * 65)
    held = 0.5 + gain * source
    index = numpy.arange(64)
    supply = numpy.full(len(source), 1.8)
    supply[-64:] += ripple * numpy.sin(2 * math.pi * ripple_cycles * index / 64 + 0.3)
    held[-64:] += tone * numpy.cos(2 * math.pi * tone_cycles * index / 64 + 1.1)
    return source, held, supply


def test_supply_tone_of_known_size_is_recovered():
    figures = sampled.supply_rejection(*supply_record(), 64, 7)
    assert figures["gain"] == pytest.approx(0.75, rel=1e-9)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["tone_uv"] == pytest.approx(500 / 0.75, rel=1e-6)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(20e-3 / (0.5e-3 / 0.75)), abs=1e-6)


def test_supply_doubled_tone_loses_six_db():
    single = sampled.supply_rejection(*supply_record(tone=0.5e-3), 64, 7)["rejection_db"]
    double = sampled.supply_rejection(*supply_record(tone=1.0e-3), 64, 7)["rejection_db"]
    assert single - double == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_supply_gain_below_one_refers_the_tone_to_the_input():
    low = sampled.supply_rejection(*supply_record(gain=0.5), 64, 7)
    assert low["tone_uv"] == pytest.approx(1000.0, rel=1e-6)


def test_supply_tone_at_another_frequency_is_not_taken():
    source, held, supply = supply_record(tone=0.0)
    held[-64:] += 2e-3 * numpy.cos(2 * math.pi * 9 * numpy.arange(64) / 64)
    held[-64:] += 0.5e-3 * numpy.cos(2 * math.pi * 7 * numpy.arange(64) / 64)
    # the drift term takes a little of the other tone, so the fit is good to about 1%
    assert sampled.supply_rejection(source, held, supply, 64, 7)["tone_uv"] == pytest.approx(500 / 0.75, rel=1e-2)


def test_supply_slow_drift_is_not_a_tone():
    source, held, supply = supply_record()
    held[-64:] += 1e-3 * numpy.arange(64) / 64
    assert sampled.supply_rejection(source, held, supply, 64, 7)["tone_uv"] == pytest.approx(500 / 0.75, rel=1e-6)


@pytest.mark.parametrize("ripple, ripple_cycles", [(0.0, 7), (20e-3, 9)])
def test_supply_without_ripple_at_the_tone_frequency_fails(ripple, ripple_cycles):
    with pytest.raises(sampled.SampleError, match="no supply ripple"):
        sampled.supply_rejection(*supply_record(ripple=ripple, ripple_cycles=ripple_cycles), 64, 7)


def test_supply_needs_a_gain_record():
    source, held, supply = supply_record()
    with pytest.raises(sampled.SampleError):
        sampled.supply_rejection(source[-64:], held[-64:], supply[-64:], 64, 7)
    flat = source.copy()
    flat[:-64] = 0.4
    with pytest.raises(sampled.SampleError, match="no input step"):
        sampled.supply_rejection(flat, held, supply, 64, 7)


def test_supply_falling_gain_fails():
    source, held, supply = supply_record()
    with pytest.raises(sampled.SampleError, match="not positive"):
        sampled.supply_rejection(source, 2 - held, supply, 64, 7)


def test_supply_moving_input_in_the_tone_record_fails():
    source, held, supply = supply_record()
    source[-10] = 0.45
    with pytest.raises(sampled.SampleError, match="moves"):
        sampled.supply_rejection(source, held, supply, 64, 7)


def test_supply_command_on_a_waveform(tmp_path):
    source, held, supply = supply_record()
    table = make_cases.waves(source, held)
    # the supply at each read, 90 ns after the sampling edge at 201 ns plus whole periods
    reads = 291e-9 + numpy.arange(len(source)) * 100e-9
    time = numpy.union1d(table["time"], reads)
    table = {name: numpy.interp(time, table["time"], column) for name, column in table.items()}
    table["v(vdd)"] = numpy.interp(time, reads, supply)
    path = tmp_path / "waves.txt"
    path.write_text(make_cases.wrdata_text(table))
    result = run_script("supply", "--start", "150e-9", "--count", str(len(source)), "--waves", str(path))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["tone_uv"]) == pytest.approx(500 / 0.75, rel=1e-3)
    assert float(printed["ripple_mv"]) == pytest.approx(20.0, rel=1e-3)


def test_supply_command_garbled_log_fails():
    result = run_script("supply", "--start", "0", "--count", "5", "--waves", str(CASES / "garbled.waves"))
    assert result.returncode != 0
    assert result.stdout == ""
