import re
import subprocess
from pathlib import Path

from measure import read_waveform

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "tb_channel.sv", ROOT / "model" / "ninlatch_model.sv", ROOT / "rtl" / "cal_fsm.sv"]


class ModelError(RuntimeError):
    pass


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


def compile_model(folder):
    """Builds tb_channel into folder and returns the path of the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "tb_channel"
    log = folder / "tb_channel.log"
    binary.unlink(missing_ok=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)],
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed on the model (exit {result.returncode}), see {log}: "
                         f"{tail(result.stdout + result.stderr)}")
    return binary


def run_model(binary, params, stimulus, wave, end_ns, clock_ns=25.0, **plusargs):
    """Runs tb_channel to end_ns and returns its waveform by column name. Keyword arguments
    are passed as plusargs, which override the keys of the parameter file."""
    wave = Path(wave)
    log = wave.with_suffix(".log")
    command = ["vvp", "-n", str(binary), f"+params={params}", f"+stimulus={stimulus}", f"+wave={wave}",
               f"+end_ns={end_ns:.10g}", f"+clock_ns={clock_ns:.10g}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]

    # A wave left by an earlier run must not stand in for this one.
    wave.unlink(missing_ok=True)
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", output):
        raise ModelError(f"the model run failed (exit {result.returncode}), see {log}: {tail(output)}")
    if not wave.is_file():
        raise ModelError(f"the model run wrote no waveform {wave}, see {log}")
    return read_waveform(wave)
