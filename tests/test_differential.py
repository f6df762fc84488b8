import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import differential  # noqa: E402
import make_cases  # noqa: E402
import sampled  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "differential.py"
SampleError = sampled.SampleError


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def swapped(record):
    return differential.channel_pair(record["sourcep"], record["sourcen"], record["heldn"], record["heldp"],
                                     **{name: record[name] for name in ("supply", "lines") if name in record})


def dead(record, channel="n", level=0.6):
    arrays = {name: record[name] for name in ("sourcep", "sourcen", "heldp", "heldn")}
    arrays["held" + channel] = numpy.full_like(arrays["heldp"], level)
    extra = {name: record[name] for name in ("supply", "lines") if name in record}
    return differential.channel_pair(**arrays, **extra)


def pair(sourcep, sourcen, gains=(0.78, 0.78), offset=0.35):
    sourcep, sourcen = numpy.asarray(sourcep, dtype=float), numpy.asarray(sourcen, dtype=float)
    return differential.channel_pair(sourcep, sourcen, offset + gains[0] * sourcep, offset + gains[1] * sourcen)


def plateau_inputs(levels, length=6):
    """Inputs of both channels for plateaus given as (differential, common mode) pairs."""
    difference = numpy.repeat([level[0] for level in levels], length)
    common = numpy.repeat([level[1] for level in levels], length)
    return common + difference / 2, common - difference / 2


# waveforms

def test_both_channels_are_read_at_the_same_instants():
    sourcep, sourcen, heldp, heldn = make_cases.pair_ramp(0.78, (2.9e-3, 1.9e-3), 9)
    record = differential.differential_samples(make_cases.pair_waves(sourcep, sourcen, heldp, heldn), 150e-9, 9)
    assert numpy.allclose(record["sourcep"], sourcep)
    assert numpy.allclose(record["heldn"], heldn)
    assert numpy.allclose(record["source"], numpy.linspace(-0.4, 0.4, 9))
    assert numpy.allclose(record["held"], heldp - heldn)
    assert numpy.allclose(record["reads"] - record["sampling"], 90e-9)


def test_single_ended_generator_is_unchanged():
    source, held = make_cases.bowed_ramp(0.78, 1e-3, 4)
    table = make_cases.waves(source, held)
    assert list(table) == ["time", "v(vdd)", "v(xdut.phi1)", "v(xdut.phi2)", "v(source)", "v(vout)"]


def test_committed_cases_match_their_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(make_cases, "HERE", tmp_path)
    make_cases.main()
    for name in ("pd_ramp.waves", "pd_garbled.waves"):
        assert (tmp_path / name).read_text() == (CASES / name).read_text()


# channel checks

def test_channel_gains_are_each_against_their_own_input():
    sourcep, sourcen = plateau_inputs([(0.2, 0.4), (-0.2, 0.4), (-0.2, 0.5)])
    gains = differential.channel_gains(pair(sourcep, sourcen, gains=(0.8, 0.7)))
    assert gains["p"] == pytest.approx(0.8)
    assert gains["n"] == pytest.approx(0.7)


@pytest.mark.parametrize("channel", ["p", "n"])
def test_dead_channel_is_refused(channel):
    record = pair(*make_cases.pair_ramp(0.78, (0, 0), 9)[:2])
    with pytest.raises(SampleError, match=f"channel {channel}"):
        differential.channel_gains(dead(record, channel))


# ramp

def test_ramp_bows_cancel_and_their_difference_is_referred_to_the_input():
    record = differential.channel_pair(*make_cases.pair_ramp(0.78, (2.9e-3, 1.9e-3), 65))
    figures = differential.ramp_figures(record)
    assert figures["gain"] == pytest.approx(0.78, abs=1e-9)
    assert figures["inl_mv"] == pytest.approx(1.0 / 0.78, rel=1e-6)


def test_ramp_equal_bows_cancel():
    record = differential.channel_pair(*make_cases.pair_ramp(0.78, (2.9e-3, 2.9e-3), 65))
    assert differential.ramp_figures(record)["inl_mv"] < 1e-9


