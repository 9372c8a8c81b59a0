#!/usr/bin/env python3
from channel import CLOCK_NS, OUT, ROOT, RESET_RELEASE_NS, calibration, compile_model, main, model_parameters, run_model, \
    saturated, write_csv, write_parameters

SAMPLES = 8
END_NS = 5000.0


def sweep():
    folder = OUT / "calspread"
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)
    stimulus = folder / "baseline.txt"
    stimulus.write_text(f"0 0.7\n{END_NS:.0f} 0.7\n")

    rows = []
    for name, parameters in model_parameters("tt", folder / "params_tt", SAMPLES).items():
        wave = run_model(binary, write_parameters(folder / f"params_{name}.txt", parameters), stimulus,
                         folder / f"wave_{name}.txt", END_NS, clock_ns=CLOCK_NS)
        done_ns, code = calibration(wave)
        rows.append({
            "run": "nominal" if name == "tt" else name.rsplit("_", 1)[1],
            "offset_na": f"{parameters.get('offset_na', float('nan')):.2f}",
            "rotation_na": f"{parameters.get('rotation_na', float('nan')):.2f}",
            "code": code,
            "cal_sat": saturated(wave),
            "settle_us": f"{(done_ns - RESET_RELEASE_NS) / 1e3:.3f}",
        })

    path = write_csv(OUT / "calspread.csv", rows, "sweeps/calspread.py")
    samples = [row for row in rows if row["run"] != "nominal"]
    codes = [row["code"] for row in samples]
    for row in rows:
        print(f"calspread {row['run']}: offset {row['offset_na']} nA, rotation {row['rotation_na']} nA, "
              f"code {row['code']}, CAL_SAT {row['cal_sat']}, settled {row['settle_us']} us")
    inside = sum(3 <= code <= 29 for code in codes)
    print(f"calspread: codes {min(codes)} to {max(codes)} over {len(samples)} mismatch samples at tt, "
          f"{sum(row['cal_sat'] for row in samples)} with CAL_SAT, {inside} of {len(samples)} within 3 to 29 "
          f"(model); {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sweep)
