#!/usr/bin/env python3
"""vetsample model bench: block characterisation, the model, and the whole circuit's ramp and sine at one corner."""

import os
import re
import shutil
import subprocess
import sys
import threading

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import sampled  # noqa: E402
import stagefit  # noqa: E402
from stagefit import FitError  # noqa: E402

PERIOD = 100e-9
TRACK_BEFORE_EDGE = 2e-9
RANGE_MARGIN = 0.015
STAIR_LEVELS = 32
# each large step is followed by a sample with no step, which sees only the next step through its switch
LARGE_STEPS = ("low", "low", "high", "high", "low", "low", "high", "high", "low")

# stage-1 deck: ramp samples, input steps in track, then sine samples after the sine has started
RAMP_WINDOW = (0.55e-6, 3.7e-6)
STAGE1_STEPS = (3.76e-6, 3.86e-6, 3.96e-6, 4.06e-6)
SOURCE_EDGE = 1e-9
SINE_WINDOW = (4.3e-6, 5.75e-6)
STAIR_START = 0.4e-6

# whole-circuit runs and model stimuli
CHAIN_START = 0.45e-6
CHAIN_SAMPLES = 64
CHAIN_SINE_CYCLES = 15
RAMP_SOURCE = (0.2, 0.6, 0.5e-6, 6.8e-6)
FULL_SAMPLES = 1024
FULL_SINE_CYCLES = 245
SINE_OFFSET = 0.4
SINE_AMPLITUDE = 0.2
SAMPLE_RATE = 1 / PERIOD

ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)


class BenchError(Exception):
    pass


def run_ngspice(folder, deck, header, netlist, extra=(), stimulus=None):
    """Run one deck in a folder of its own and return its waveforms."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(header, os.path.join(folder, "header.spice"))
    shutil.copy(netlist, os.path.join(folder, "cells.spice"))
    for path in (deck,) + tuple(extra):
        shutil.copy(os.path.join(ROOT, path), folder)
    if stimulus is not None:
        with open(os.path.join(folder, "stimulus.spice"), "w") as handle:
            handle.write(stimulus)
    name = os.path.basename(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.call(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        errors = [line.strip() for line in log if ERROR_LINE.match(line)]
    if status != 0 or errors:
        raise BenchError(f"{folder}: ngspice exited {status}: {'; '.join(errors[:3])}")
    return os.path.join(folder, "waves.txt")


def load(path, *columns):
    try:
        return sampled.load_waves(path, required=columns)
    except (OSError, sampled.SampleError) as error:
        raise BenchError(f"{path}: {error}") from None


def phase_times(waves):
    """Edges of phi1 and phi2 within a clock period, and the read delay."""
    time = waves["time"]
    level = numpy.median(waves["v(vdd)"]) / 2
    times = {}
    for phase in ("phi1", "phi2"):
        for direction in ("rise", "fall"):
            edges = stagefit.edges_between(time, waves[f"v({phase})"], level, direction, 1e-6, time[-1])
            if len(edges) < 4:
                raise BenchError(f"{phase} has {len(edges)} {direction} edges after 1 us")
            times[f"clocks.{phase}_{direction}_ns"] = 1e9 * numpy.median(numpy.mod(edges, PERIOD))
    times["clocks.read_delay_ns"] = 1e9 * sampled.READ_DELAY_S
    return times


def stage1_samples(waves):
    """Ramp and sine samples of stage 1, and the time constants of its steps in track."""
    time = waves["time"]
    level = numpy.median(waves["v(vdd)"]) / 2
    source = waves["v(source)"]
    hold = waves["v(hold1)"]
    taken = stagefit.crossings(time, waves["v(phi2)"], level, "fall")
    opens = stagefit.crossings(time, waves["v(phi1)"], level, "fall")
    samples = {}
    for name, (start, stop) in (("ramp", RAMP_WINDOW), ("sine", SINE_WINDOW)):
        edges = opens[(opens >= start) & (opens <= stop)]
        reads = numpy.array([next((t for t in taken if t > edge), numpy.nan) for edge in edges])
        if len(edges) < 8 or numpy.any(numpy.isnan(reads)):
            raise BenchError(f"stage 1: {len(edges)} {name} samples, or one without a stage-2 sampling edge")
        samples[name] = {
            "source": numpy.interp(edges, time, source),
            "slope": stagefit.source_slope(time, source, edges),
            "track_source": numpy.interp(edges - TRACK_BEFORE_EDGE, time, source),
            "track": numpy.interp(edges - TRACK_BEFORE_EDGE, time, hold),
            "held": numpy.interp(reads, time, hold),
        }
    taus = []
    windows = []
    for step in STAGE1_STEPS:
        start = step + SOURCE_EDGE / 2
        later = opens[opens > step]
        if len(later) == 0:
            raise BenchError(f"stage 1: phi1 does not fall after the input step at {step:g} s")
        open_ = later[0]
        final = numpy.interp(open_ - TRACK_BEFORE_EDGE, time, hold)
        windows.append(open_ - start)
        # a stage that does not follow a step at all gives no time constant from it
        if abs(final - numpy.interp(start, time, hold)) >= stagefit.LEAST_STEP_V:
            taus.append(stagefit.settling_tau(time, hold, start, final, open_))
    # with no step followed, the time constant is at least the track window, and is taken as that
    tau = float(numpy.mean(taus)) if taus else max(windows)
    return samples, tau, len(taus)


def staircase(node, levels, phase_s, edge=1e-9):
    """PWL source on node: levels[0] from the start, then levels[k] from STAIR_START + k periods + phase_s."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        switch = STAIR_START + index * PERIOD + phase_s
        points += [(switch, levels[index - 1]), (switch + edge, levels[index])]
    text = " ".join(f"{instant:.6e} {value:.6f}" for instant, value in points)
    return f"v{node} {node} 0 pwl({text})\n"


