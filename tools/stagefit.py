"""Stage transfers, hold steps and time constants for the vetsample model, and the model's figures."""

import math

import numpy
from numpy.polynomial import polynomial

from sampled import SampleError, crossings, endpoint_errors, input_referred

SETTLED_SHARE = 1.0 - math.exp(-1.0)
# an output that moves less than this on a step has not followed it
LEAST_STEP_V = 1e-3


class FitError(Exception):
    pass


def fit_polynomial(x, y, order, center):
    """Coefficients, lowest first, of a polynomial in (x - center) by least squares."""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise FitError(f"{x.size} inputs against {y.size} outputs")
    if len(x) < order + 3:
        raise FitError(f"{len(x)} points are too few for an order-{order} fit")
    if not (numpy.all(numpy.isfinite(x)) and numpy.all(numpy.isfinite(y))):
        raise FitError("a point is not finite")
    if numpy.ptp(x) <= 0:
        raise FitError("the input does not move")
    return polynomial.polyfit(x - center, y, order)


def evaluate(coefficients, x, center):
    return polynomial.polyval(numpy.asarray(x, dtype=float) - center, coefficients)


def derivative(coefficients, x, center):
    return polynomial.polyval(numpy.asarray(x, dtype=float) - center, polynomial.polyder(coefficients))


def fit_static(inputs, track, held, order=3, step_order=2):
    """Transfer from the input to the tracked value, and the hold step as a function of that value."""
    inputs = numpy.asarray(inputs, dtype=float)
    track = numpy.asarray(track, dtype=float)
    held = numpy.asarray(held, dtype=float)
    center = 0.5 * (inputs.min() + inputs.max())
    level = 0.5 * (track.min() + track.max())
    transfer = fit_polynomial(inputs, track, order, center)
    step = fit_polynomial(track, held - track, step_order, level)
    return {"center": center, "transfer": transfer, "level": level, "step": step}


def end_tau(distance, residual, duration, floor=1e-6):
    """First-order time constant that leaves residual of distance after duration.

    A residual under floor times the distance, or past the target, reads as
    settled to that floor.
    """
    share = residual / distance if distance != 0 else numpy.nan
    if not numpy.isfinite(share) or not duration > 0:
        raise FitError(f"cannot time a step of {distance:g} V with {residual:g} V left after {duration:g} s")
    if share >= 1:
        raise FitError(f"the step of {distance:g} V never moved towards its target")
    return duration / math.log(1 / max(share, floor))


def fit_clocked_stage(samples, stair_count, order=3, passes=3):
    """Transfer, hold step, settling and feedthrough of a stage whose input is constant while it tracks.

    samples holds, per sample in order, the input, the output when the switch
    closes (start), the tracked output before it opens, the read output in hold
    and the track time.  The first stair_count samples climb in small steps and
    give the transfer and the hold step.  The rest alternate large steps: a
    sample with a large step of its own gives the time constant, rising or
    falling, that leaves its residual at the end of track, and the share of its
    own step that it gains or loses as it opens (the part of a slewing step that
    a first-order approach misses).  A sample of no step of its own before a
    large one gives the share of the next input change that reaches the read
    (feedthrough), since the read comes after that change.
    """
    inputs = numpy.asarray(samples["input"], dtype=float)
    start = numpy.asarray(samples["start"], dtype=float)
    track = numpy.asarray(samples["track"], dtype=float)
    held = numpy.asarray(samples["held"], dtype=float)
    duration = numpy.asarray(samples["duration"], dtype=float)
    stair = numpy.arange(len(inputs)) < stair_count
    large = 0.5 * numpy.ptp(inputs)
    own = numpy.diff(inputs, prepend=inputs[0])
    following = numpy.diff(inputs, append=inputs[-1])
    settling = ~stair & (numpy.abs(own) > large)
    coupled = ~stair & (numpy.abs(own) < 1e-6) & (numpy.abs(following) > large)
    if not (numpy.any(settling & (own > 0)) and numpy.any(settling & (own < 0)) and numpy.any(coupled)):
        raise FitError("the large steps do not hold a rise, a fall and a step with no step before it")

    fit = fit_static(inputs[stair], track[stair], held[stair], order)
    fit["tau"] = step_taus(evaluate(fit["transfer"], inputs, fit["center"]), start, track, duration, own, settling)
    approached = clocked_track(fit, inputs, start, duration)
    moved = approached - start
    rising, falling = settling & (own > 0), settling & (own < 0)

    # the stair's own small steps and next steps are put back before its hold step is fitted
    fit["feedthrough"] = 0.0
    fit["kick"] = (0.0, 0.0)
    for _ in range(passes):
        kick = numpy.where(moved > 0, fit["kick"][0], fit["kick"][1]) * moved
        fit["step"] = fit_polynomial(track[stair], (held - track - fit["feedthrough"] * following - kick)[stair],
                                     2, fit["level"])
        stepped = held - track - evaluate(fit["step"], track, fit["level"])
        fit["feedthrough"] = float(numpy.mean(stepped[coupled] / following[coupled]))
        opened = held - approached - evaluate(fit["step"], approached, fit["level"]) - fit["feedthrough"] * following
        fit["kick"] = (float(numpy.mean(opened[rising] / moved[rising])),
                       float(numpy.mean(opened[falling] / moved[falling])))
    fit["residual"] = held - clocked_held(fit, inputs, start, duration, following)
    return fit