def test_ramp_odd_bow_is_kept():
    sourcep, sourcen, heldp, heldn = make_cases.pair_ramp(0.8, (0, 0), 65)
    heldp = heldp + 0.5 * ((sourcep - 0.4) / 0.2) ** 3 * 1e-3
    heldn = heldn + 0.5 * ((sourcen - 0.4) / 0.2) ** 3 * 1e-3
    # the two cubics leave 1 mV x (u^3 - u) off the endpoint line, whose peak is at u = 1/sqrt(3)
    figures = differential.ramp_figures(differential.channel_pair(sourcep, sourcen, heldp, heldn))
    assert figures["gain"] == pytest.approx(0.8 + 2e-3 / 0.8, rel=1e-9)
    assert figures["inl_mv"] == pytest.approx(2 / (3 * math.sqrt(3)) / figures["gain"], rel=1e-3)


def test_ramp_swapped_channels_fail():
    record = differential.channel_pair(*make_cases.pair_ramp(0.78, (2.9e-3, 1.9e-3), 65))
    with pytest.raises(SampleError, match="not positive"):
        differential.ramp_figures(swapped(record))


def test_ramp_dead_channel_fails():
    record = differential.channel_pair(*make_cases.pair_ramp(0.78, (2.9e-3, 1.9e-3), 65))
    with pytest.raises(SampleError, match="channel n"):
        differential.ramp_figures(dead(record))


def test_ramp_dead_channel_bow_would_show_in_the_difference():
    # without the channel check, the live channel's bow stays whole and the gain halves
    record = dead(differential.channel_pair(*make_cases.pair_ramp(0.78, (2.9e-3, 1.9e-3), 65)))
    errors, gain = sampled.endpoint_errors(record["source"], record["held"])
    assert gain == pytest.approx(0.39)
    assert 1e3 * sampled.input_referred(numpy.max(numpy.abs(errors)), gain) == pytest.approx(2.9 / 0.39, rel=1e-6)


# sine

def pair_sine(gains=(0.8, 0.8), second=(0.0, 0.0), third=(0.0, 0.0), points=64, cycles=7, amplitude=0.4):
    phase = 2 * math.pi * cycles * numpy.arange(points) / points
    difference = amplitude * numpy.sin(phase)
    sourcep, sourcen = 0.4 + difference / 2, 0.4 - difference / 2
    held = [0.35 + gain * source + a2 * (source - 0.4) ** 2 + a3 * (source - 0.4) ** 3
            for source, gain, a2, a3 in zip((sourcep, sourcen), gains, second, third)]
    return differential.channel_pair(sourcep, sourcen, held[0], held[1])


def test_sine_clean_fit_is_zero():
    assert differential.sine_figures(pair_sine())["fit_error_mv"] < 1e-6


@pytest.mark.parametrize("channel, sign", [("p", 1), ("n", -1)])
def test_sine_single_error_is_found_and_scaled(channel, sign):
    record = pair_sine()
    record["held" + channel][10] += 2e-3
    record = differential.channel_pair(record["sourcep"], record["sourcen"], record["heldp"], record["heldn"])
    assert record["held"][10] - 0.8 * record["source"][10] == pytest.approx(sign * 2e-3)
    # the fit absorbs 1/64 of the error in its offset
    assert differential.sine_figures(record)["fit_error_mv"] == pytest.approx(2.0 * (1 - 1 / 64) / 0.8, rel=0.02)


def test_sine_swapped_channels_fail():
    with pytest.raises(SampleError, match="not positive"):
        differential.sine_figures(swapped(pair_sine()))


def test_sine_dead_channel_fails():
    with pytest.raises(SampleError, match="channel n"):
        differential.sine_figures(dead(pair_sine()))


def test_sine_half_gain_is_held_to_the_trim_range():
    # a differential gain of 0.4 is below the trim range and reads as a large error
    figure = differential.sine_figures(pair_sine(gains=(0.4, 0.4)))
    assert figure["fit_gain"] == pytest.approx(0.6)
    assert figure["fit_error_mv"] > 100


# sfdr

def sfdr_expected(gain, a3, amplitude=0.4):
    # the difference of two matched channels is gain d + a3 d^3 / 4
    fundamental = gain * amplitude + 3 * a3 * amplitude ** 3 / 16
    return 20 * math.log10(fundamental / (a3 * amplitude ** 3 / 16))