def stair_levels(low, high):
    ends = {"low": low, "high": high}
    return list(numpy.linspace(low, high, STAIR_LEVELS)) + [ends[name] for name in LARGE_STEPS]


def stair_samples(waves, input_name, output_name, phase_s, clocked):
    """Each stair level's input, and its output at the step or switch closing, before opening and at the read.

    A clocked output tracks from the closing of its switch to its opening, the
    output follower from the step to the read.  The first STAIR_LEVELS samples
    are the stair and the rest the large steps.
    """
    time = waves["time"]
    output = waves[output_name]
    level = numpy.median(waves["v(vdd)"]) / 2
    closes = stagefit.crossings(time, waves["v(phi2)"], level, "rise")
    opens = stagefit.crossings(time, waves["v(phi2)"], level, "fall")
    switches = STAIR_START + numpy.arange(STAIR_LEVELS + len(LARGE_STEPS)) * PERIOD + phase_s
    rows = []
    for switch in switches:
        close = closes[closes > switch]
        open_ = opens[opens > switch]
        if len(close) == 0 or len(open_) == 0 or open_[0] + sampled.READ_DELAY_S > time[-1]:
            raise BenchError(f"{output_name}: no track and read after the step at {switch:g} s")
        read = open_[0] + sampled.READ_DELAY_S
        begin = close[0] if clocked else switch
        end = open_[0] - TRACK_BEFORE_EDGE if clocked else read
        rows.append((numpy.interp(open_[0], time, waves[input_name]), numpy.interp(begin, time, output),
                     numpy.interp(end, time, output), numpy.interp(read, time, output), end - begin))
    table = numpy.array(rows)
    return {name: table[:, column] for column, name in enumerate(("input", "start", "track", "held", "duration"))}


def chain_samples(path):
    waves = load(path, *sampled.COLUMNS.values())
    try:
        samples = sampled.held_samples(waves, CHAIN_START, CHAIN_SAMPLES)
    except sampled.SampleError as error:
        raise BenchError(f"{path}: {error}") from None
    return samples["source"], samples["held"]


