#!/usr/bin/env python3
"""Model bench: block runs give the model's parameters, the model runs the pulse bench's pulses."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import make_stimulus  # noqa: E402
import measure  # noqa: E402
from model.run import ModelError, compile_model, run_model  # noqa: E402

PULSES = [(3617e-9, 0.15, "150"), (4606.25e-9, 0.25, "250"), (5615e-9, 0.4, "400")]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Block decks and the figures that each must print.
BLOCK_DECKS = {
    "front": ("benches/model_front.sp", ["cell_na_700", "cell_na_800", "cell_na_900", "cell_na_1000", "cell_na_1100",
                                         "cell_na_1200", "front_tau_ns", "front_tau_high_ns", "cell_tau_low_ns",
                                         "cell_tau_high_ns"]),
    "trip": ("benches/model_trip.sp", ["trip_test_a_na", "trip_test_b_na"]),
    "dac": ("benches/model_dac.sp", ["lsb_na", "pedestal_na"]),
    "timing": ("benches/model_timing.sp", ["track_start_ns", "track_end_ns", "hold_start_ns", "hold_end_ns",
                                           "latch_ns", "release_ns", "flag_ns"]),
    "leak": ("benches/model_leak.sp", ["leak_700_pa", "leak_1100_pa"]),
    "hold": ("benches/model_hold.sp", ["hold_lag_low_ns", "hold_lag_high_ns", "ramp_inject_750_mv",
                                       "ramp_inject_900_mv", "ramp_inject_1100_mv"]),
    "core": ("benches/core_sample.sp", ["offset_na", "ramp_error_pct", "gain_45_pct"]),
    "comparator": ("benches/comparator_decision.sp", ["decision_ns", "trip_na"]),
    "sample_hold": ("benches/sample_hold_settle.sp", ["ron_kohm", "inject_700_mv", "inject_900_mv", "inject_1100_mv"]),
    "buffer_settle": ("benches/readout_buffer_settle.sp", ["offset_mv"]),
    "noise": ("benches/noise_estimate.sp", ["noise_decision_mv"]),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(RuntimeError):
    pass


# DECK ASSEMBLY
def subcircuits(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)}


def inline(path, leaf_cells):
    """The deck with its leaf cells dropped and its other includes read in, as signoff assembles a deck."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            included = (Path(path).parent / match.group(1).strip("'\"")).resolve()
            if included.parent == ROOT / "cells" and included.stem in leaf_cells:
                continue
            lines.extend(inline(included, leaf_cells).splitlines())
            continue
        lines.append(line)
    return "\n".join(lines)


def assemble(deck, header, netlist, leaf_cells, replace=None):
    body = inline(ROOT / deck, leaf_cells)
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{deck}: the line to replace is missing: {old}")
        body = body.replace(old, new)
    title, _, rest = body.partition("\n")
    defined = subcircuits(Path(netlist).read_text()) | subcircuits(rest)
    # The kit's cells come extracted in the netlist, so the bench must list every one it uses.
    used = {name.lower() for name in re.findall(r"\b(sky130_fd_sc_hd__\w+)", rest)}
    missing = sorted(used - defined)
    if missing:
        raise BenchError(f"{deck}: the netlist lacks the kit cells {', '.join(missing)}")
    return "\n".join([title, f".include {header}", f".include {netlist}", rest, ""])