def test_sfdr_third_harmonic_of_known_size():
    figures = differential.sfdr_figures(pair_sine(third=(0.05, 0.05)), 7)
    assert figures["spur_harmonic"] == 3
    assert figures["sfdr_db"] == pytest.approx(sfdr_expected(0.8, 0.05), abs=1e-6)


def test_sfdr_matched_second_harmonic_cancels():
    figures = differential.sfdr_figures(pair_sine(second=(0.1, 0.1), third=(0.05, 0.05)), 7)
    assert figures["spur_harmonic"] == 3
    assert figures["sfdr_db"] == pytest.approx(sfdr_expected(0.8, 0.05), abs=1e-6)


@pytest.mark.parametrize("second, third, harmonic, spur", [
    # a mismatch of 0.02 in a2 leaves 0.02 d^2 / 4, whose second harmonic is 0.02 x 0.4^2 / 8
    ((0.1, 0.08), (0.05, 0.05), 2, 0.02 * 0.16 / 8),
    ((0.08, 0.1), (0.05, 0.05), 2, 0.02 * 0.16 / 8),
    ((0.1, 0.095), (0.05, 0.05), 3, 0.05 * 0.064 / 16),
])
def test_sfdr_takes_the_largest_spur(second, third, harmonic, spur):
    figures = differential.sfdr_figures(pair_sine(second=second, third=third), 7)
    assert figures["spur_harmonic"] == harmonic
    fundamental = 0.8 * 0.4 + 3 * 0.05 * 0.064 / 16
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(fundamental / spur), abs=1e-3)


def test_sfdr_doubled_spur_loses_six_db():
    single = differential.sfdr_figures(pair_sine(third=(0.05, 0.05)), 7)["sfdr_db"]
    double = differential.sfdr_figures(pair_sine(third=(0.1, 0.1)), 7)["sfdr_db"]
    assert double == pytest.approx(sfdr_expected(0.8, 0.1), abs=1e-6)
    assert single - double == pytest.approx(20 * math.log10(2), abs=0.02)


def test_sfdr_spur_at_half_the_sample_rate_is_read_at_its_size():
    record = pair_sine()
    heldp = record["heldp"] + 0.5e-3 * (-1.0) ** numpy.arange(64)
    heldn = record["heldn"] - 0.5e-3 * (-1.0) ** numpy.arange(64)
    spurred = differential.channel_pair(record["sourcep"], record["sourcen"], heldp, heldn)
    figures = differential.sfdr_figures(spurred, 7)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(0.32 / 1e-3), abs=1e-6)
    assert figures["spur_harmonic"] == 32


def test_sfdr_names_a_folded_harmonic():
    # 29 periods in 64 samples put the second harmonic at bin 58, which folds to bin 6
    figures = differential.sfdr_figures(pair_sine(second=(0.1, 0.08), third=(0.05, 0.05), cycles=29), 29)
    assert figures["spur_harmonic"] == 2


def test_sfdr_swapped_channels_fail():
    with pytest.raises(SampleError, match="inverted"):
        differential.sfdr_figures(swapped(pair_sine(third=(0.05, 0.05))), 7)


def test_sfdr_dead_channel_fails():
    with pytest.raises(SampleError, match="channel n"):
        differential.sfdr_figures(dead(pair_sine(second=(0.1, 0.1), third=(0.05, 0.05))), 7)


@pytest.mark.parametrize("record_cycles, cycles, message", [
    (7, 9, "largest bin"),
    (7.3, 7, "not coherent"),
    (8, 8, "coprime"),
    (7, 40, "half the sample rate"),
])
def test_sfdr_incoherent_record_fails(record_cycles, cycles, message):
    record = pair_sine(third=(0.05, 0.05), cycles=record_cycles)
    with pytest.raises(SampleError, match=message):
        differential.sfdr_figures(record, cycles)


def test_sfdr_fundamental_below_a_spur_fails():
    record = pair_sine(gains=(0.01, 0.01))
    phase = 2 * math.pi * 7 * numpy.arange(64) / 64
    heldp = record["heldp"] + 0.02 * numpy.sin(3 * phase)
    heldn = record["heldn"] - 0.02 * numpy.sin(3 * phase)
    with pytest.raises(SampleError, match="not the largest"):
        differential.sfdr_figures(differential.channel_pair(record["sourcep"], record["sourcen"], heldp, heldn), 7)