def characterise(folder, header, netlist):
    """Fit every block's parameters; returns the parameter table and a few fit figures."""
    parameters = {}
    figures = {}

    # stage 1, loaded by stage 2
    waves = load(run_ngspice(os.path.join(folder, "stage1"), "model/stage1.sp", header, netlist,
                             ["model/fixture.spice"]),
                 "v(vdd)", "v(phi1)", "v(phi2)", "v(source)", "v(hold1)")
    parameters.update(phase_times(waves))
    samples, tau, timed = stage1_samples(waves)
    figures["stage1_steps_timed"] = timed
    stage1 = stagefit.fit_stage1(samples["ramp"], samples["sine"], tau)
    figures["stage1_residual_mv"] = 1e3 * numpy.max(numpy.abs(stage1["residual"]))
    parameters.update(stage_parameters("stage1", stage1))
    parameters["stage1.tau"] = tau
    parameters.update({f"stage1.aperture{index}": value for index, value in enumerate(stage1["aperture"])})
    figures["stage1_aperture_ns"] = 1e9 * stage1["aperture"][0]
    held1 = numpy.concatenate([samples["ramp"]["held"], samples["sine"]["held"]])

    # stage 2, loaded by the output follower
    phi1_rise = 1e-9 * parameters["clocks.phi1_rise_ns"]
    phi2_rise = 1e-9 * parameters["clocks.phi2_rise_ns"]
    levels = stair_levels(held1.min() - RANGE_MARGIN, held1.max() + RANGE_MARGIN)
    waves = load(run_ngspice(os.path.join(folder, "stage2"), "model/stage2.sp", header, netlist,
                             ["model/fixture.spice"], staircase("hold1", levels, phi1_rise + 1e-9)),
                 "v(vdd)", "v(phi1)", "v(phi2)", "v(hold1)", "v(hold2)")
    samples = stair_samples(waves, "v(hold1)", "v(hold2)", phi1_rise + 1e-9, clocked=True)
    stage2 = stagefit.fit_clocked_stage(samples, STAIR_LEVELS)
    parameters.update(stage_parameters("stage2", stage2))
    parameters["stage2.tau_rise"], parameters["stage2.tau_fall"] = stage2["tau"]
    parameters["stage2.kick_rise"], parameters["stage2.kick_fall"] = stage2["kick"]
    parameters["stage2.feedthrough"] = stage2["feedthrough"]
    figures["stage2_residual_mv"] = 1e3 * numpy.max(numpy.abs(stage2["residual"]))

    # output follower into 0.5 pF, read as in the whole circuit
    stair_held = samples["held"][:STAIR_LEVELS]
    levels = stair_levels(stair_held.min(), stair_held.max())
    waves = load(run_ngspice(os.path.join(folder, "output"), "model/output.sp", header, netlist,
                             ["model/fixture.spice"], staircase("hold2", levels, phi2_rise + 1e-9)),
                 "v(vdd)", "v(phi1)", "v(phi2)", "v(hold2)", "v(vout)")
    samples = stair_samples(waves, "v(hold2)", "v(vout)", phi2_rise + 1e-9, clocked=False)
    output = stagefit.fit_follower(samples, STAIR_LEVELS)
    parameters["output.center"] = output["center"]
    parameters.update({f"output.p{index}": value for index, value in enumerate(output["transfer"])})
    parameters["output.tau_rise"], parameters["output.tau_fall"] = output["tau"]
    figures["output_residual_mv"] = 1e3 * numpy.max(numpy.abs(output["residual"]))
    return parameters, figures


def stage_parameters(stage, fit):
    table = {f"{stage}.center": fit["center"], f"{stage}.level": fit["level"]}
    table.update({f"{stage}.p{index}": value for index, value in enumerate(fit["transfer"])})
    table.update({f"{stage}.step{index}": value for index, value in enumerate(fit["step"])})
    return table


