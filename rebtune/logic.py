"""Tuner logic bench"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "logic" / "tuner_tb.sv", ROOT / "rtl" / "tuner.sv"]
TOP = "tuner_tb"
SECONDS = 600

# output bits of the tuner
OUTPUTS = 18

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")
UNKNOWN = re.compile(r"(\d+) outputs unknown after reset")
CHECK = re.compile(r"\s+(pass|FAIL)\s+\S")


def only_match(pattern, lines, what):
    """The groups of the one line that matches pattern in full."""
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise MeasureError(f"the transcript has {len(found)} {what} lines, not one")
    return [int(group) for group in found[0].groups()]


def read_summary(text):
    """Failed checks and unknown outputs from the testbench's transcript.

    The summary's counts must agree with the pass and FAIL lines above it, so that a cut or
    garbled transcript is refused rather than read.
    """
    lines = text.splitlines()
    passed, failed = only_match(SUMMARY, lines, "summary")
    (unknown,) = only_match(UNKNOWN, lines, "unknown output")
    checks = [match.group(1) for match in map(CHECK.match, lines) if match]
    if checks.count("pass") != passed or checks.count("FAIL") != failed:
        raise MeasureError(f"the summary gives {passed} passed and {failed} failed, the transcript "
                           f"{checks.count('pass')} and {checks.count('FAIL')}")
    if passed + failed == 0:
        raise MeasureError("the testbench made no check")
    if unknown > OUTPUTS:
        raise MeasureError(f"{unknown} unknown outputs, but the tuner has {OUTPUTS}")
    return failed, unknown


def judge(text, returncode):
    """Figures of a run, refusing an exit code that does not fit the transcript.

    vvp -N exits with 1 on the testbench's $stop, which it calls on any failed check.
    """
    failed, unknown = read_summary(text)
    if (returncode, failed > 0) not in ((0, False), (1, True)):
        raise MeasureError(f"vvp exited with {returncode} after {failed} failed checks")
    return failed, unknown


def run(folder):
    """Compile and run the testbench, and return its transcript and exit code."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{TOP}.vvp"
    print(f"logic: compiling {program.name}", file=sys.stderr, flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(program)]
                              + [str(source) for source in SOURCES],
                              capture_output=True, text=True, timeout=SECONDS)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{compiled.stderr.strip()}")
    print(f"logic: running {program.name}", file=sys.stderr, flush=True)
    simulated = subprocess.run(["vvp", "-N", str(program)], cwd=folder,
                               capture_output=True, text=True, timeout=SECONDS)
    (folder / "transcript.log").write_text(simulated.stdout + simulated.stderr)
    return simulated.stdout, simulated.returncode


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "logic"
    try:
        text, returncode = run(folder)
        print(text, end="", file=sys.stderr, flush=True)
        failed, unknown = judge(text, returncode)
    except (MeasureError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failed}")
    print(f"x_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