# common mode

COMMON_LEVELS = [(0.2, 0.4), (0.2, 0.45), (-0.2, 0.4), (-0.2, 0.45)]


def common_record(gains=(0.79, 0.77), extra=None):
    record = pair(*plateau_inputs(COMMON_LEVELS), gains=gains)
    heldp = record["heldp"].copy()
    for plateau, error in (extra or {}).items():
        heldp[6 * plateau:6 * plateau + 6] += error
    return differential.channel_pair(record["sourcep"], record["sourcen"], heldp, record["heldn"])


def test_common_mode_gain_mismatch_is_referred_to_the_input():
    # 0.79 and 0.77 turn a 50 mV common-mode step into 1 mV of difference at a gain of 0.78
    figures = differential.common_mode_figures(common_record())
    assert figures["gain"] == pytest.approx(0.78, rel=1e-9)
    assert figures["common_mode_mv"] == pytest.approx(1.0 / 0.78, rel=1e-6)


@pytest.mark.parametrize("plateau, level_worse", [(1, "+0.2"), (3, "-0.2")])
def test_common_mode_takes_the_worse_level(plateau, level_worse):
    figures = differential.common_mode_figures(common_record(extra={plateau: 0.5e-3}))
    gain = 0.78 + (0.25e-3 if plateau == 1 else -0.25e-3) / 0.4
    assert figures["gain"] == pytest.approx(gain, rel=1e-9)
    assert figures["common_mode_mv"] == pytest.approx(1.5 / gain, rel=1e-6), level_worse


def test_common_mode_unsettled_samples_do_not_count():
    record = common_record()
    heldp = record["heldp"].copy()
    heldp[[5, 6, 17, 18]] += 5e-3
    figures = differential.common_mode_figures(
        differential.channel_pair(record["sourcep"], record["sourcen"], heldp, record["heldn"]))
    assert figures["common_mode_mv"] == pytest.approx(1.0 / 0.78, rel=1e-6)


def test_common_mode_swapped_channels_fail():
    with pytest.raises(SampleError, match="not positive"):
        differential.common_mode_figures(swapped(common_record()))


def test_common_mode_dead_channel_fails():
    with pytest.raises(SampleError, match="channel n"):
        differential.common_mode_figures(dead(common_record()))


def test_common_mode_needs_a_step_at_both_levels():
    record = pair(*plateau_inputs(COMMON_LEVELS[:3]))
    with pytest.raises(SampleError, match="no common-mode step"):
        differential.common_mode_figures(record)


def test_common_mode_short_plateau_fails():
    record = pair(*plateau_inputs(COMMON_LEVELS, length=2))
    with pytest.raises(SampleError, match="settled"):
        differential.common_mode_figures(record)


# supply

def supply_record(coupling=0.0625, common_coupling=0.01, ripple=20e-3, ripple_cycles=7, gain=0.75,
                  tone_level=0.4):
    # differential input 0 then +0.2 V for the gain, then 65 samples at tone_level, the last 64 under the ripple
    difference = numpy.array([0.0] * 6 + [0.2] * 4 + [tone_level] * 65)
    sourcep, sourcen = 0.4 + difference / 2, 0.4 - difference / 2
    index = numpy.arange(64)
    supply = numpy.full(len(difference), 1.8)
    supply[-64:] += ripple * numpy.sin(2 * math.pi * ripple_cycles * index / 64 + 0.3)
    # each channel carries a tone that grows with its own input, so only the input term survives
    held = [0.5 + gain * source + (common_coupling + coupling * source) * (supply - 1.8)
            for source in (sourcep, sourcen)]
    return differential.channel_pair(sourcep, sourcen, held[0], held[1], supply=supply)


def test_supply_tone_of_known_size_is_recovered():
    figures = differential.supply_figures(supply_record(), 64, 7)
    assert figures["gain"] == pytest.approx(0.75, rel=1e-9)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["tone_mv"] == pytest.approx(0.0625 * 0.4 * 20 / 0.75, rel=1e-6)


def test_supply_gain_is_taken_from_settled_samples():
    # sample 10 is the first at the tone level and sample 5 sees the first step in its hold
    record = supply_record()
    heldp = record["heldp"].copy()
    heldp[[5, 10]] += 20e-3
    disturbed = differential.channel_pair(record["sourcep"], record["sourcen"], heldp, record["heldn"],
                                          supply=record["supply"])
    assert differential.supply_figures(disturbed, 64, 7)["gain"] == pytest.approx(0.75, rel=1e-9)