def run_model(folder, parameters_path, name, samples, arguments, pair=False):
    out = os.path.join(folder, f"{name}.txt")
    program = "vetsample_pd.vvp" if pair else "vetsample.vvp"
    command = ["vvp", "-n", os.path.join(folder, program), f"+params={parameters_path}",
               f"+out={out}", f"+samples={samples}", f"+first_ns={1e9 * CHAIN_START:g}"] + arguments
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.call(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if status != 0:
        raise BenchError(f"model run {name} exited {status}, see {name}.log")
    try:
        with open(out) as handle:
            return stagefit.read_model_samples(handle.read(), samples)
    except (OSError, FitError) as error:
        raise BenchError(f"model run {name}: {error}") from None


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in sorted(parameters.items()):
            handle.write(f"{name} {value:.12e}\n")


def compile_model(folder, pair=False):
    """The model and its testbench, or with pair the two-channel model, as vetsample.vvp or vetsample_pd.vvp."""
    sources = [os.path.join(ROOT, "model", name) for name in ("vetsample.sv", "vetsample_pd.sv", "vetsample_tb.sv")]
    target = os.path.join(folder, "vetsample_pd.vvp" if pair else "vetsample.vvp")
    command = ["iverilog", "-g2012", f"-Pvetsample_tb.PAIR={int(pair)}", "-o", target] + sources
    if subprocess.call(command) != 0:
        raise BenchError("the model does not compile")


def model_runs(folder, parameters):
    parameters_path = os.path.join(folder, "parameters.txt")
    write_parameters(parameters_path, parameters)
    compile_model(folder)
    start, stop, start_s, stop_s = RAMP_SOURCE
    ramp = [f"+ramp_start_v={start}", f"+ramp_stop_v={stop}"]
    runs = {
        "ramp": (CHAIN_SAMPLES, ["+shape=ramp"] + ramp
                 + [f"+ramp_start_ns={1e9 * start_s:g}", f"+ramp_stop_ns={1e9 * stop_s:g}"]),
        "ramp_full": (FULL_SAMPLES, ["+shape=ramp"] + ramp
                      + [f"+ramp_start_ns={1e9 * CHAIN_START:g}",
                         f"+ramp_stop_ns={1e9 * (CHAIN_START + FULL_SAMPLES * PERIOD):g}"]),
        "sine_full": (FULL_SAMPLES, ["+shape=sine", f"+sine_offset_v={SINE_OFFSET}",
                                     f"+sine_amplitude_v={SINE_AMPLITUDE}",
                                     f"+sine_frequency_hz={FULL_SINE_CYCLES * SAMPLE_RATE / FULL_SAMPLES:.9g}"]),
    }
    results = {}

    def run(name):
        try:
            results[name] = run_model(folder, parameters_path, name, *runs[name])
        except BenchError as error:
            results[name] = error

    workers = [threading.Thread(target=run, args=(name,)) for name in runs]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    for result in results.values():
        if isinstance(result, BenchError):
            raise result
    return results


def transistor_run(folder, header, netlist, name, results):
    try:
        path = run_ngspice(os.path.join(folder, name), f"model/{name}.sp", header, netlist, ["benches/harness.spice"])
        results[name] = chain_samples(path)
    except BenchError as error:
        results[name] = error


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("error: model: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 1

    # the whole circuit's ramp and sine run beside the block characterisation
    chain = {}
    workers = [threading.Thread(target=transistor_run, args=(folder, header, netlist, name, chain))
               for name in ("chain_ramp", "chain_sine")]
    for worker in workers:
        worker.start()
    try:
        parameters, figures = characterise(folder, header, netlist)
        model = model_runs(folder, parameters)
    except (BenchError, FitError, sampled.SampleError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    finally:
        for worker in workers:
            worker.join()
    for result in chain.values():
        if isinstance(result, BenchError):
            print(f"error: model: {result}", file=sys.stderr)
            return 1

    try:
        figures["agreement_mv"] = stagefit.agreement_mv(*model["ramp"], *chain["chain_ramp"])
        figures["inl_mv"] = sampled.endpoint_figures(*model["ramp"])["inl_mv"]
        figures["inl_full_mv"] = sampled.endpoint_figures(*model["ramp_full"])["inl_mv"]
        spectrum = stagefit.spectrum_figures(model["sine_full"][1], FULL_SINE_CYCLES)
        transistor_spectrum = stagefit.spectrum_figures(chain["chain_sine"][1], CHAIN_SINE_CYCLES)
    except (FitError, sampled.SampleError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    figures["sfdr_db"] = spectrum["sfdr_db"]
    figures["spur_harmonic"] = spectrum["spur_harmonic"]
    figures["sfdr_transistor_db"] = transistor_spectrum["sfdr_db"]
    figures["spur_harmonic_transistor"] = transistor_spectrum["spur_harmonic"]

    for name in ("agreement_mv", "inl_full_mv", "sfdr_db", "spur_harmonic", "inl_mv",
                 "sfdr_transistor_db", "spur_harmonic_transistor", "stage1_residual_mv", "stage1_aperture_ns",
                 "stage1_steps_timed", "stage2_residual_mv", "output_residual_mv"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
