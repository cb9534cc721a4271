import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kite import fitter

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "benches" / "logic" / "tb_kite_sar.sv"
DESIGN_FILES = ("kite_table_pkg.sv", "kite_sar.sv")

# The control does not see SPEED, so each speed mode is a clock period (ns).
MODES = {
    "fast": 62.5,  # SPEED high, 16 MHz, 1 MS/s
    "slow": 500.0,  # SPEED low, 2 MHz, 125 kS/s
}

SCORE_KEYS = ("passed", "failed", "reset_unknowns")
SCORE_LINE = re.compile(r"score (\w+) = (\d+)")
FAILURES_SHOWN = 5
COMMAND = "python3 -m kite.logic_bench"


class BenchError(RuntimeError):
    """A logic bench run that did not end with a complete score."""


@dataclass(frozen=True)
class Score:
    passed: int
    failed: int
    reset_unknowns: int


# EXPECTED CODES
def expected_code(level):
    """Ideal code of an input level in 10-bit LSB."""
    return fitter.code_for_level(level)


def bench_levels(thresholds):
    """Levels in 1/4 LSB: zero, full scale, and every threshold with a quarter LSB either side."""
    quarters = {0, 4 * fitter.DAC_MAX + 2}
    for value in thresholds:
        quarters.update((4 * value - 1, 4 * value, 4 * value + 1))
    return sorted(quarters)


def render_levels(quarters, code=expected_code):
    lines = [f"{quarter} {code(quarter / 4)}\n" for quarter in quarters]
    return f"// {COMMAND}: level in 1/4 LSB, expected code\n" + "".join(lines)


# SCORE
def read_score(text):
    """The bench's three score lines. A missing, repeated or garbled line raises BenchError."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("score"):
            continue
        match = SCORE_LINE.fullmatch(line.strip())
        if match is None or match[1] not in SCORE_KEYS:
            raise BenchError(f"garbled score line: {line!r}")
        if match[1] in values:
            raise BenchError(f"score {match[1]} given twice")
        values[match[1]] = int(match[2])

    missing = [key for key in SCORE_KEYS if key not in values]
    if missing:
        raise BenchError(f"no score line for {', '.join(missing)}")
    if values["passed"] + values["failed"] == 0:
        raise BenchError("the bench made no checks")
    return Score(**values)


def failure_lines(text):
    return [line for line in text.splitlines() if line.startswith("FAIL")]


# COMPILE AND RUN
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def compile_bench(work, sources, image_name="tb_kite_sar.vvp"):
    work = Path(work)
    image = work / image_name
    image.unlink(missing_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = work / (image.stem + ".compile.log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed with exit {result.returncode}:\n{tail(result.stdout + result.stderr)}")
    return image


def simulate(image, work, mode, levels_path, plusargs=()):
    """One vvp run at the clock period of a mode, returning the score and the bench's output."""
    work = Path(work)
    first_trial = fitter.table().threshold(128)
    command = [
        tool("vvp"),
        "-n",
        str(image),
        f"+levels={levels_path}",
        f"+period_ns={MODES[mode]}",
        f"+first_trial={first_trial}",
        *plusargs,
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"{mode}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp in {mode} mode exited with {result.returncode}:\n{tail(text)}")
    return read_score(result.stdout), text


def write_levels(work):
    path = Path(work) / "levels.txt"
    path.write_text(render_levels(bench_levels(fitter.thresholds())))
    return path


def run(work, rtl=RTL, max_clocks=None):
    """Score and output of both speed modes on the design in `rtl`."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = [Path(rtl) / name for name in DESIGN_FILES]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} not found")
    image = compile_bench(work, sources)
    levels_path = write_levels(work)
    plusargs = [f"+max_clocks={max_clocks}"] if max_clocks else []
    return {mode: simulate(image, work, mode, levels_path, plusargs) for mode in MODES}


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Run the Icarus logic bench of kite_sar in both speed modes and print its figures.",
    )
    parser.add_argument("work", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="folder holding kite_table_pkg.sv and kite_sar.sv")
    parser.add_argument("--max-clocks", type=int, help="clock limit of each run (default: from the level count)")
    arguments = parser.parse_args(argv)

    work = arguments.work or os.environ.get("SIGNOFF_DIR")
    if not work:
        print("kite.logic_bench: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        results = run(work, arguments.rtl, arguments.max_clocks)
    except (BenchError, OSError) as error:
        print(f"kite.logic_bench: {error}", file=sys.stderr)
        return 1

    for mode, (score, text) in results.items():
        print(
            f"{mode} mode, {MODES[mode]:g} ns clock: {score.passed} checks passed, "
            f"{score.failed} failed, {score.reset_unknowns} output bits unknown in reset"
        )
        for line in failure_lines(text)[:FAILURES_SHOWN]:
            print(f"  {mode}: {line}")

    print(f"failures = {sum(score.failed for score, _ in results.values())}")
    print(f"reset_unknowns = {sum(score.reset_unknowns for score, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
