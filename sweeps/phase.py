#!/usr/bin/env python3
"""Phase sweep of the channel over both rotations of the delay line, and finer steps after each worst phase."""
import argparse
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import make_stimulus  # noqa: E402

OUT = ROOT / "build" / "sweeps"
CONFIG = "sweeps/sweeps.toml"
DECK = ROOT / "benches" / "phase_sweep.sp"
TRAIN_INCLUDE = "../tests/cases/phase_train.spice"
CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPLITUDES = [0.15, 0.4]
CLOCK_NS = 25.0

# COARSE TRAIN
# Each run holds the eight pulses of phase_train in one rotation, and the run of the
# other rotation shifts them by one clock period.
TRAIN = [peak for peak, _ in make_stimulus.TRAINS["phase_train"]]
FIRST_NS = TRAIN[0]
STEP_NS = TRAIN[1] - TRAIN[0] - 40 * CLOCK_NS
PHASES = len(TRAIN)  # in each rotation
ROTATIONS = 2

# FINE TRAIN
# The deck takes evenly spaced peaks, so the steps must stay evenly spaced.
FINE_STEPS_NS = [0.5, 1.0, 1.5, 2.0, 2.5]
FINE_SPACING_NS = 40 * CLOCK_NS + FINE_STEPS_NS[1] - FINE_STEPS_NS[0]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PHASE_LINE = re.compile(rf"^phase (\d+): error ({NUMBER}) mV, flag ({NUMBER}) ns\s*$")
CAPTURED_LINE = re.compile(rf"^captured = ({NUMBER})\s*$")
NO_FLAG_NS = 1000.0  # the deck's delay where no flag came


class PhaseError(Exception):
    pass


@dataclass
class Run:
    corner: str
    amplitude: float
    rotation: int
    phases_ns: list  # peak position after an even clock edge, one a pulse
    errors_mv: list = field(default_factory=list)
    delays_ns: list = field(default_factory=list)
    captured: int = 0
    worst: tuple = ()  # coarse phase, its error and flag delay, and the next phase's delay, for a fine run

    @property
    def name(self):
        return f"{self.corner}_{self.amplitude:g}_r{self.rotation}"

    @property
    def limit_mv(self):
        return limit_mv(self.amplitude)

    def met(self):
        return [delay < NO_FLAG_NS and error <= self.limit_mv for error, delay in zip(self.errors_mv, self.delays_ns)]


def order(run):
    return CORNERS.index(run.corner) if run.corner in CORNERS else len(CORNERS), run.amplitude, run.rotation


def limit_mv(amplitude):
    return 1000 * (0.02 * amplitude + 2e-3)


# LOG PARSING
def parse_log(text, count):
    """Errors, flag delays and the capture count that one run printed for its count pulses."""
    errors, delays, captured = {}, {}, []
    for line in text.splitlines():
        if line.startswith("phase"):
            match = PHASE_LINE.match(line)
            if not match:
                raise PhaseError(f"unparsed line: {line.strip()}")
            index = int(match[1])
            if index in errors:
                raise PhaseError(f"phase {index} is printed twice")
            errors[index], delays[index] = float(match[2]), float(match[3])
        elif line.startswith("captured"):
            match = CAPTURED_LINE.match(line)
            if not match:
                raise PhaseError(f"unparsed line: {line.strip()}")
            captured.append(float(match[1]))
    if sorted(errors) != list(range(count)):
        raise PhaseError(f"the log holds phases {sorted(errors)}, not 0 to {count - 1}")
    if len(captured) != 1:
        raise PhaseError(f"the log holds {len(captured)} lines 'captured = N', not one")
    return [errors[k] for k in range(count)], [delays[k] for k in range(count)], round(captured[0])


