#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = "tests/cases/logic_params.txt"

# CASES
# name, scenario, offset_na; with lsb_na 50 and pedestal_na 500 the first quiet code is
# (offset_na + 500) / 50 rounded up, and every offset lies half an LSB from a boundary.
CASES = [
    ("low_end_far", "calibrate", -2000),
    ("low_end", "calibrate", -525),
    ("code_3", "calibrate", -475),
    ("code_9", "calibrate", -175),
    ("code_14", "calibrate", 75),
    ("code_18", "calibrate", 275),
    ("code_21", "calibrate", 425),
    ("high_end", "calibrate", 925),
    ("saturated", "calibrate", 975),
    ("saturated_far", "calibrate", 3000),
    ("reset_in_search", "reset", 775),
    ("clear", "clear", 275),
]

SUMMARY = re.compile(r"^case (\S+): checks = (\d+) failures = (\d+)$", re.MULTILINE)
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$", re.MULTILINE)


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path):
    done = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log_path.write_text(output)
    if done.returncode != 0:
        print(output, file=sys.stderr)
        fail(f"{Path(command[0]).name} exited with {done.returncode}, see {log_path}")
    if "FATAL" in output or "VVP ERROR" in output:
        print(output, file=sys.stderr)
        fail(f"{Path(command[0]).name} reported an error, see {log_path}")
    return output


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    if len(sys.argv) == 2:
        work = Path(sys.argv[1]).resolve()
    elif len(sys.argv) > 2:
        fail("usage: logic.py [WORK_FOLDER]")
    work.mkdir(parents=True, exist_ok=True)

    # BUILD
    channel = work / "logic_channel.vvp"
    reset = work / "logic_reset.vvp"
    for target in (channel, reset):
        target.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", channel, "benches/logic_channel.sv", "model/ninlatch_model.sv",
         "rtl/cal_fsm.sv"], work / "build_channel.log")
    run(["iverilog", "-g2012", "-o", reset, "benches/logic_reset.sv", "rtl/cal_fsm.sv"],
        work / "build_reset.log")

    # CHANNEL CASES
    failures = 0
    for name, scenario, offset in CASES:
        output = run(["vvp", "-n", channel, f"+params={PARAMS}", f"+case={name}", f"+scenario={scenario}",
                      f"+offset_na={offset}", "+rotation_na=0", "+noise_na_rms=0"], work / f"case_{name}.log")
        summary = SUMMARY.findall(output)
        if len(summary) != 1 or summary[0][0] != name:
            fail(f"case {name} ended without its summary line, see {work / f'case_{name}.log'}")
        for line in output.splitlines():
            if line.startswith("FAIL ") or (line.startswith("case ") and "=" not in line):
                print(line)
        failures += int(summary[0][2])

    # RESET TEST
    output = run(["vvp", "-n", reset], work / "reset.log")
    unknowns = UNKNOWNS.findall(output)
    if len(unknowns) != 1:
        fail(f"the reset test ended without reset_unknowns, see {work / 'reset.log'}")
    for line in output.splitlines():
        if line.startswith("FAIL "):
            print(line)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns[0]}")


if __name__ == "__main__":
    main()
