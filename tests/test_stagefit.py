import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))

import stagefit  # noqa: E402
from stagefit import FitError  # noqa: E402

CENTER = 0.4
TRANSFER = numpy.array([1.15, 0.97, -0.12, 0.3])
STEP = numpy.array([-2e-3, 4e-3, 0.0])
LEVEL = 1.15
TAU = 1.8e-9
APERTURE = numpy.array([1.6e-9, 1.2e-9])


def stage1_data(aperture=APERTURE, tau=TAU, offset=0.0):
    poly = numpy.polynomial.polynomial

    def rate(source, slope):
        return poly.polyval(source - CENTER, poly.polyder(TRANSFER)) * slope

    def held(source, slope):
        tracked = poly.polyval(source - CENTER, TRANSFER)
        opened = tracked + (poly.polyval(tracked - LEVEL, aperture) - tau) * rate(source, slope)
        return opened + poly.polyval(opened - LEVEL, STEP)

    ramp_source = numpy.linspace(0.19, 0.61, 32)
    ramp_slope = numpy.full(32, 0.42 / 3.2e-6)
    track_source = ramp_source - 2e-9 * ramp_slope
    ramp = {"source": ramp_source, "slope": ramp_slope, "track_source": track_source,
            "track": poly.polyval(track_source - CENTER, TRANSFER) - tau * rate(track_source, ramp_slope),
            "held": held(ramp_source, ramp_slope)}
    phase = 2 * math.pi * 15 / 64 * numpy.arange(15) + 0.3
    omega = 2 * math.pi * 2.34375e6
    sine_source = CENTER + 0.2 * numpy.cos(phase)
    sine_slope = -0.2 * omega * numpy.sin(phase)
    sine = {"source": sine_source, "slope": sine_slope, "held": held(sine_source, sine_slope) + offset}
    return ramp, sine


# polynomial fits

def test_known_cubic_is_recovered():
    x = numpy.linspace(0.2, 0.6, 20)
    y = numpy.polynomial.polynomial.polyval(x - CENTER, TRANSFER)
    assert stagefit.fit_polynomial(x, y, 3, CENTER) == pytest.approx(TRANSFER, abs=1e-9)


def test_doubled_gain_is_not_read_as_the_true_gain():
    x = numpy.linspace(0.2, 0.6, 20)
    y = numpy.polynomial.polynomial.polyval(x - CENTER, 2 * TRANSFER)
    assert stagefit.fit_polynomial(x, y, 3, CENTER)[1] == pytest.approx(2 * 0.97, abs=1e-9)


@pytest.mark.parametrize("x, y", [
    ([0.2, 0.3, 0.4, 0.5], [1.0, 1.1, 1.2, 1.3]),
    ([0.2, 0.3, 0.4, 0.5, 0.6, 0.7], [1.0, 1.1, float("nan"), 1.3, 1.4, 1.5]),
    ([0.4] * 8, [1.0] * 8),
    ([0.2, 0.3, 0.4, 0.5, 0.6, 0.7], [1.0, 1.1, 1.2]),
])
def test_unfit_data_fails(x, y):
    with pytest.raises(FitError):
        stagefit.fit_polynomial(x, y, 3, CENTER)


# stage 1

def test_stage1_transfer_step_and_aperture_are_recovered():
    fit = stagefit.fit_stage1(*stage1_data(), TAU)
    inputs = numpy.linspace(0.2, 0.6, 10)
    assert stagefit.evaluate(fit["transfer"], inputs, fit["center"]) == pytest.approx(
        numpy.polynomial.polynomial.polyval(inputs - CENTER, TRANSFER), abs=2e-6)
    levels = numpy.linspace(0.95, 1.4, 10)
    assert stagefit.evaluate(fit["aperture"], levels, fit["level"]) == pytest.approx(
        numpy.polynomial.polynomial.polyval(levels - LEVEL, APERTURE), abs=0.01e-9)
    assert stagefit.evaluate(fit["step"], LEVEL, fit["level"]) == pytest.approx(-2e-3, abs=2e-6)
    assert numpy.max(numpy.abs(fit["residual"])) < 20e-6


def test_stage1_sine_offset_is_kept_out_of_the_aperture():
    fit = stagefit.fit_stage1(*stage1_data(offset=0.4e-3), TAU)
    assert fit["sine_offset"] == pytest.approx(0.4e-3, abs=2e-6)
    assert fit["aperture"] == pytest.approx(APERTURE, rel=0.01)