def test_supply_doubled_coupling_doubles_the_tone():
    single = differential.supply_figures(supply_record(coupling=0.0625), 64, 7)["tone_mv"]
    double = differential.supply_figures(supply_record(coupling=0.125), 64, 7)["tone_mv"]
    assert double / single == pytest.approx(2.0, rel=1e-6)


def test_supply_swapped_channels_fail():
    with pytest.raises(SampleError, match="not positive"):
        differential.supply_figures(swapped(supply_record()), 64, 7)


def test_supply_dead_channel_fails():
    with pytest.raises(SampleError, match="channel n"):
        differential.supply_figures(dead(supply_record()), 64, 7)


@pytest.mark.parametrize("ripple, ripple_cycles", [(0.0, 7), (20e-3, 9)])
def test_supply_without_ripple_fails(ripple, ripple_cycles):
    with pytest.raises(SampleError, match="no supply ripple"):
        differential.supply_figures(supply_record(ripple=ripple, ripple_cycles=ripple_cycles), 64, 7)


def test_supply_at_zero_differential_input_fails():
    # there the channels' tones cancel, so the figure could never fail
    with pytest.raises(SampleError, match="tone record"):
        differential.supply_figures(supply_record(tone_level=0.0), 64, 7)


def test_supply_common_mode_move_in_the_tone_record_fails():
    record = supply_record()
    sourcep, sourcen = record["sourcep"].copy(), record["sourcen"].copy()
    sourcep[-10] += 0.02
    sourcen[-10] += 0.02
    moved = differential.channel_pair(sourcep, sourcen, record["heldp"], record["heldn"], supply=record["supply"])
    with pytest.raises(SampleError, match="moves"):
        differential.supply_figures(moved, 64, 7)


# settle

SETTLE_LEVELS = [(0.2, 0.4), (-0.2, 0.4), (-0.2, 0.5), (0.2, 0.5), (0.2, 0.4)]


def settle_record(errors=None, lines=True):
    """Antiphase steps after samples 5 and 17 and common-mode steps after samples 11 and 23."""
    record = pair(*plateau_inputs(SETTLE_LEVELS))
    heldp = record["heldp"].copy()
    for index, error in (errors or {}).items():
        heldp[index] += error
    extra = {"lines": {name: numpy.full(30, 1.1) for name in ("vbp1", "vbn2", "vbp3")}} if lines else {}
    return differential.channel_pair(record["sourcep"], record["sourcen"], heldp, record["heldn"], **extra)


def test_settle_counts_both_kinds_of_step():
    figures = differential.settle_figures(settle_record())
    assert figures["steps"] == 4
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["line_excursion_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("errors, expected", [
    # antiphase worse, at a hold and at an arrival
    ({5: 2e-3, 12: 1e-3}, 2.0),
    ({18: -3e-3, 11: 1e-3}, 3.0),
    # common-mode worse, at a hold and at an arrival
    ({5: 1e-3, 11: 2.5e-3}, 2.5),
    ({6: -1e-3, 24: 3.5e-3}, 3.5),
])
def test_settle_takes_the_worst_step_of_either_kind(errors, expected):
    assert differential.settle_figures(settle_record(errors))["error_mv"] == pytest.approx(expected, rel=1e-6)


def test_settle_error_is_at_the_outputs():
    # an error on voutn enters the difference with its sign and is not divided by the gain
    record = settle_record()
    heldn = record["heldn"].copy()
    heldn[11] += 2e-3
    record = differential.channel_pair(record["sourcep"], record["sourcen"], record["heldp"], heldn,
                                       lines=record["lines"])
    assert differential.settle_figures(record)["error_mv"] == pytest.approx(2.0, rel=1e-6)


def test_settle_common_mode_step_is_invisible_to_the_difference_alone():
    record = settle_record({11: 2.5e-3})
    assert sampled.settling_error(record["source"], record["held"])["steps"] == 2
    assert differential.settle_figures(record)["steps"] == 4