def clocked_track(fit, inputs, start, duration):
    """Output of a first-order approach from start towards the transfer of the input after duration."""
    target = evaluate(fit["transfer"], inputs, fit["center"])
    tau = numpy.where(target > start, fit["tau"][0], fit["tau"][1])
    return target - (target - start) * numpy.exp(-numpy.asarray(duration) / tau)


def clocked_held(fit, inputs, start, duration, following):
    approached = clocked_track(fit, inputs, start, duration)
    moved = approached - start
    kick = numpy.where(moved > 0, fit["kick"][0], fit["kick"][1]) * moved
    return (approached + evaluate(fit["step"], approached, fit["level"]) + kick
            + fit["feedthrough"] * numpy.asarray(following))


def fit_follower(samples, stair_count, order=3):
    """Transfer of an unclocked follower to its read, and its time constants from large steps.

    samples holds, per sample, the input, the output at the step (start) and at
    the read (held), and the time between them.
    """
    inputs = numpy.asarray(samples["input"], dtype=float)
    stair = slice(0, stair_count)
    center = 0.5 * (numpy.min(inputs[stair]) + numpy.max(inputs[stair]))
    fit = {"center": center, "transfer": fit_polynomial(inputs[stair], samples["held"][stair], order, center)}
    fit["residual"] = numpy.asarray(samples["held"][stair]) - evaluate(fit["transfer"], inputs[stair], center)
    own = numpy.diff(inputs, prepend=inputs[0])
    large = (numpy.arange(len(inputs)) >= stair_count) & (numpy.abs(own) > 0.5 * numpy.ptp(inputs))
    fit["tau"] = step_taus(evaluate(fit["transfer"], inputs, center), samples["start"], samples["held"],
                           samples["duration"], own, large)
    return fit


def step_taus(target, start, end, duration, own, large):
    """Median rising and falling time constants of the large steps, each from what it left at its end."""
    taus = {"rise": [], "fall": []}
    for index in numpy.nonzero(large)[0]:
        taus["rise" if own[index] > 0 else "fall"].append(
            end_tau(target[index] - start[index], target[index] - end[index], duration[index]))
    if not (taus["rise"] and taus["fall"]):
        raise FitError("the large steps do not go both ways")
    return float(numpy.median(taus["rise"])), float(numpy.median(taus["fall"]))