def test_stage1_time_constant_moves_the_aperture_with_it():
    ramp, sine = stage1_data()
    fit = stagefit.fit_stage1(ramp, sine, 2 * TAU)
    assert fit["aperture"][0] == pytest.approx(APERTURE[0] + TAU, rel=0.01)


def test_stage1_with_a_reversed_slope_gives_another_aperture():
    ramp, sine = stage1_data()
    sine["slope"] = -sine["slope"]
    fit = stagefit.fit_stage1(ramp, sine, TAU)
    assert abs(stagefit.evaluate(fit["aperture"], LEVEL, fit["level"]) - APERTURE[0]) > 0.3e-9


def test_stage1_negative_aperture_is_returned_as_fitted():
    fit = stagefit.fit_stage1(*stage1_data(aperture=numpy.array([-0.2e-9, 0.0])), TAU)
    assert fit["aperture"][0] == pytest.approx(-0.2e-9, abs=0.01e-9)


def test_stage1_with_a_garbled_sample_or_time_constant_fails():
    ramp, sine = stage1_data()
    ramp["track"][5] = float("nan")
    with pytest.raises(FitError):
        stagefit.fit_stage1(ramp, sine, TAU)
    with pytest.raises(FitError):
        stagefit.fit_stage1(*stage1_data(), 0.0)


# clocked stage and follower

STAGE2 = {"center": 1.15, "transfer": numpy.array([0.5, 0.84, 0.02, -0.007]), "level": 0.5,
          "step": numpy.array([-1.9e-3, 1.8e-3, 0.0]), "tau": (6.0e-9, 6.6e-9), "kick": (-6e-3, 1e-3),
          "feedthrough": 2.75e-3}


def clocked_data(truth=STAGE2):
    inputs = numpy.concatenate([numpy.linspace(0.93, 1.37, 32), [0.93, 0.93, 1.37, 1.37, 0.93, 0.93, 1.37, 1.37, 0.93]])
    following = numpy.diff(inputs, append=inputs[-1])
    duration = numpy.full(len(inputs), 47.6e-9)
    start = numpy.zeros(len(inputs))
    held = numpy.zeros(len(inputs))
    start[0] = stagefit.evaluate(truth["transfer"], inputs[0], truth["center"])
    for index in range(len(inputs)):
        if index:
            start[index] = held[index - 1]
        held[index] = stagefit.clocked_held(truth, inputs[index:index + 1], start[index:index + 1],
                                            duration[index:index + 1], following[index:index + 1])[0]
    track = stagefit.clocked_track(truth, inputs, start, duration)
    return {"input": inputs, "start": start, "track": track, "held": held, "duration": duration}


def test_clocked_stage_is_recovered():
    fit = stagefit.fit_clocked_stage(clocked_data(), 32)
    inputs = numpy.linspace(0.93, 1.37, 7)
    assert stagefit.evaluate(fit["transfer"], inputs, fit["center"]) == pytest.approx(
        stagefit.evaluate(STAGE2["transfer"], inputs, STAGE2["center"]), abs=1e-5)
    assert fit["tau"] == pytest.approx(STAGE2["tau"], rel=0.01)
    assert fit["kick"] == pytest.approx(STAGE2["kick"], abs=5e-5)
    assert fit["feedthrough"] == pytest.approx(STAGE2["feedthrough"], abs=2e-5)
    assert numpy.max(numpy.abs(fit["residual"])) < 20e-6


def test_clocked_stage_rise_and_fall_are_kept_apart():
    swapped = dict(STAGE2, tau=STAGE2["tau"][::-1], kick=STAGE2["kick"][::-1])
    fit = stagefit.fit_clocked_stage(clocked_data(swapped), 32)
    assert fit["tau"] == pytest.approx(swapped["tau"], rel=0.01)
    assert fit["kick"] == pytest.approx(swapped["kick"], abs=5e-5)


def test_clocked_stage_without_its_large_steps_fails():
    data = clocked_data()
    cut = {name: values[:34] for name, values in data.items()}
    with pytest.raises(FitError):
        stagefit.fit_clocked_stage(cut, 32)