def read_run(run, folder):
    logs = sorted(folder.glob("spec/*/*/run.log"))
    if len(logs) != 1:
        raise PhaseError(f"{run.name}: {len(logs)} run logs under {show(folder)}, not one")
    try:
        run.errors_mv, run.delays_ns, run.captured = parse_log(logs[0].read_text(errors="replace"), len(run.phases_ns))
    except PhaseError as error:
        raise PhaseError(f"{run.name}: {error}, see {show(logs[0])}") from None
    return run


# WORST PHASE
def worst_phase(delays, rotation):
    """The last phase of the rotation before the kept sample moves to the next period, where
    the flag delay grows by nearly a period and the held error drops. delays maps the phase
    number (0 to 15) to the flag delay in ns, and the phase after the last of a rotation is
    the first of the other."""
    total = PHASES * ROTATIONS
    pairs = [(phase, (phase + 1) % total) for phase in range(rotation * PHASES, (rotation + 1) * PHASES)]
    pairs = [(phase, following) for phase, following in pairs if phase in delays and following in delays]
    if not pairs:
        raise PhaseError(f"rotation {rotation} has no two successive phases")
    if any(delays[phase] >= NO_FLAG_NS for pair in pairs for phase in pair):
        raise PhaseError(f"a pulse of rotation {rotation} or after it raised no flag")
    moves = [phase for phase, following in pairs if delays[following] - delays[phase] > CLOCK_NS / 2]
    if len(moves) != 1:
        raise PhaseError(f"the kept sample moves to the next period {len(moves)} times in rotation {rotation}, not once")
    return moves[0]


def move_interval(worst_delay, fine_delays, next_delay):
    """The steps in ns after the worst phase between which the kept sample moves, from the flag
    delays of the worst phase, the fine steps and the next coarse phase."""
    offsets = [0.0, *FINE_STEPS_NS, STEP_NS]
    delays = [worst_delay, *fine_delays, next_delay]
    if any(delay >= NO_FLAG_NS for delay in delays):
        raise PhaseError("a pulse raised no flag")
    moves = [k for k in range(len(delays) - 1) if delays[k + 1] - delays[k] > CLOCK_NS / 2]
    if len(moves) != 1:
        raise PhaseError(f"the kept sample moves to the next period {len(moves)} times in the fine steps, not once")
    return offsets[moves[0]], offsets[moves[0] + 1]


# RUNS
def simulate(config, bench, run, out, parameters):
    command = ["signoff", "sim", config, bench, "--corner", run.corner, "--at", f"amp={run.amplitude:g}", "-j", "1",
               "--out", out.relative_to(ROOT)]
    for name, value in parameters.items():
        command += ["--at", f"{name}={value:.10g}"]
    log = out.with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise PhaseError(f"{run.name}: signoff sim exited with {done.returncode}, see {show(log)}")
    return read_run(run, out)


def run_all(jobs, tasks):
    """Runs the tasks, at most jobs at once, and returns the runs and the failures."""
    runs, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(task) for task in tasks]:
            try:
                runs.append(future.result())
            except (PhaseError, OSError) as error:
                failures.append(str(error))
    return runs, failures


def coarse_run(corner, amplitude, rotation, count=PHASES):
    phases = [rotation * CLOCK_NS + k * STEP_NS for k in range(count)]
    return Run(corner, amplitude, rotation, phases)


def coarse_folder(run):
    return OUT / "phase" / run.name


# COARSE SWEEP
def coarse(args):
    runs = [coarse_run(c, a, r, args.count) for c in args.corners for a in args.amplitudes for r in args.rotations]
    parameters = {} if args.count == PHASES else {"count": args.count}
    tasks = [lambda run=run: simulate(CONFIG, "phase", run, coarse_folder(run),
                                      {"shift": run.rotation * CLOCK_NS, **parameters}) for run in runs]
    done, failures = run_all(args.jobs, tasks)
    return report_coarse(done, failures)


def read_coarse(args):
    runs, failures = [], []
    for corner in args.corners:
        for amplitude in args.amplitudes:
            for rotation in args.rotations:
                run = coarse_run(corner, amplitude, rotation, args.count)
                try:
                    runs.append(read_run(run, coarse_folder(run)))
                except PhaseError as error:
                    failures.append(str(error))
    return runs, failures