def fit_stage1(ramp, sine, tau, order=3, passes=3):
    """Stage-1 transfer and hold step from a slow clocked ramp, and its aperture from a fast sine.

    ramp and sine hold, per sample, the source voltage and slope at the sampling
    edge and the held value; ramp also holds the tracked value before the edge
    with the source at that instant.  In track, hold1 approaches the transfer of
    the source with the time constant tau, timed from steps, and the switch opens
    an aperture time after the edge that is linear in the level.  A held sample
    thus lags the edge by tau less the aperture, times the rate of the transfer.
    The sine's samples may sit a fraction of a millivolt from the ramp's, since
    its large steps kick the bias lines, so the aperture fit takes a free offset,
    which the model leaves out.  The model opens the switch at the edge where the
    fitted aperture is negative, so such a fit shows in its residual and figures.
    """
    if not tau > 0:
        raise FitError(f"the stage-1 time constant {tau} is not positive")
    center = 0.5 * (numpy.min(ramp["track_source"]) + numpy.max(ramp["track_source"]))
    slope = numpy.asarray(ramp["slope"], dtype=float)
    # the first pass takes the transfer's slope as one
    track_rate = slope
    aperture = numpy.zeros(2)
    for _ in range(passes):
        transfer = fit_polynomial(ramp["track_source"], numpy.asarray(ramp["track"]) + tau * track_rate,
                                  order, center)
        track_rate = derivative(transfer, ramp["track_source"], center) * slope
        fit = {"center": center, "transfer": transfer, "aperture": aperture, "tau": tau}
        tracked = evaluate(transfer, ramp["source"], center)
        fit["level"] = 0.5 * (tracked.min() + tracked.max())
        opened = tracked + stage1_lag(fit, ramp["source"], ramp["slope"])
        fit["step"] = fit_polynomial(opened, numpy.asarray(ramp["held"]) - opened, 2, fit["level"])
        aperture, offset = fit_aperture(fit, sine)
    fit["aperture"] = aperture
    fit["sine_offset"] = offset
    fit["residual"] = numpy.asarray(sine["held"]) - offset - stage1_held(fit, sine["source"], sine["slope"])
    return fit


def stage1_lag(fit, source, slope):
    """Distance of the opened value from the transfer: (aperture - tau) times the transfer's rate."""
    source = numpy.asarray(source, dtype=float)
    transfer_rate = derivative(fit["transfer"], source, fit["center"]) * numpy.asarray(slope, dtype=float)
    tracked = evaluate(fit["transfer"], source, fit["center"])
    return (evaluate(fit["aperture"], tracked, fit["level"]) - fit["tau"]) * transfer_rate


def stage1_held(fit, source, slope):
    opened = evaluate(fit["transfer"], source, fit["center"]) + stage1_lag(fit, source, slope)
    return opened + evaluate(fit["step"], opened, fit["level"])


def fit_aperture(fit, sine):
    source = numpy.asarray(sine["source"], dtype=float)
    slope = numpy.asarray(sine["slope"], dtype=float)
    transfer_rate = derivative(fit["transfer"], source, fit["center"]) * slope
    level = evaluate(fit["transfer"], source, fit["center"]) - fit["level"]
    residual = numpy.asarray(sine["held"]) - stage1_held(dict(fit, aperture=numpy.zeros(2)), source, slope)
    if len(residual) < 6 or not numpy.all(numpy.isfinite(residual)):
        raise FitError("too few or unreadable sine samples for the stage-1 aperture")
    columns = numpy.column_stack([transfer_rate, transfer_rate * level, numpy.ones(len(level))])
    solution, *_ = numpy.linalg.lstsq(columns, residual, rcond=None)
    return solution[:2], solution[2]


def settling_tau(time, wave, start, final, stop):
    """Time from start until wave has covered 1 - 1/e of its way to final, before stop."""
    begin = numpy.interp(start, time, wave)
    if abs(final - begin) < LEAST_STEP_V:
        raise FitError(f"a step of {1e3 * abs(final - begin):.3g} mV is too small to time")
    level = begin + SETTLED_SHARE * (final - begin)
    inside = (time >= start) & (time <= stop)
    found = crossings(time[inside], wave[inside], level, "rise" if final > begin else "fall")
    if len(found) == 0:
        raise FitError(f"the wave never covers {SETTLED_SHARE:.3f} of its step after {start:g} s")
    return found[0] - start


def edges_between(time, wave, level, direction, start, stop):
    found = crossings(time, wave, level, direction)
    return found[(found >= start) & (found <= stop)]


def source_slope(time, wave, instants, half_width=0.5e-9):
    return (numpy.interp(instants + half_width, time, wave)
            - numpy.interp(instants - half_width, time, wave)) / (2 * half_width)