def test_follower_transfer_and_time_constants_are_recovered():
    transfer = numpy.array([0.98, 0.886, 0.0013, -0.0015])
    inputs = numpy.concatenate([numpy.linspace(0.3, 0.7, 32), [0.3, 0.3, 0.7, 0.7, 0.3]])
    target = stagefit.evaluate(transfer, inputs, 0.5)
    # the stair settles fully, the large steps leave a residual of about 1%
    start = numpy.concatenate([target[:32], target[31:36]])
    tau = numpy.where(target > start, 20e-9, 15e-9)
    held = target - (target - start) * numpy.exp(-86.6e-9 / tau)
    samples = {"input": inputs, "start": start, "held": held, "duration": numpy.full(len(inputs), 86.6e-9)}
    fit = stagefit.fit_follower(samples, 32)
    assert fit["tau"] == pytest.approx((20e-9, 15e-9), rel=1e-6)
    assert fit["transfer"] == pytest.approx(transfer, abs=1e-9)


def test_end_time_constant():
    assert stagefit.end_tau(0.3, 0.3 * math.exp(-5), 50e-9) == pytest.approx(10e-9, rel=1e-9)
    assert stagefit.end_tau(-0.3, -0.3 * math.exp(-5), 50e-9) == pytest.approx(10e-9, rel=1e-9)
    assert stagefit.end_tau(0.3, -1e-3, 50e-9) == pytest.approx(50e-9 / math.log(1e6), rel=1e-9)
    with pytest.raises(FitError):
        stagefit.end_tau(0.3, 0.31, 50e-9)
    with pytest.raises(FitError):
        stagefit.end_tau(0.0, 0.0, 50e-9)


# settling time constants

def exponential(tau, begin, final):
    time = numpy.linspace(0, 100e-9, 2001)
    return time, final + (begin - final) * numpy.exp(-time / tau)


@pytest.mark.parametrize("begin, final", [(0.9, 1.2), (1.2, 0.9)])
def test_time_constant_of_either_step_is_recovered(begin, final):
    time, wave = exponential(5e-9, begin, final)
    assert stagefit.settling_tau(time, wave, 0.0, final, 100e-9) == pytest.approx(5e-9, rel=0.01)


def test_time_constant_is_taken_from_the_given_start():
    time, wave = exponential(5e-9, 0.9, 1.2)
    wave = numpy.where(time < 10e-9, 0.9, 1.2 - 0.3 * numpy.exp(-(time - 10e-9) / 5e-9))
    assert stagefit.settling_tau(time, wave, 10e-9, 1.2, 100e-9) == pytest.approx(5e-9, rel=0.01)


def test_step_too_small_or_never_covered_fails():
    time, wave = exponential(5e-9, 0.9, 0.9005)
    with pytest.raises(FitError):
        stagefit.settling_tau(time, wave, 0.0, 0.9005, 100e-9)
    time, wave = exponential(5e-9, 0.9, 1.2)
    with pytest.raises(FitError):
        stagefit.settling_tau(time, wave, 0.0, 1.8, 100e-9)


# agreement

def ramp_pair(bow_mv):
    source = numpy.linspace(0.2, 0.6, 64)
    transistor = 0.6 + 0.75 * source
    model = transistor + 1e-3 * bow_mv * (1 - ((source - 0.4) / 0.2) ** 2)
    return source, model, transistor


def test_agreement_of_equal_errors_is_zero():
    source, model, transistor = ramp_pair(0.0)
    assert stagefit.agreement_mv(source, model + 0.01, source, 1.1 * transistor) == pytest.approx(0.0, abs=1e-9)


def test_agreement_reads_a_bow_in_input_terms_in_both_orders():
    source, model, transistor = ramp_pair(0.3)
    assert stagefit.agreement_mv(source, model, source, transistor) == pytest.approx(0.4, rel=1e-3)
    assert stagefit.agreement_mv(source, transistor, source, model) == pytest.approx(0.4, rel=1e-3)


def test_agreement_of_unequal_or_falling_ramps_fails():
    source, model, transistor = ramp_pair(0.3)
    with pytest.raises(FitError):
        stagefit.agreement_mv(source[:-1], model[:-1], source, transistor)
    with pytest.raises(FitError):
        stagefit.agreement_mv(source, model, source, transistor[::-1])


# spectrum

def coherent(second_db, third_db, count=1024, cycles=245):
    phase = 2 * math.pi * cycles * numpy.arange(count) / count + 0.4
    return (0.2 * numpy.sin(phase) + 0.2 * 10 ** (second_db / 20) * numpy.sin(2 * phase + 1)
            + 0.2 * 10 ** (third_db / 20) * numpy.sin(3 * phase))


