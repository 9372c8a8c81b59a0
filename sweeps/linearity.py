#!/usr/bin/env python3
import numpy as np

from channel import CLOCK_NS, CORNERS, OUT, ROOT, SweepError, calibration, compile_model, main, make_stimulus, \
    measure, model_parameters, run_model, write_csv, write_parameters, write_pulses

AMPLITUDES = np.linspace(0.15, 0.4, 64)
SEED = 1  # clock phases
FIRST_PEAK_NS = 4000.0  # after calibration, which ends near 2.95 us
SPACING_NS = 1000.0


def sweep():
    folder = OUT / "linearity"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)

    # STIMULUS
    phases = np.random.default_rng(SEED).uniform(0, CLOCK_NS, len(AMPLITUDES))
    peaks_ns = FIRST_PEAK_NS + SPACING_NS * np.arange(len(AMPLITUDES)) + phases
    end_ns = peaks_ns[-1] + 1000
    stimulus = write_pulses(folder / "stimulus.txt", list(zip(peaks_ns, AMPLITUDES)), end_ns)

    rows = []
    summary = []
    for corner in CORNERS:
        parameters = model_parameters(corner, folder / f"params_{corner}")[corner]
        wave = run_model(binary, write_parameters(folder / f"params_{corner}.txt", parameters),
                         stimulus, folder / f"wave_{corner}.txt", end_ns, clock_ns=CLOCK_NS)
        done_ns, code = calibration(wave)
        if done_ns > FIRST_PEAK_NS - 4 * make_stimulus.TAU_NS:
            raise SweepError(f"calibration at {corner} ended at {done_ns:.0f} ns, after the first pulse began")

        # PULSES
        pulses, stray = measure.peak_errors(wave, peaks_ns * 1e-9)
        for amplitude, phase, pulse in zip(AMPLITUDES, phases, pulses):
            limit = 0.02 * (pulse.peak - 0.7) + 2e-3
            rows.append({
                "corner": corner,
                "amplitude_v": f"{amplitude:.5f}",
                "phase_ns": f"{np.fmod(pulse.peak_time * 1e9, CLOCK_NS):.2f}",
                "true_peak_v": f"{pulse.peak:.6f}",
                "held_v": f"{pulse.held:.6f}",
                "error_mv": f"{pulse.error * 1e3:.4f}",
                "limit_mv": f"{limit * 1e3:.4f}",
                "delay_ns": f"{pulse.delay * 1e9:.2f}",
                "captured": int(pulse.captured),
                "met": int(pulse.captured and abs(pulse.error) <= limit),
                "code": code,
            })

        # SUMMARY
        mine = [row for row in rows if row["corner"] == corner]
        captured = sum(row["captured"] for row in mine)
        met = sum(row["met"] for row in mine)
        errors = [float(row["error_mv"]) for row in mine]
        if np.all(np.isfinite(errors)):
            error, index = measure.worst(errors)
            worst = f"worst error {error:+.2f} mV at {AMPLITUDES[index]:.3f} V (limit {float(mine[index]['limit_mv']):.2f} mV)"
        else:
            worst = f"{sum(not np.isfinite(e) for e in errors)} pulses without a flag"
        summary.append(f"linearity {corner}: code {code}, calibrated at {done_ns / 1e3:.2f} us, "
                       f"{captured} of {len(mine)} captured, {len(stray)} stray flags, {worst}, "
                       f"{met} of {len(mine)} within 2% + 2 mV")

    path = write_csv(OUT / "linearity.csv", rows, "sweeps/linearity.py")
    print("\n".join(summary))
    print(f"model, {len(AMPLITUDES)} amplitudes from 0.15 to 0.4 V at random clock phases (seed {SEED}); "
          f"{path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sweep)
