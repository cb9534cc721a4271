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
CASES = ROOT / "tests" / "cases"
DESIGN_FILES = ("kite_table_pkg.sv", "sg13g2_lgcp_1.sv", "kite_sar.sv")

# The control does not see SPEED, so each speed mode is a clock period (ns).
MODES = {
    "fast": 62.5,  # SPEED high, 16 MHz, 1 MS/s
    "slow": 500.0,  # SPEED low, 2 MHz, 125 kS/s
}

# The product table runs with TSEL low; each loaded curve runs with TSEL high after a load.
LOADED_CURVES = {
    "linear": CASES / "line_256.csv",  # slope 4, a linear 8-bit converter
    "read_noise_2lsb": CASES / "sqrt_read_noise_2lsb.csv",  # offset square root, dark codes 2 LSB wide
}
TABLES = ("product", *LOADED_CURVES)

# Converted across the TSEL changes: 500.25 LSB falls in a different code in every table.
SWITCH_QUARTER = 2001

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


# TABLES
def fitted_table(name):
    if name == "product":
        return fitter.table()
    return fitter.fit(fitter.read_curve(LOADED_CURVES[name]))


def other_table(name):
    """The table on the other side of TSEL: a loaded curve for the product run, else the product."""
    return "linear" if name == "product" else "product"


# EXPECTED CODES
def expected_code(level, table=None):
    """Ideal code of an input level in 10-bit LSB."""
    return fitter.code_for_level(level, table)


def bench_levels(thresholds):
    """Levels in 1/4 LSB: zero, full scale, and every threshold with a quarter LSB either side."""
    quarters = {0, 4 * fitter.DAC_MAX + 2}
    for value in thresholds:
        quarters.update((4 * value - 1, 4 * value, 4 * value + 1))
    return sorted(quarters)


def render_levels(quarters, code=expected_code):
    """One line a level: the level in 1/4 LSB and its expected code."""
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


def simulate(image, work, mode, plusargs, label=None):
    """One vvp run at the clock period of a mode, returning the score and the bench's output."""
    work = Path(work)
    label = label or mode
    command = [tool("vvp"), "-n", str(image), f"+period_ns={MODES[mode]}", *plusargs]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (work / f"{label}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"vvp in {label} exited with {result.returncode}:\n{tail(text)}")
    return read_score(result.stdout), text


def write_levels(work, name="product"):
    path = Path(work) / f"levels_{name}.txt"
    table = fitted_table(name)
    path.write_text(render_levels(bench_levels(table.thresholds()), lambda level: expected_code(level, table)))
    return path


def write_image(work, name):
    path = Path(work) / f"{name}.img"
    path.write_text(fitter.render_load(fitted_table(name), f"{COMMAND}: load image of the {name} table"))
    return path


def table_plusargs(work, name):
    """Levels, load image and trial figures of one table, as the bench's plusargs."""
    table, other = fitted_table(name), other_table(name)
    loaded = other if name == "product" else name
    return [
        f"+levels={write_levels(work, name)}",
        f"+image={write_image(work, loaded)}",
        f"+tsel={0 if name == 'product' else 1}",
        f"+first_trial={table.threshold(128)}",
        f"+last_trial={table.threshold(255)}",
        f"+other_trial={fitted_table(other).threshold(128)}",
        f"+switch_level={SWITCH_QUARTER}",
        f"+switch_code={expected_code(SWITCH_QUARTER / 4, fitted_table(other))}",
    ]


def run(work, rtl=RTL, max_clocks=None):
    """Score and output of every table in both speed modes on the design in `rtl`."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    sources = [Path(rtl) / name for name in DESIGN_FILES]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} not found")
    image = compile_bench(work, sources)
    extra = [f"+max_clocks={max_clocks}"] if max_clocks else []
    results = {}
    for name in TABLES:
        plusargs = table_plusargs(work, name) + extra
        for mode in MODES:
            results[(name, mode)] = simulate(image, work, mode, plusargs, f"{name}_{mode}")
    return results


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Run the Icarus logic bench of kite_sar on every table in both speed modes and print its figures.",
    )
    parser.add_argument("work", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(RTL), help="folder holding the table package, clock gate model and kite_sar.sv")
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

    for (name, mode), (score, text) in results.items():
        print(
            f"{name} table, {mode} mode, {MODES[mode]:g} ns clock: {score.passed} checks passed, "
            f"{score.failed} failed, {score.reset_unknowns} output bits unknown in reset"
        )
        for line in failure_lines(text)[:FAILURES_SHOWN]:
            print(f"  {name} {mode}: {line}")

    print(f"failures = {sum(score.failed for score, _ in results.values())}")
    print(f"reset_unknowns = {sum(score.reset_unknowns for score, _ in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