def agreement_mv(model_source, model_held, transistor_source, transistor_held):
    """Largest difference between the two ramps' endpoint errors, input-referred, in mV."""
    if len(model_held) != len(transistor_held):
        raise FitError(f"{len(model_held)} model samples against {len(transistor_held)} transistor samples")
    try:
        model_errors, model_gain = endpoint_errors(numpy.asarray(model_source), numpy.asarray(model_held))
        transistor_errors, transistor_gain = endpoint_errors(numpy.asarray(transistor_source),
                                                             numpy.asarray(transistor_held))
    except SampleError as error:
        raise FitError(str(error)) from None
    difference = input_referred(model_errors, model_gain) - input_referred(transistor_errors, transistor_gain)
    return 1e3 * numpy.max(numpy.abs(difference))


def spectrum_figures(held, cycles, harmonics=10):
    """SFDR of a coherently sampled sine, with the harmonic order of the largest spur (0 if none)."""
    held = numpy.asarray(held, dtype=float)
    count = len(held)
    if not 0 < cycles < count / 2:
        raise FitError(f"{cycles} cycles cannot be resolved in {count} samples")
    if math.gcd(cycles, count) != 1:
        raise FitError(f"{cycles} cycles in {count} samples repeat the same sample phases")
    if not numpy.all(numpy.isfinite(held)):
        raise FitError("a sample is not finite")
    magnitude = numpy.abs(numpy.fft.rfft(held - numpy.mean(held)))
    fundamental = magnitude[cycles]
    spurs = magnitude.copy()
    spurs[0] = 0.0
    spurs[cycles] = 0.0
    spur = int(numpy.argmax(spurs))
    if spurs[spur] <= 0 or fundamental <= 0:
        raise FitError("the spectrum has no fundamental or no spur")
    harmonic = 0
    for order in range(2, harmonics + 1):
        folded = order * cycles % count
        if min(folded, count - folded) == spur:
            harmonic = order
            break
    return {"sfdr_db": 20 * math.log10(fundamental / spurs[spur]), "spur_bin": spur, "spur_harmonic": harmonic}


def read_parameters(text):
    """The model's parameter file: one name and value a line."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            name, value = words
            parameters[name] = float(value)
        except ValueError:
            raise FitError(f"parameter line {number} is not a name and a number: {line[:80]!r}") from None
    return parameters


def stage_bows(parameters, low=0.2, high=0.6):
    """Input-referred bow of each stage's quadratic term over the span that the stage sees.

    A quadratic term c of a stage whose input swings by plus or minus h moves
    the middle of the span by c h^2 from the line through its ends. That bow
    is carried to vout by the gains of the later stages and referred to the
    input as the ramp figure is. A negative bow curves the other way.
    """
    try:
        gain1 = parameters["stage1.p1"]
        gain2 = parameters["stage2.p1"]
        gain3 = parameters["output.p1"]
        terms = {
            "stage1_transfer": (parameters["stage1.p2"], 0.5 * (high - low), gain2 * gain3),
            "stage1_step": (parameters["stage1.step2"], 0.5 * (high - low) * gain1, gain2 * gain3),
            "stage2_transfer": (parameters["stage2.p2"], 0.5 * (high - low) * gain1, gain3),
            "stage2_step": (parameters["stage2.step2"], 0.5 * (high - low) * gain1 * gain2, gain3),
            "output_transfer": (parameters["output.p2"], 0.5 * (high - low) * gain1 * gain2, 1.0),
        }
    except KeyError as error:
        raise FitError(f"parameter {error.args[0]} is missing") from None
    chain = gain1 * gain2 * gain3
    if chain <= 0:
        raise FitError(f"chain gain {chain:.4g} is not positive")
    bows = {name: 1e3 * input_referred(quadratic * half ** 2 * later, chain)
            for name, (quadratic, half, later) in terms.items()}
    bows["sum"] = sum(bows.values())
    return bows


def read_model_samples(text, count):
    """Source and held columns written by the model's testbench, exactly count rows."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FitError(f"line {number}: unreadable: {line[:80]!r}") from None
        if len(row) != 2:
            raise FitError(f"line {number}: {len(row)} values, not 2")
        rows.append(row)
    if len(rows) != count:
        raise FitError(f"{len(rows)} samples written, {count} expected")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise FitError("a sample is not finite")
    return table[:, 0], table[:, 1]