def summary(args):
    return report_coarse(*read_coarse(args))


def report_coarse(runs, failures):
    runs = sorted(runs, key=order)
    rows = []
    for run in runs:
        for k, (phase, error, delay, met) in enumerate(zip(run.phases_ns, run.errors_mv, run.delays_ns, run.met())):
            rows.append({"corner": run.corner, "amplitude_v": f"{run.amplitude:g}", "rotation": run.rotation,
                         "phase": run.rotation * PHASES + k, "phase_ns": f"{phase:g}", "error_mv": f"{error:.4f}",
                         "delay_ns": f"{delay:.2f}", "limit_mv": f"{run.limit_mv:.2f}", "met": int(met)})
    if rows:
        write_csv(OUT / "phase.csv", rows)

    print("| Corner, amplitude | Phases | Errors (mV) | Worst (mV) | Met | Captured | Flag delay (ns) |")
    print("|---|---|---|---|---|---|---|")
    for run in runs:
        first = run.rotation * PHASES
        worst = max(range(len(run.errors_mv)), key=lambda k: run.errors_mv[k])
        print(f"| {run.corner}, {run.amplitude:g} V | {first} to {first + len(run.errors_mv) - 1} | "
              f"{', '.join(f'{error:.2f}' for error in run.errors_mv)} | {run.errors_mv[worst]:.2f} at phase "
              f"{first + worst} | {sum(run.met())} of {len(run.met())} | {run.captured} of {len(run.errors_mv)} | "
              f"{delay_range(run.delays_ns)} |")
    print(f"Limit 2% of the amplitude plus 2 mV ({', '.join(f'{limit_mv(a):.1f} mV at {a:g} V' for a in AMPLITUDES)}), "
          f"phase K peaks {STEP_NS:g} K ns after an even clock edge.")
    return finish(failures)


# FINE SWEEP
def fine(args):
    runs, failures = read_coarse(args)
    if failures:
        return finish(failures)
    errors, delays = {}, {}
    for run in runs:
        first = run.rotation * PHASES
        errors.setdefault((run.corner, run.amplitude), {}).update(enumerate(run.errors_mv, first))
        delays.setdefault((run.corner, run.amplitude), {}).update(enumerate(run.delays_ns, first))

    folder = OUT / "phase_fine"
    folder.mkdir(parents=True, exist_ok=True)
    cases, benches = [], []
    for run in runs:
        try:
            worst = worst_phase(delays[run.corner, run.amplitude], run.rotation)
        except PhaseError as error:
            failures.append(f"{run.name}: {error}")
            continue
        phases = [worst * STEP_NS + step for step in FINE_STEPS_NS]
        table = delays[run.corner, run.amplitude]
        following = (worst + 1) % (PHASES * ROTATIONS)
        case = Run(run.corner, run.amplitude, run.rotation, phases,
                   worst=(worst, errors[run.corner, run.amplitude][worst], table[worst], table[following]))
        bench = f"fine_{run.corner}_{round(run.amplitude * 1000)}_r{run.rotation}"
        deck = write_fine_deck(folder / case.name, phases)
        benches.append(f'[[bench]]\nname = "{bench}"\ndeck = "{deck.relative_to(ROOT)}"\nminutes = 60\n')
        cases.append((case, bench))
    config = folder / "phase_fine.toml"
    config.write_text('# generated by sweeps/phase.py\ninclude = "signoff/ninlatch.toml"\n\n' + "\n".join(benches))

    tasks = [lambda case=case, bench=bench: simulate(
        str(config.relative_to(ROOT)), bench, case, folder / case.name / "run",
        {"first": FIRST_NS + case.phases_ns[0], "spacing": FINE_SPACING_NS, "count": len(FINE_STEPS_NS)})
        for case, bench in cases]
    done, more = run_all(args.jobs, tasks)
    failures += more
    failures += report_fine(done)
    return finish(failures)


