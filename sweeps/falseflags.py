#!/usr/bin/env python3
import numpy as np

from channel import CLOCK_NS, CORNERS, OUT, RESET_RELEASE_NS, ROOT, SweepError, calibration, compile_model, main, \
    measure, model_parameters, run_model, write_csv, write_parameters, write_ripple

BASELINE_CLOCKS = 100_000
SEED = 1  # decision noise
CALIBRATION_NS = 3000.0  # reset release, 16 idle clocks and 94 calibration clocks, rounded up


def sweep():
    folder = OUT / "falseflags"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)
    end_ns = CALIBRATION_NS + (BASELINE_CLOCKS + 20) * CLOCK_NS
    stimulus = write_ripple(folder / "ripple.txt", end_ns)

    rows = []
    for corner in CORNERS:
        parameters = model_parameters(corner, folder / f"params_{corner}")[corner]
        if parameters.get("noise_na_rms", 0) <= 0:
            raise SweepError(f"the parameters at {corner} carry no decision noise (noise_na_rms)")
        wave = run_model(binary, write_parameters(folder / f"params_{corner}.txt", parameters),
                         stimulus, folder / f"wave_{corner}.txt", end_ns, clock_ns=CLOCK_NS, seed=SEED)
        done_ns, code = calibration(wave)
        clocks = int((wave["time"][-1] * 1e9 - done_ns) // CLOCK_NS)
        if clocks < BASELINE_CLOCKS:
            raise SweepError(f"only {clocks} baseline clocks after calibration at {corner}")

        # Every FLAG edge after reset release counts, calibration included, as in the ripple bench.
        flags = measure.edges(wave["time"], wave["flag"], 0.5 * np.max(wave["flag"]))
        flags = flags[flags > RESET_RELEASE_NS * 1e-9]
        rows.append({
            "corner": corner,
            "noise_na_rms": f"{parameters['noise_na_rms']:.2f}",
            "seed": SEED,
            "code": code,
            "baseline_clocks": clocks,
            "flag_edges": len(flags),
            "first_flag_us": f"{flags[0] * 1e6:.3f}" if len(flags) else "",
        })
        print(f"falseflags {corner}: {len(flags)} FLAG edges over {clocks} baseline clocks, code {code}, "
              f"decision noise {parameters['noise_na_rms']:.1f} nA rms, seed {SEED}")

    path = write_csv(OUT / "falseflags.csv", rows, "sweeps/falseflags.py")
    print(f"model, 5 mV peak-to-peak 1 MHz ripple on the baseline; {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sweep)
