#!/usr/bin/env python3
"""Contributors to the spread of the trim code: each device's threshold mismatch, one sigma at a time."""
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

OUT = ROOT / "build" / "contributors"
with open(ROOT / "signoff" / "kit_cells.toml", "rb") as handle:
    KIT = [cell["name"] for cell in tomllib.load(handle)["cell"]]
CELLS = ["bias", "gm_stage", "delay_line", "path_mirrors", "level_dac", "comparator"] + KIT
PERTURBED = ["gm_stage", "delay_line", "path_mirrors", "level_dac", "comparator"]
TRIP_DECK = "benches/model_trip.sp"
DAC_DECK = "benches/model_dac.sp"
KIT_GLOBALS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
DEVICE = re.compile(r"sky130_fd_pr__([np]fet_01v8(?:_lvt)?)$", re.IGNORECASE)

# A position whose change moves the binding rotation by more than this share of
# the total is run again at the negative shift, and the two halves are averaged.
CENTRAL_SHARE = 0.05


# KIT MISMATCH
def pelgrom_coefficients():
    """sw_mm_vth0 of each device type in V um: the kit's threshold mismatch is
    sw_mm_vth0 / sqrt(l w mult) times a unit Gaussian in delvto."""
    text = KIT_GLOBALS.read_text()
    coefficients = {}
    for model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise BenchError(f"sw_mm_vth0_sky130_fd_pr__{model} is not in {KIT_GLOBALS}")
        coefficients[model] = float(match.group(1))
    return coefficients


def sigma_volts(model, units, coefficients):
    """Threshold sigma of the combined gate of identical units, each drawn on its own."""
    total = 0.0
    for w, l in units:
        sigma = coefficients[model] / math.sqrt(w * l)
        # nfet_01v8 carries its mismatch term inside the threshold shift that the
        # kit scales with the geometry, so its sigma grows for narrow devices.
        if model == "nfet_01v8":
            sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
        total += sigma ** -2
    return total ** -0.5


# NETLIST POSITIONS
def cell_bodies(text):
    bodies = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        bodies[match.group(1).lower()] = (match.start(), match.end())
    return bodies


def devices(text, cell, span):
    """Transistor lines of one cell: (line start, line end, terminals, model, w, l)."""
    found = []
    start = span[0]
    for line in text[span[0]:span[1]].splitlines(keepends=True):
        code = line.split("$")[0]
        tokens = code.split()
        model_index = next((k for k, token in enumerate(tokens) if DEVICE.search(token)), None)
        if tokens and tokens[0][0] in "xXmM" and model_index == 5:
            parameters = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
            if "w" not in parameters or "l" not in parameters:
                raise BenchError(f"{cell}: no w or l on {tokens[0]}")
            model = DEVICE.search(tokens[5]).group(1).lower()
            found.append((start, start + len(code.rstrip("\n")), tokens[1:5], model,
                          float(parameters["w"]), float(parameters["l"])))
        start += len(line)
    return found


def positions(text):
    """Devices grouped by place: same cell, type, size, gate and channel nets. Units and
    fingers of one device fall together; gate-drain-source shorted dummies are left out."""
    groups = {}
    bodies = cell_bodies(text)
    for cell in PERTURBED:
        if cell not in bodies:
            raise BenchError(f"the netlist holds no {cell}")
        for start, end, (drain, gate, source, bulk), model, w, l in devices(text, cell, bodies[cell]):
            if drain.upper() == gate.upper() == source.upper():
                continue
            key = (cell, model, w, l, gate.upper(), frozenset((drain.upper(), source.upper())), bulk.upper())
            groups.setdefault(key, []).append((start, end))
    if not groups:
        raise BenchError("no transistors found in the perturbed cells")
    return groups