def test_settle_line_excursion_is_printed_as_single_ended():
    record = settle_record()
    record["lines"]["vbn2"][12] -= 1.5e-3
    figures = differential.settle_figures(record)
    assert figures["vbn2_excursion_mv"] == pytest.approx(1.5, rel=1e-6)
    assert figures["line_excursion_mv"] == pytest.approx(1.5, rel=1e-6)


def test_settle_swapped_channels_fail():
    with pytest.raises(SampleError, match="not positive"):
        differential.settle_figures(swapped(settle_record()))


def test_settle_dead_channel_fails():
    with pytest.raises(SampleError, match="channel n"):
        differential.settle_figures(dead(settle_record()))


def test_settle_without_common_mode_step_fails():
    record = pair(*plateau_inputs([(0.2, 0.4), (-0.2, 0.4), (0.2, 0.4)]))
    record["lines"] = {name: numpy.full(18, 1.1) for name in ("vbp1", "vbn2", "vbp3")}
    with pytest.raises(SampleError, match="no common-mode step"):
        differential.settle_figures(record)


def test_settle_without_lines_fails():
    with pytest.raises(SampleError, match="bias lines"):
        differential.settle_figures(settle_record(lines=False))


def test_settle_disturbed_reference_is_refused():
    # a common-mode step three samples after an antiphase step falls inside the later reference's hold
    sourcep, sourcen = plateau_inputs([(0.2, 0.4), (-0.2, 0.4)])
    sourcep, sourcen = numpy.append(sourcep, [0.35] * 6), numpy.append(sourcen, [0.55] * 6)
    sourcep[9:12] += 0.05
    sourcen[9:12] += 0.05
    record = pair(sourcep, sourcen)
    record["lines"] = {name: numpy.full(18, 1.1) for name in ("vbp1", "vbn2", "vbp3")}
    with pytest.raises(SampleError, match="undisturbed"):
        differential.settle_figures(record)


# power-up

def powerup_pair(heldp, heldn, sources=(0.5, 0.3)):
    count = len(heldp)
    return differential.channel_pair(numpy.full(count, sources[0]), numpy.full(count, sources[1]), heldp, heldn)


@pytest.mark.parametrize("late, expected", [
    (([0.742, 0.59], [0.585, 0.5845]), (2.0, 2.0)),
    (([0.7405, 0.59], [0.582, 0.5865]), (3.0, 3.5)),
    (([0.74, 0.5935], [0.5855, 0.585]), (3.5, 3.5)),
    (([0.7395, 0.591], [0.588, 0.585]), (3.0, 3.5)),
])
def test_powerup_takes_the_worse_channel(late, expected):
    reference = powerup_pair([0.74, 0.59], [0.585, 0.585])
    figures = differential.powerup_figures(powerup_pair(*late), reference)
    assert figures["error_mv"] == pytest.approx(expected[0], rel=1e-6)
    assert figures["difference_mv"] == pytest.approx(expected[1], rel=1e-6)