def run_ngspice(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = folder / "run.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    output = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in output.splitlines() if re.match(r"^\s*(Error|ERROR)\b|^\s*\w*\s*error:", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}) in {folder}: {' | '.join(errors[:3])}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def block_runs(env, names):
    leaf_cells = subcircuits(Path(env["netlist"]).read_text())
    runs = {}
    for name in names:
        deck, needed = BLOCK_DECKS[name]
        text = assemble(deck, env["header"], env["netlist"], leaf_cells)
        figures = run_ngspice(name, text, env["dir"] / "blocks" / name)
        missing = [figure for figure in needed if figure not in figures]
        if missing:
            raise BenchError(f"{name}: {deck} printed no {', '.join(missing)}")
        runs[name] = figures
    return runs


# PARAMETERS
def parameters(runs, seed):
    front, trip, dac, timing = runs["front"], runs["trip"], runs["dac"], runs["timing"]
    core, comparator, settle = runs["core"], runs["comparator"], runs["sample_hold"]
    value = {}
    for level in (700, 800, 900, 1000, 1100, 1200):
        value[f"cell_na_{level}"] = front[f"cell_na_{level}"][-1]
    for key in ("front_tau_ns", "front_tau_high_ns", "cell_tau_low_ns", "cell_tau_high_ns"):
        value[key] = front[key][-1]
    value["gain_difference_pct"] = core["gain_45_pct"][-1]
    value["ramp_error_pct"] = core["ramp_error_pct"][-1]
    value["core_offset_na"] = core["offset_na"][-1]
    value["lsb_na"] = dac["lsb_na"][-1]
    value["pedestal_na"] = dac["pedestal_na"][-1]
    for key in ("track_start_ns", "track_end_ns", "hold_start_ns", "hold_end_ns", "latch_ns", "release_ns", "flag_ns"):
        value[key] = timing[key][-1]
    value["decision_ns"] = comparator["decision_ns"][-1]
    value["trip_na"] = comparator["trip_na"][-1]

    # Offset and rotation at X. The trip deck finds the test current on which
    # each rotation just trips at code 16; the model's comparator trips at
    # trip_na plus the current that decides within the compare window.
    window = 12.5 + value["latch_ns"] - value["release_ns"]
    threshold = value["trip_na"] + value["decision_ns"] * value["lsb_na"] / window
    core_a = threshold - trip["trip_test_a_na"][-1]
    core_b = threshold - trip["trip_test_b_na"][-1]
    value["offset_na"] = (core_a + core_b) / 2 - value["pedestal_na"] + 16 * value["lsb_na"]
    value["rotation_na"] = core_a - core_b
    value["trip_code"] = 16 + max(core_a, core_b) / value["lsb_na"]

    # Decision noise in current, by the transconductance at the baseline.
    gm_na_per_mv = (value["cell_na_800"] - value["cell_na_700"]) / 100.0
    value["noise_na_rms"] = runs["noise"]["noise_decision_mv"][-1] * gm_na_per_mv

    # Voltage sample. The ramp deck gives the lag and the injection of a held
    # sample in the channel's own clocking; the settling bench's figures are
    # printed beside them. The capacitor's time constant is the one whose
    # tracking, in its window every two periods, lags a ramp as much.
    ramp = runs["hold"]
    tracking = 12.5 - value["hold_start_ns"] + value["hold_end_ns"]
    value["hold_tau_750_ns"] = tracking_tau(ramp["hold_lag_low_ns"][-1], tracking, 50.0)
    value["hold_tau_1100_ns"] = tracking_tau(ramp["hold_lag_high_ns"][-1], tracking, 50.0)
    for level in (750, 900, 1100):
        value[f"inject_{level}_mv"] = ramp[f"ramp_inject_{level}_mv"][-1]
    value["settle_ron_kohm"] = settle["ron_kohm"][-1]
    for level in (700, 900, 1100):
        value[f"settle_inject_{level}_mv"] = settle[f"inject_{level}_mv"][-1]
    offsets = runs["buffer_settle"]["offset_mv"]
    if len(offsets) != 3:
        raise BenchError(f"buffer_settle: {len(offsets)} offsets printed, three expected")
    for level, offset in zip((700, 900, 1100), offsets):
        value[f"buffer_offset_{level}_mv"] = offset
    value["hold_pf"] = 1.0  # CA and CB, for the droop
    # A current out of the held node in pA, over 1 pF, is a droop of 1e-3 mV/us.
    for level in (700, 1100):
        value[f"droop_{level}_mv_per_us"] = -runs["leak"][f"leak_{level}_pa"][-1] / value["hold_pf"] * 1e-3
    value["seed"] = seed
    return value


def tracking_tau(lag, window, interval):
    """First-order time constant that, tracking for window ns every interval ns, lags a ramp by lag ns."""
    def model_lag(tau):
        q = math.exp(-window / tau)
        return tau + (interval - window) * q / (1 - q)

    if not 0 < lag < interval:
        raise BenchError(f"a hold lag of {lag:.3g} ns cannot be matched")
    low, high = 1e-3, lag
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if model_lag(middle) < lag else (low, middle)
    return (low + high) / 2


def write_parameters(value, path, corner):
    lines = [f"# generated by benches/model_bench.py from the block runs at {corner}"]
    lines += [f"{key} {number:.6g}" for key, number in value.items()]
    path.write_text("\n".join(lines) + "\n")


# MODEL RUNS
def pwl_points(path):
    """Time (ns) and voltage pairs of the PWL source in a stimulus subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such stimulus file")
    text = path.read_text()
    start = text.lower().find("pwl(")
    if start < 0:
        raise BenchError(f"{path}: no PWL source")
    end = text.find(")", start)
    if end < 0:
        raise BenchError(f"{path}: the PWL source has no closing parenthesis")

    # TOKENS
    # Continuation lines start with '+', and every time is written in ns.
    body = text[start + len("pwl("):end]
    tokens = [token for line in body.splitlines() for token in re.sub(r"^\s*\+", "", line).split()]
    if len(tokens) % 2:
        raise BenchError(f"{path}: the PWL source holds an odd number of fields ({len(tokens)})")
    points = []
    for time, volts in zip(tokens[0::2], tokens[1::2]):
        try:
            if not time.lower().endswith("n"):
                raise ValueError
            point = (float(time[:-1]), float(volts))
        except ValueError:
            raise BenchError(f"{path}: the PWL pair '{time} {volts}' is not a time in ns and a voltage") from None
        if points and point[0] <= points[-1][0]:
            raise BenchError(f"{path}: the PWL time does not increase at {time}")
        points.append(point)
    if len(points) < 2:
        raise BenchError(f"{path}: fewer than two PWL points")
    return points


def write_stimulus(points, path):
    path.write_text("".join(f"{time:.4f} {volts:.6f}\n" for time, volts in points))


def pulse_figures(wave, pulses):
    found, stray = measure.peak_errors(wave, [peak for peak, _, _ in pulses])
    figures = {}
    for pulse, (_, amplitude, label) in zip(found, pulses):
        error, delay = pulse.error, pulse.delay * 1e9
        # With no flag the pulse bench reads the hold at the end of the pulse's window.
        if not pulse.edges.size:
            error = measure.held_value(wave["time"], wave["hold"], pulse.peak_time, measure.pulses.WINDOW_AFTER) - pulse.peak
            delay = 1000.0
        figures[f"held_error_{label}_mv"] = error * 1000
        figures[f"peak_error_{label}_mv"] = abs(error) * 1000
        figures[f"flag_delay_{label}_ns"] = delay
    figures["captured"] = sum(pulse.captured for pulse in found) if not stray.size else 0
    return figures, found, stray


# FAST CAPTURE
# CR-RC4 pulses of 125 ns FWHM, as the pulse bench's shape at half its time constant.
FAST_TAU_NS = 26.3
FAST_CLOCK_NS = 12.5


def fast_train(count, seed):
    state = seed * 2654435761 % 4294967296 or 1

    def uniform():
        nonlocal state
        state = (1103515245 * state + 12345) % 2147483648
        return state / 2147483648

    pulses = []
    for k in range(count):
        amplitude = 0.15 + 0.25 * k / (count - 1)
        peak = 3000.0 + 1000.0 * k + FAST_CLOCK_NS * uniform()
        pulses.append((peak, amplitude))
    end = int(pulses[-1][0] + 1000)
    points = [(float(t), make_stimulus.BASELINE + sum(make_stimulus.shape(t, peak, amplitude, FAST_TAU_NS)
                                                       for peak, amplitude in pulses))
              for t in range(0, end + 1)]
    return pulses, points, end


def fast_misses(wave, pulses):
    """Pulses, given as (peak in ns, amplitude in V), missed, flagged twice, flagged outside 0 to
    100 ns after the peak or held outside 2% + 2 mV, plus the stray flag edges."""
    found, stray = measure.peak_errors(wave, [peak * 1e-9 for peak, _ in pulses])
    misses = 0
    for pulse, (_, amplitude) in zip(found, pulses):
        good = (pulse.edges.size == 1 and 0 <= pulse.delay <= 100e-9
                and abs(pulse.error) <= 0.02 * amplitude + 0.002)
        misses += not good
    return misses + stray.size


# TRANSISTOR CHANNEL
def agreement(model, channel, pulses):
    """Worst difference of the signed held errors of model and transistors, in % of the amplitude."""
    worst = 0.0
    for _, amplitude, label in pulses:
        key = f"held_error_{label}_mv"
        worst = max(worst, abs(model[key] - channel[key]) / (amplitude * 1000) * 100)
    return worst


def channel_run(env, leaf_cells):
    folder = env["dir"] / "channel"
    folder.mkdir(parents=True, exist_ok=True)
    cosim = folder / "cal_fsm"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(cosim), str(ROOT / "benches/cal_fsm_cosim.sv"),
                             str(ROOT / "rtl/cal_fsm.sv")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog of cal_fsm failed: {result.stderr.strip()}")
    text = assemble("benches/model_channel.sp", env["header"], env["netlist"], leaf_cells,
                    {'sim_args=["$ROOT/build/cal_fsm"]': f'sim_args=["{cosim}"]'})
    run_ngspice("channel", text, folder)
    return measure.read_waveform(folder / "channel.txt")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true", help="print the parameters and run no model")
    args = parser.parse_args()

    try:
        env = {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
               "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ["SIGNOFF_CORNER"]}
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        runs = block_runs(env, list(BLOCK_DECKS))
        value = parameters(runs, seed)
        params = env["dir"] / "model_params.txt"
        write_parameters(value, params, env["corner"])
        for key, number in value.items():
            print(f"{key} = {number:.6g}")
        if args.params_only:
            return 0

        # PULSE BENCH'S PULSES IN THE MODEL
        binary = compile_model(env["dir"])
        stimulus = env["dir"] / "pulse_train.txt"
        write_stimulus(pwl_points(ROOT / "tests/cases/pulse_train.spice"), stimulus)
        model_wave = run_model(binary, params, stimulus, env["dir"] / "model_wave.txt", 6500)
        model, _, _ = pulse_figures(model_wave, PULSES)
        for key, number in model.items():
            print(f"{key} = {number:.6g}")
        print(f"code = {int(model_wave['code'][-1])}")

        # FAST CAPTURE
        pulses, points, end = fast_train(16, seed)
        fast_stimulus = env["dir"] / "fast_train.txt"
        write_stimulus(points, fast_stimulus)
        fast_wave = run_model(binary, params, fast_stimulus, env["dir"] / "fast_wave.txt", end, FAST_CLOCK_NS)
        print(f"fast_misses = {fast_misses(fast_wave, pulses)}")
        print(f"fast_pulses = {len(pulses)}")

        # AGREEMENT WITH THE TRANSISTORS AT TT
        if env["corner"] == "tt":
            leaf_cells = subcircuits(Path(env["netlist"]).read_text())
            channel, _, _ = pulse_figures(channel_run(env, leaf_cells), PULSES)
            for _, _, label in PULSES:
                print(f"transistor_peak_error_{label}_mv = {channel[f'peak_error_{label}_mv']:.6g}")
                print(f"transistor_held_error_{label}_mv = {channel[f'held_error_{label}_mv']:.6g}")
            print(f"transistor_captured = {channel['captured']}")
            print(f"agreement_pct = {agreement(model, channel, PULSES):.6g}")
    except (BenchError, ModelError, measure.WaveformError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