def part_of(cell, gate, channel):
    nets = set(channel)
    if cell == "gm_stage":
        for gates, part in ((("VI",), "transconductor"), (("FD",), "flip mirror"), (("VBL", "RD"), "replica"),
                            (("JD", "JG"), "J sink"), (("IB", "PC", "PCF"), "cell bias")):
            if gate in gates:
                return part
        return "switches"
    if cell == "delay_line":
        side = "cell A" if nets & {"TA", "DA", "GA"} else "cell B" if nets & {"TB", "DB", "GB"} else "input dummy"
        if gate in ("GA", "GB", "TD"):
            return f"memory, {side}"
        if gate == "IB":
            return "cascode bias" if "NR" in nets else f"cascode, {side}"
        if gate in ("AG", "AG_B", "BG", "BG_B"):
            return f"sampling switch, {side}"
        return f"steering switches, {side}"
    if cell == "path_mirrors":
        if gate == "PG":
            return "newest-sample mirror"
        if gate == "PCAS":
            return "mirror cascodes"
        if gate == "VNG" and "PIN" in nets:
            return "common gate"
        if gate in ("PX", "PX_B", "PD", "PD_B", "DMP"):
            return "steering and dump"
        return "bias"
    if cell == "level_dac":
        if gate == "IB":
            if "IB" in nets:
                return "reference"
            return "pedestal units" if "PP" in nets else "bit 4 units" if "D4" in nets else "bits 0 to 3 units"
        if gate == "PP":
            return "pedestal mirror"
        return "switches"
    if gate == "X":
        return "input device"
    if gate in ("RST", "RST_B") and nets & {"X", "A1"}:
        return "input reset switches"
    if gate in ("IB", "PB"):
        return "bias and loads"
    return "later stages"


def perturbed_netlist(text, places, shift):
    """The netlist with a source of shift volts in series with the gate of each line in places."""
    edits = sorted(places, reverse=True)
    net = None
    for start, end in edits:
        tokens = text[start:end].split()
        net = tokens[2]
        tokens[2] = "gshift_node"
        text = text[:start] + " ".join(tokens) + text[end:]
    cell_start = max(start for start, _ in cell_bodies(text).values() if start < edits[-1][0])
    line_end = text.index("\n", cell_start)
    while text[line_end + 1:line_end + 2] == "+":
        line_end = text.index("\n", line_end + 1)
    source = f"\nvgshift gshift_node {net} dc {shift:.6g}"
    return text[:line_end] + source + text[line_end:]


# RUNS
def trip_run(env, name, netlist_text):
    folder = env["dir"] / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    deck = model_bench.assemble(TRIP_DECK, env["header"], netlist, env["leaf_cells"])
    figures = model_bench.run_ngspice(name, deck, folder)
    missing = [key for key in ("trip_test_a_na", "trip_test_b_na") if key not in figures]
    if missing:
        raise BenchError(f"{name}: {TRIP_DECK} printed no {', '.join(missing)}")
    return figures["trip_test_a_na"][-1], figures["trip_test_b_na"][-1]


def dac_lsb(env):
    folder = env["dir"] / "runs" / "dac"
    deck = model_bench.assemble(DAC_DECK, env["header"], env["netlist"], env["leaf_cells"])
    figures = model_bench.run_ngspice("dac", deck, folder)
    if "lsb_na" not in figures:
        raise BenchError(f"{DAC_DECK} printed no lsb_na")
    return figures["lsb_na"][-1]