def test_sfdr_and_its_harmonic_are_read_in_both_orders():
    figures = stagefit.spectrum_figures(coherent(-47.0, -60.0), 245)
    assert figures["sfdr_db"] == pytest.approx(47.0, abs=0.01)
    assert figures["spur_harmonic"] == 2
    figures = stagefit.spectrum_figures(coherent(-60.0, -47.0), 245)
    assert figures["sfdr_db"] == pytest.approx(47.0, abs=0.01)
    assert figures["spur_harmonic"] == 3


def test_sfdr_of_a_short_record_folds_the_harmonics():
    figures = stagefit.spectrum_figures(coherent(-46.0, -70.0, 64, 15), 15)
    assert figures["sfdr_db"] == pytest.approx(46.0, abs=0.01)
    assert figures["spur_harmonic"] == 2


@pytest.mark.parametrize("cycles", [0, 256, 600])
def test_sfdr_of_an_incoherent_record_fails(cycles):
    with pytest.raises(FitError):
        stagefit.spectrum_figures(coherent(-47.0, -60.0), cycles)


def test_sfdr_of_a_garbled_record_fails():
    samples = coherent(-47.0, -60.0)
    samples[10] = float("inf")
    with pytest.raises(FitError):
        stagefit.spectrum_figures(samples, 245)


# model output

def test_model_samples_are_read():
    source, held = stagefit.read_model_samples("2.0e-01 8.0e-01\n2.1e-01 8.1e-01\n", 2)
    assert list(source) == [0.2, 0.21]
    assert list(held) == [0.8, 0.81]


@pytest.mark.parametrize("text", ["", "2.0e-01 8.0e-01\n", "2.0e-01 x\n2.1e-01 8.1e-01\n",
                                  "2.0e-01\n2.1e-01 8.1e-01\n", "2.0e-01 nan\n2.1e-01 8.1e-01\n"])
def test_missing_or_garbled_model_samples_fail(text):
    with pytest.raises(FitError):
        stagefit.read_model_samples(text, 2)


# bow of each stage

def chain_parameters(**changes):
    parameters = {"stage1.p1": 0.9, "stage2.p1": 0.8, "output.p1": 0.85,
                  "stage1.p2": 0.0, "stage1.step2": 0.0, "stage2.p2": 0.0, "stage2.step2": 0.0,
                  "output.p2": 0.0}
    parameters.update(changes)
    return parameters


def test_stage2_bow_is_carried_and_referred_to_the_input():
    bows = stagefit.stage_bows(chain_parameters(**{"stage2.p2": 0.025}))
    # hold1 swings 0.18 V each way, so hold2 bows 0.81 mV, vout 0.6885 mV, over a chain gain of 0.612
    assert bows["stage2_transfer"] == pytest.approx(0.025 * 0.18 ** 2 * 0.85 / 0.612 * 1e3, rel=1e-9)
    assert bows["stage1_transfer"] == 0.0
    assert bows["sum"] == pytest.approx(bows["stage2_transfer"], rel=1e-12)


@pytest.mark.parametrize("first, second", [("stage1.step2", "output.p2"), ("output.p2", "stage1.step2")])
def test_bows_keep_their_signs_and_add(first, second):
    bows = stagefit.stage_bows(chain_parameters(**{first: 0.02, second: -0.02}))
    by_key = {"stage1.step2": "stage1_step", "output.p2": "output_transfer"}
    assert bows[by_key[first]] > 0 > bows[by_key[second]]
    assert bows["sum"] == pytest.approx(bows[by_key[first]] + bows[by_key[second]], rel=1e-12)
    # the step sees hold1's 0.18 V half span and the output hold2's 0.144 V
    ratio = abs(bows["stage1_step"] / bows["output_transfer"])
    assert ratio == pytest.approx(0.18 ** 2 * 0.8 * 0.85 / 0.144 ** 2, rel=1e-9)


def test_bows_need_every_parameter():
    parameters = chain_parameters()
    del parameters["stage2.p2"]
    with pytest.raises(stagefit.FitError, match="stage2.p2"):
        stagefit.stage_bows(parameters)


def test_parameter_file_round_trip_and_garbage():
    assert stagefit.read_parameters("stage1.p1 9.2e-01\n\noutput.p2 -3e-3\n") == {"stage1.p1": 0.92, "output.p2": -0.003}
    with pytest.raises(stagefit.FitError):
        stagefit.read_parameters("stage1.p1 nine\n")
    with pytest.raises(stagefit.FitError):
        stagefit.read_parameters("stage1.p1\n")