def write_fine_deck(folder, phases):
    """The phase deck with its train replaced by pulses at the given phases, in the case's own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    pulses = [(FIRST_NS + phases[0] + k * FINE_SPACING_NS, 1.0) for k in range(len(phases))]
    end_ns = int(pulses[-1][0] + 1000)
    train = make_stimulus.write("phase_train", pulses, folder, end_ns, shifted=True)

    lines = []
    for line in DECK.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = train if match[1] == TRAIN_INCLUDE else (DECK.parent / match[1]).resolve()
            line = f".include {path}"
        lines.append(line)
    if not any(line == f".include {train}" for line in lines):
        raise PhaseError(f"{show(DECK)} no longer includes {TRAIN_INCLUDE}")
    deck = folder / "phase_sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def report_fine(cases):
    rows = []
    steps = f"{FINE_STEPS_NS[0]:g} to {FINE_STEPS_NS[-1]:g} ns"
    print(f"| Corner, amplitude | Worst coarse phase | Errors {steps} after it (mV) | Worst (mV) | Met | Captured | "
          f"Sample moves (ns after the phase) |")
    print("|---|---|---|---|---|---|---|")
    failures = []
    for case in sorted(cases, key=order):
        worst, error, worst_delay, next_delay = case.worst
        try:
            move = "{:g} to {:g}".format(*move_interval(worst_delay, case.delays_ns, next_delay))
        except PhaseError as failure:
            failures.append(f"{case.name}: {failure}")
            move = "unclear"
        print(f"| {case.corner}, {case.amplitude:g} V | {worst} ({error:.2f} mV) | "
              f"{', '.join(f'{e:.2f}' for e in case.errors_mv)} | {max(case.errors_mv):.2f} | "
              f"{sum(case.met())} of {len(case.met())} | {case.captured} of {len(case.errors_mv)} | {move} |")
        for phase, step, error, delay, met in zip(case.phases_ns, FINE_STEPS_NS, case.errors_mv, case.delays_ns,
                                                  case.met()):
            rows.append({"corner": case.corner, "amplitude_v": f"{case.amplitude:g}", "rotation": case.rotation,
                         "worst_phase": worst, "phase_ns": f"{phase:g}", "step_ns": f"{step:g}",
                         "error_mv": f"{error:.4f}", "delay_ns": f"{delay:.2f}", "limit_mv": f"{case.limit_mv:.2f}",
                         "met": int(met)})
    if rows:
        write_csv(OUT / "phase_fine.csv", rows)
    return failures


# OUTPUT
def delay_range(delays):
    flagged = [delay for delay in delays if delay < NO_FLAG_NS]
    return f"{min(flagged):.1f} to {max(flagged):.1f}" if flagged else "no flag"


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by sweeps/phase.py\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def show(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def finish(failures):
    for failure in failures:
        print(f"phase: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["coarse", "fine", "summary"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--amplitudes", default=",".join(f"{a:g}" for a in AMPLITUDES))
    parser.add_argument("--rotations", default="0,1")
    parser.add_argument("--count", type=int, default=PHASES, help="pulses of each coarse run, fewer for a short check")
    parser.add_argument("--jobs", type=int, default=6, help="ngspice runs at a time")
    args = parser.parse_args()
    try:
        args.corners = [name for name in args.corners.split(",") if name]
        args.amplitudes = [float(word) for word in args.amplitudes.split(",") if word]
        args.rotations = [int(word) for word in args.rotations.split(",") if word]
    except ValueError as error:
        parser.error(str(error))
    if not 1 <= args.count <= PHASES or not set(args.rotations) <= {0, 1} or args.jobs < 1:
        parser.error(f"--count takes 1 to {PHASES}, --rotations 0 and 1, --jobs 1 or more")
    return {"coarse": coarse, "fine": fine, "summary": summary}[args.step](args)


if __name__ == "__main__":
    sys.exit(main())