def bench(jobs, sigmas, names, central):
    env = {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
           "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
    text = env["netlist"].read_text()
    env["leaf_cells"] = model_bench.subcircuits(text)
    coefficients = pelgrom_coefficients()
    places = positions(text)

    entries = []
    for index, ((cell, model, w, l, gate, channel, _), lines) in enumerate(sorted(places.items(), key=str)):
        sigma = sigma_volts(model, [(w, l)] * len(lines), coefficients)
        entries.append({"name": f"p{index:03d}", "cell": cell, "part": part_of(cell, gate, channel),
                        "device": f"{model} w={w:g} l={l:g}", "units": len(lines), "gate": gate,
                        "channel": " ".join(sorted(channel)), "sigma_mv": sigma * 1e3, "lines": lines})
    if names:
        unknown = set(names) - {entry["name"] for entry in entries}
        if unknown:
            raise BenchError(f"no positions named {', '.join(sorted(unknown))}")
        entries = [entry for entry in entries if entry["name"] in names]

    # NOMINAL AND SHIFTED UP
    # The trip deck's successive approximation moves in binary steps, so a change
    # well below 40 nA is read coarsely. A shift of several sigma, with the change
    # divided by that number, reads a small contributor more finely.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        lsb = pool.submit(dac_lsb, env)
        nominal = pool.submit(trip_run, env, "nominal", text)
        up = {entry["name"]: pool.submit(trip_run, env, f"{entry['name']}_up",
                                         perturbed_netlist(text, entry["lines"], sigmas * entry["sigma_mv"] * 1e-3))
              for entry in entries}
        lsb_na, (test_a, test_b) = lsb.result(), nominal.result()
        up = {name: future.result() for name, future in up.items()}

    # The rotation with the larger net current into X needs the higher code, and
    # the trip test current is that net current with its sign turned.
    binding = 0 if test_a <= test_b else 1
    for entry in entries:
        shifted = up[entry["name"]]
        entry["up_a_na"] = (test_a - shifted[0]) / sigmas
        entry["up_b_na"] = (test_b - shifted[1]) / sigmas
        entry["up_na"] = (entry["up_a_na"], entry["up_b_na"])[binding]
    total_up = math.sqrt(sum(entry["up_na"] ** 2 for entry in entries))

    # LARGE ONES SHIFTED DOWN
    large = [entry for entry in entries if central and abs(entry["up_na"]) > CENTRAL_SHARE * total_up]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        down = {entry["name"]: pool.submit(trip_run, env, f"{entry['name']}_down",
                                           perturbed_netlist(text, entry["lines"], -sigmas * entry["sigma_mv"] * 1e-3))
                for entry in large}
        down = {name: future.result() for name, future in down.items()}
    for entry in entries:
        if entry["name"] in down:
            shifted = down[entry["name"]]
            down_a, down_b = (test_a - shifted[0]) / sigmas, (test_b - shifted[1]) / sigmas
            entry["down_na"] = (down_a, down_b)[binding]
            entry["sigma_na"] = (entry["up_na"] - entry["down_na"]) / 2
            entry["sigma_a_na"] = (entry["up_a_na"] - down_a) / 2
            entry["sigma_b_na"] = (entry["up_b_na"] - down_b) / 2
        else:
            entry["down_na"] = float("nan")
            entry["sigma_na"], entry["sigma_a_na"], entry["sigma_b_na"] = entry["up_na"], entry["up_a_na"], entry["up_b_na"]

    # RESULTS
    fields = ["name", "cell", "part", "device", "units", "gate", "channel", "sigma_mv", "up_a_na", "up_b_na",
              "up_na", "down_na", "sigma_na", "sigma_a_na", "sigma_b_na"]
    with open(env["dir"] / "positions.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for entry in entries:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value for key, value in entry.items()})

    variance = sum(entry["sigma_na"] ** 2 for entry in entries)
    print(f"lsb_na = {lsb_na:.4g}")
    print(f"trip_test_a_na = {test_a:.4g}")
    print(f"trip_test_b_na = {test_b:.4g}")
    print(f"binding_rotation = {binding}")
    print(f"positions = {len(entries)}")
    print(f"shift_sigmas = {sigmas:g}")
    print(f"central_positions = {len(large)}")
    print(f"sigma_na = {math.sqrt(variance):.4g}")
    print(f"sigma_a_na = {math.sqrt(sum(entry['sigma_a_na'] ** 2 for entry in entries)):.4g}")
    print(f"sigma_b_na = {math.sqrt(sum(entry['sigma_b_na'] ** 2 for entry in entries)):.4g}")
    print(f"sigma_code = {math.sqrt(variance) / lsb_na:.4g}")


# TABLE
def write_config(folder, options):
    config = folder / "contributors.toml"
    cells = ", ".join(f'"{cell}"' for cell in CELLS)
    config.write_text(f"""# generated by sweeps/contributors.py
include = "signoff/ninlatch.toml"

[[bench]]
name = "sensitivity"
command = "python3 sweeps/contributors.py --bench {options}"
cell = [{cells}]
minutes = 150
""")
    return config


def table(run_dir, corner):
    figures = {}
    log = (run_dir / "command.log").read_text() if (run_dir / "command.log").is_file() else ""
    for line in log.splitlines():
        match = model_bench.FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    needed = ["lsb_na", "sigma_na", "binding_rotation", "trip_test_a_na", "trip_test_b_na"]
    if any(key not in figures for key in needed) or not (run_dir / "positions.csv").is_file():
        raise BenchError(f"the sensitivity run left no results in {run_dir.relative_to(ROOT)}")
    with open(run_dir / "positions.csv") as handle:
        rows = list(csv.DictReader(handle))

    groups = {}
    for row in rows:
        group = groups.setdefault((row["cell"], row["part"]), {"positions": 0, "variance": 0.0, "largest": ("", 0.0)})
        value = float(row["sigma_na"])
        group["positions"] += 1
        group["variance"] += value ** 2
        if abs(value) > abs(group["largest"][1]):
            group["largest"] = (f"{row['device']}, gate {row['gate']}, channel {row['channel']}", value)
    total = sum(group["variance"] for group in groups.values())
    lsb = figures["lsb_na"]

    lines = ["<!-- generated by sweeps/contributors.py -->", "",
             f"Corner {corner}, binding rotation {'AB'[int(figures['binding_rotation'])]}, "
             f"LSB {lsb:.2f} nA, {len(rows)} device positions.", "",
             "| Block | Part | Positions | Sigma (nA) | Sigma (codes) | Share of variance | Largest position, one sigma (nA) |",
             "|---|---|---|---|---|---|---|"]
    blocks = {}
    for (cell, part), group in sorted(groups.items(), key=lambda item: -item[1]["variance"]):
        blocks.setdefault(cell, 0.0)
        blocks[cell] += group["variance"]
        sigma = math.sqrt(group["variance"])
        lines.append(f"| {cell} | {part} | {group['positions']} | {sigma:.1f} | {sigma / lsb:.2f} | "
                     f"{100 * group['variance'] / total:.1f}% | {group['largest'][0]}: {group['largest'][1]:+.1f} |")
    lines += ["", "| Block | Sigma (nA) | Sigma (codes) | Share of variance |", "|---|---|---|---|"]
    for cell, variance in sorted(blocks.items(), key=lambda item: -item[1]):
        lines.append(f"| {cell} | {math.sqrt(variance):.1f} | {math.sqrt(variance) / lsb:.2f} | "
                     f"{100 * variance / total:.1f}% |")
    lines.append(f"| all | {math.sqrt(total):.1f} | {math.sqrt(total) / lsb:.2f} | 100% |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="store_true", help="run as signoff's command bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--sigmas", type=float, default=1.0, help="shift of each position in its own sigma")
    parser.add_argument("--positions", default="", help="comma-separated position names (p000 ...), default all")
    parser.add_argument("--one-sided", action="store_true", help="no runs at the negative shift")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the configuration, runs and table")
    args = parser.parse_args()
    try:
        if args.bench:
            bench(args.jobs, args.sigmas, [name for name in args.positions.split(",") if name], not args.one_sided)
            return 0

        folder = (ROOT / args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        options = f"--jobs {args.jobs} --sigmas {args.sigmas:g}"
        options += f" --positions {args.positions}" if args.positions else ""
        options += " --one-sided" if args.one_sided else ""
        config = write_config(folder, options)
        out = folder / f"run_{args.corner}"
        log = folder / f"run_{args.corner}.log"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "sensitivity", "--corner", args.corner,
                   "--out", str(out.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"signoff sim exited with {result.returncode}, see {log.relative_to(ROOT)}")
        text = table(out / "spec" / "sensitivity" / args.corner, args.corner)
        (folder / f"contributors_{args.corner}.md").write_text(text)
        print(text, end="")
        return 0
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"contributors: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