def test_powerup_common_lag_is_seen_only_per_channel():
    # a late bias line moves both channels alike
    reference = powerup_pair([0.74], [0.585])
    figures = differential.powerup_figures(powerup_pair([0.71], [0.555]), reference)
    assert figures["error_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["difference_mv"] == pytest.approx(0.0, abs=1e-9)


def test_powerup_swapped_channels_read_large():
    reference = powerup_pair([0.74], [0.585])
    figures = differential.powerup_figures(powerup_pair([0.585], [0.74]), reference)
    assert figures["error_mv"] == pytest.approx(155.0, rel=1e-6)
    assert figures["difference_mv"] == pytest.approx(310.0, rel=1e-6)


def test_powerup_dead_channel_reads_large():
    reference = powerup_pair([0.74], [0.585])
    assert differential.powerup_figures(powerup_pair([0.74], [0.0]), reference)["error_mv"] > 500


def test_powerup_needs_equal_runs():
    with pytest.raises(SampleError):
        differential.powerup_figures(powerup_pair([0.74, 0.74], [0.585, 0.585]), powerup_pair([0.74], [0.585]))


# offset

def test_offset_is_differential_output_minus_differential_input():
    record = differential.channel_pair(numpy.full(3, 0.4), numpy.full(3, 0.4),
                                       [0.7630, 0.7635, 0.7625], [0.7600, 0.7600, 0.7600])
    assert differential.offset_figures(record)["offset_mv"] == pytest.approx(3.0, rel=1e-6)


def test_offset_swapped_channels_at_a_differential_input_read_large():
    record = differential.channel_pair(numpy.full(3, 0.5), numpy.full(3, 0.3), numpy.full(3, 0.903),
                                       numpy.full(3, 0.7))
    assert differential.offset_figures(record)["offset_mv"] == pytest.approx(3.0, rel=1e-6)
    assert differential.offset_figures(swapped(record))["offset_mv"] == pytest.approx(-403.0, rel=1e-6)


@pytest.mark.xfail(reason="at zero differential input a swap only flips the sign of the offset, "
                   "which the sigma over mismatch samples cannot see", strict=False)
def test_offset_swapped_channels_at_zero_differential_input():
    record = differential.channel_pair(numpy.full(3, 0.4), numpy.full(3, 0.4), numpy.full(3, 0.763),
                                       numpy.full(3, 0.76))
    assert abs(differential.offset_figures(swapped(record))["offset_mv"]) > 100


def test_offset_dead_channel_reads_large():
    record = differential.channel_pair(numpy.full(3, 0.4), numpy.full(3, 0.4), numpy.full(3, 0.763),
                                       numpy.full(3, 0.0))
    assert differential.offset_figures(record)["offset_mv"] > 500


# command line

def write_waves(path, table):
    path.write_text(make_cases.wrdata_text(table))
    return str(path)


def with_columns(table, columns, extra_times=()):
    """Table resampled on its own time points and extra_times, with columns given as (times, values)."""
    time = numpy.union1d(table["time"], extra_times)
    table = {name: numpy.interp(time, table["time"], column) for name, column in table.items()}
    for name, (times, values) in columns.items():
        table[name] = numpy.interp(time, times, values)
    return table


def test_command_ramp_on_case_file():
    figures = printed(run_script("ramp", "--start", "150e-9", "--count", "9", "--waves", str(CASES / "pd_ramp.waves")))
    assert figures["inl_mv"] == pytest.approx(1.0 / 0.78, rel=1e-5)
    assert figures["gain"] == pytest.approx(0.78, rel=1e-6)


def test_command_sfdr_on_a_waveform(tmp_path):
    record = pair_sine(second=(0.1, 0.08), third=(0.05, 0.05))
    path = write_waves(tmp_path / "waves.txt", make_cases.pair_waves(
        record["sourcep"], record["sourcen"], record["heldp"], record["heldn"]))
    figures = printed(run_script("sfdr", "--start", "150e-9", "--count", "64", "--cycles", "7", "--waves", path))
    assert figures["spur_harmonic"] == 2
    assert figures["sfdr_db"] == pytest.approx(differential.sfdr_figures(record, 7)["sfdr_db"], abs=1e-4)


def test_command_common_on_a_waveform(tmp_path):
    record = common_record()
    path = write_waves(tmp_path / "waves.txt", make_cases.pair_waves(
        record["sourcep"], record["sourcen"], record["heldp"], record["heldn"]))
    figures = printed(run_script("common", "--start", "150e-9", "--count", "24", "--waves", path))
    assert figures["common_mode_mv"] == pytest.approx(1.0 / 0.78, rel=1e-5)


def test_command_supply_on_a_waveform(tmp_path):
    record = supply_record()
    count = len(record["source"])
    table = make_cases.pair_waves(record["sourcep"], record["sourcen"], record["heldp"], record["heldn"])
    # the supply at each read, 90 ns after the sampling edge at 201 ns plus whole periods
    reads = 291e-9 + numpy.arange(count) * 100e-9
    table = with_columns(table, {"v(vdd)": (reads, record["supply"])}, reads)
    path = write_waves(tmp_path / "waves.txt", table)
    figures = printed(run_script("supply", "--start", "150e-9", "--count", str(count), "--waves", path))
    assert figures["tone_mv"] == pytest.approx(0.0625 * 0.4 * 20 / 0.75, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(20.0, rel=1e-3)


def test_command_settle_on_a_waveform(tmp_path):
    record = settle_record({11: 2.5e-3})
    table = make_cases.pair_waves(record["sourcep"], record["sourcen"], record["heldp"], record["heldn"])
    reads = 291e-9 + numpy.arange(30) * 100e-9
    kick = numpy.full(30, 1.1)
    kick[12] -= 1.5e-3
    table = with_columns(table, {"v(xdut.vbp1)": (reads, numpy.full(30, 1.1)), "v(xdut.vbn2)": (reads, kick),
                                 "v(xdut.vbp3)": (reads, numpy.full(30, 0.9))}, reads)
    result = run_script("settle", "--start", "150e-9", "--count", "30", "--waves", write_waves(tmp_path / "w", table))
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(differential.NAMES["settle"])
    figures = printed(result)
    assert figures["error_mv"] == pytest.approx(2.5, rel=1e-5)
    assert figures["steps"] == 4
    assert figures["line_excursion_mv"] == pytest.approx(1.5, rel=1e-5)


def test_command_powerup_takes_each_channel_against_its_own_reference(tmp_path):
    sourcep, sourcen = numpy.full(8, 0.5), numpy.full(8, 0.3)
    reference = make_cases.pair_waves(sourcep, sourcen, numpy.full(8, 0.74), numpy.full(8, 0.585))
    late = make_cases.pair_waves(sourcep, sourcen, numpy.full(8, 0.74), numpy.full(8, 0.585) + 2e-3)
    late = with_columns(late, {"v(en)": ([0.0, 330e-9, 331e-9, 1.0], [0.0, 0.0, 1.8, 1.8])}, [330e-9, 331e-9])
    result = run_script("powerup", "--after-release", "50e-9", "--count", "1",
                        "--waves", write_waves(tmp_path / "waves.txt", late),
                        "--reference", write_waves(tmp_path / "reference.txt", reference))
    figures = printed(result)
    assert figures == {"error_mv": pytest.approx(2.0, rel=1e-6), "difference_mv": pytest.approx(2.0, rel=1e-6)}


def test_command_offset_defaults_to_the_run_folder(tmp_path):
    table = make_cases.pair_waves(numpy.full(3, 0.4), numpy.full(3, 0.4), numpy.full(3, 0.763), numpy.full(3, 0.76))
    write_waves(tmp_path / "waves.txt", table)
    result = subprocess.run([sys.executable, str(SCRIPT), "offset", "--start", "150e-9", "--count", "3"],
                            capture_output=True, text=True, cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert printed(result)["offset_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("kind", ["ramp", "sine", "offset"])
def test_command_missing_column_fails(tmp_path, kind):
    text = (CASES / "pd_ramp.waves").read_text().replace("v(voutn)", "v(voutx)", 1)
    path = tmp_path / "waves.txt"
    path.write_text(text)
    result = run_script(kind, "--start", "150e-9", "--count", "9", "--waves", str(path))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"error: {kind}:") and "v(voutn)" in result.stderr


@pytest.mark.parametrize("kind", sorted(differential.NAMES))
def test_command_garbled_file_fails(kind):
    result = run_script(kind, "--start", "150e-9", "--count", "9", "--waves", str(CASES / "pd_garbled.waves"))
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"error: {kind}:")


def test_command_missing_file_fails(tmp_path):
    result = run_script("sfdr", "--start", "150e-9", "--count", "9", "--waves", str(tmp_path / "missing.txt"))
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_missing_reference_fails(tmp_path):
    result = run_script("powerup", "--start", "150e-9", "--count", "1", "--waves", str(CASES / "pd_ramp.waves"),
                        "--reference", str(tmp_path / "missing.txt"))
    assert result.returncode == 1
    assert result.stdout == ""


def test_command_single_ended_file_fails():
    result = run_script("ramp", "--start", "150e-9", "--count", "5", "--waves", str(CASES / "ramp_bowed.waves"))
    assert result.returncode == 1
    assert "v(sourcep)" in result.stderr


def test_command_swapped_channels_fail(tmp_path):
    text = (CASES / "pd_ramp.waves").read_text()
    text = text.replace("v(voutp)", "v(swap)", 1).replace("v(voutn)", "v(voutp)", 1).replace("v(swap)", "v(voutn)", 1)
    path = tmp_path / "waves.txt"
    path.write_text(text)
    result = run_script("ramp", "--start", "150e-9", "--count", "9", "--waves", str(path))
    assert result.returncode == 1
    assert "not positive" in result.stderr
