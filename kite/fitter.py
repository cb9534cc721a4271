import argparse
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODE_COUNT = 256
MAX_SEGMENTS = 16
MAX_SEGMENT_LENGTH = 16
TOLERANCE_LSB = 1.5
DAC_MAX = 1023
FRACTION_BITS = 6  # offsets and steps in 1/64 LSB
TIE_LSB = 1e-9  # chord errors closer than this are equal
TABLE_WORD_MAX = (1 << 16) - 1  # width of the offset and step words in the package
LOAD_OFFSET_BITS = 16  # offset field of a load image word
LOAD_STEP_BITS = 13  # step field of a load image word


class FitError(ValueError):
    """A curve or a table that the conversion control cannot use."""


@dataclass(frozen=True)
class Table:
    starts: tuple  # first code of every segment
    offsets: tuple  # in 1/64 LSB
    steps: tuple  # in 1/64 LSB per code
    code_count: int

    @property
    def segment_count(self):
        return len(self.starts)

    def segment_of(self, code):
        index = 0
        for i, start in enumerate(self.starts):
            if start <= code:
                index = i
        return index

    def unclipped_threshold(self, code):
        segment = self.segment_of(code)
        m = code - self.starts[segment]
        scaled = self.offsets[segment] + m * self.steps[segment]
        return (scaled + (1 << (FRACTION_BITS - 1))) >> FRACTION_BITS

    def threshold(self, code):
        """Integer DAC code of the transition into `code`, saturated as in the RTL."""
        return min(self.unclipped_threshold(code), DAC_MAX)

    def thresholds(self):
        """Rounded thresholds of codes 1 to code_count - 1."""
        return [self.threshold(code) for code in range(1, self.code_count)]


# CURVES
def specification_curve(code_count=CODE_COUNT, slope_divider=9.2):
    # (c / d + 4.6)^2 - 21.16 expanded, so that code 0 is exactly zero
    codes = np.arange(code_count + 1, dtype=float)
    return codes**2 / slope_divider**2 + 9.2 * codes / slope_divider


def read_curve(path, code_count=CODE_COUNT):
    """Curve values for codes 0 to code_count from a one-column file with a header line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise FitError(f"{path}: empty file, expected a header line")

    while len(lines) > 1 and not lines[-1].strip():
        lines.pop()
    values = []
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        try:
            values.append(float(text))
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {text!r}") from None

    expected = code_count + 1
    if len(values) != expected:
        raise FitError(
            f"{path}:{len(lines)}: {len(values)} values, expected {expected} "
            f"(codes 0 to {code_count})"
        )
    return np.array(values)


def check_curve(curve):
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 1 or curve.size < 2:
        raise FitError("curve needs at least two values")
    bad = np.flatnonzero(~np.isfinite(curve))
    if bad.size:
        raise FitError(f"curve is not finite at code {bad[0]}")
    flat = np.flatnonzero(np.diff(curve) <= 0)
    if flat.size:
        raise FitError(f"curve is not strictly increasing at code {flat[0] + 1}")
    return curve


# FITTING
def quantise(value):
    """Round half up to 1/64 LSB."""
    return math.floor(value * (1 << FRACTION_BITS) + 0.5)


def build_table(curve, breakpoints):
    code_count = len(curve) - 1
    starts, offsets, steps = [], [], []
    for low, high in zip(breakpoints[:-1], breakpoints[1:]):
        starts.append(low)
        offsets.append(quantise(curve[low]))
        steps.append(quantise((curve[high] - curve[low]) / (high - low)))
    return Table(tuple(starts), tuple(offsets), tuple(steps), code_count)


def chord_errors(curve, breakpoints):
    """Error of the exact (unquantised) polyline at every code."""
    codes = np.arange(len(curve))
    polyline = np.interp(codes, breakpoints, curve[breakpoints])
    return np.abs(polyline - curve)


def rounded_errors(curve, table):
    codes = range(1, table.code_count)
    thresholds = np.array([table.unclipped_threshold(code) for code in codes], dtype=float)
    return np.abs(thresholds - curve[1:-1])


def fit(
    curve=None,
    code_count=CODE_COUNT,
    max_segments=MAX_SEGMENTS,
    max_segment_length=MAX_SEGMENT_LENGTH,
    tolerance=TOLERANCE_LSB,
):
    """Insert breakpoints at the worst chord error until the rounded table meets tolerance."""
    if curve is None:
        curve = specification_curve(code_count)
    curve = check_curve(curve)
    if len(curve) != code_count + 1:
        raise FitError(f"curve has {len(curve)} values, expected {code_count + 1}")

    breakpoints = [0, code_count]
    while True:
        table = build_table(curve, breakpoints)
        if rounded_errors(curve, table).max() <= tolerance:
            break

        errors = chord_errors(curve, breakpoints)
        worst = errors.max()
        if worst <= TIE_LSB:
            raise FitError(
                f"rounded thresholds miss the {tolerance} LSB tolerance on an exact chord"
            )
        code = int(np.flatnonzero(errors >= worst - TIE_LSB)[0])
        breakpoints = sorted(breakpoints + [code])
        if len(breakpoints) - 1 > max_segments:
            raise FitError(
                f"more than {max_segments} segments needed for {tolerance} LSB"
            )

    # A segment within tolerance but over the length limit is split into equal parts, whose
    # ends lie on the curve too, so a long straight line becomes exact short segments.
    breakpoints = split_long_segments(breakpoints, max_segment_length)
    if len(breakpoints) - 1 > max_segments:
        raise FitError(
            f"more than {max_segments} segments needed for segments of at most "
            f"{max_segment_length} codes"
        )
    table = build_table(curve, breakpoints)
    if rounded_errors(curve, table).max() > tolerance:
        raise FitError(f"split segments miss the {tolerance} LSB tolerance")

    check_table(table, max_segments, max_segment_length)
    return table


def split_long_segments(breakpoints, max_segment_length):
    result = [breakpoints[0]]
    for low, high in zip(breakpoints[:-1], breakpoints[1:]):
        parts = -(-(high - low) // max_segment_length)
        result += [low + round(k * (high - low) / parts) for k in range(1, parts)]
        result.append(high)
    return result


def check_table(table, max_segments=MAX_SEGMENTS, max_segment_length=MAX_SEGMENT_LENGTH):
    # Saturation is left out here so that an over-range end is reported, not clipped.
    raw = [table.unclipped_threshold(code) for code in range(1, table.code_count)]
    for code, value in enumerate(raw, start=1):
        if not 1 <= value <= DAC_MAX:
            raise FitError(f"threshold of code {code} is {value}, outside 1 to {DAC_MAX}")
    for code in range(2, table.code_count):
        if raw[code - 1] - raw[code - 2] < 1:
            raise FitError(
                f"thresholds of codes {code - 1} and {code} are less than 1 LSB apart "
                f"({raw[code - 2]}, {raw[code - 1]})"
            )

    if table.segment_count > max_segments:
        raise FitError(f"{table.segment_count} segments, at most {max_segments} allowed")
    ends = table.starts[1:] + (table.code_count,)
    for index, (start, end) in enumerate(zip(table.starts, ends)):
        if end - start > max_segment_length:
            raise FitError(
                f"segment {index} holds {end - start} codes, at most {max_segment_length} allowed"
            )
    for index, (offset, step) in enumerate(zip(table.offsets, table.steps)):
        if not 0 <= offset <= TABLE_WORD_MAX or not 0 <= step <= TABLE_WORD_MAX:
            raise FitError(f"segment {index} offset or step does not fit 16 bits")


# PROJECT INTERFACE
_default_table = None


def table():
    """The specification's table, fitted once per process."""
    global _default_table
    if _default_table is None:
        _default_table = fit()
    return _default_table


def thresholds():
    """The 255 rounded thresholds of codes 1 to 255."""
    return table().thresholds()


def code_for_level(level, fitted=None):
    """Table code of a 10-bit input level, as the comparator resolves it at x = threshold."""
    fitted = fitted or table()
    return sum(1 for value in fitted.thresholds() if value <= level)


# OUTPUT
def render_sv(table, command):
    count = table.segment_count
    width = max(1, (count - 1).bit_length())

    def lookup(name, word, values, unit):
        label = f"  function automatic logic [{word - 1}:0] {name}(input logic [{width - 1}:0] segment);"
        if unit:
            label += f"  // {unit}"
        lines = [label, "    case (segment)"]
        for index, value in enumerate(values):
            lines.append(f"      {width}'d{index}: return {word}'d{value};")
        lines += [f"      default: return {word}'d0;", "    endcase", "  endfunction", ""]
        return lines

    # Icarus rejects array parameters, so the table is a set of constant functions.
    lines = [
        f"// {command}",
        "package kite_table_pkg;",
        "",
        f"  localparam int SEGMENT_COUNT = {count};",
        "",
        "  // SEGMENT TABLE",
        *lookup("segment_start", 8, table.starts, ""),
        *lookup("segment_offset", 16, table.offsets, "1/64 LSB"),
        *lookup("segment_step", 16, table.steps, "1/64 LSB a code"),
        "endpackage",
        "",
    ]
    return "\n".join(lines)


def check_loadable(table):
    """A table that the control's storage can hold: 16 segments of 16 codes, steps in 13 bits."""
    if table.code_count != CODE_COUNT or table.segment_count != MAX_SEGMENTS:
        raise FitError(
            f"a load image needs {MAX_SEGMENTS} segments over {CODE_COUNT} codes, "
            f"the table has {table.segment_count} over {table.code_count}"
        )
    for index, (start, offset, step) in enumerate(zip(table.starts, table.offsets, table.steps)):
        if start != index * MAX_SEGMENT_LENGTH:
            raise FitError(f"segment {index} starts at code {start}, the control needs {index * MAX_SEGMENT_LENGTH}")
        if offset >= 1 << LOAD_OFFSET_BITS:
            raise FitError(f"segment {index} offset does not fit {LOAD_OFFSET_BITS} bits")
        if step >= 1 << LOAD_STEP_BITS:
            raise FitError(f"segment {index} step does not fit {LOAD_STEP_BITS} bits")


def load_words(table):
    """Image words in shift order: segment 0 first, offset above step."""
    check_loadable(table)
    return [(offset << LOAD_STEP_BITS) | step for offset, step in zip(table.offsets, table.steps)]


def render_load(table, command):
    lines = [
        f"// {command}",
        f"// segment 0 first, offset[{LOAD_OFFSET_BITS - 1}:0] then step[{LOAD_STEP_BITS - 1}:0] in 1/64 LSB, "
        "first character shifted first",
    ]
    for word in load_words(table):
        bits = format(word, f"0{LOAD_OFFSET_BITS + LOAD_STEP_BITS}b")
        lines.append(f"{bits[:LOAD_OFFSET_BITS]}_{bits[LOAD_OFFSET_BITS:]}")
    return "\n".join(lines) + "\n"


def read_load(path):
    """Offsets and steps of a load image; a missing or garbled image raises FitError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from error
    return read_load_text(text, path)


def read_load_text(text, path):
    lines = text.splitlines()
    width = LOAD_OFFSET_BITS + LOAD_STEP_BITS
    offsets, steps = [], []
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        bits = text.replace("_", "")
        if len(bits) != width or set(bits) - {"0", "1"}:
            raise FitError(f"{path}:{number}: not a {width}-bit binary word: {text!r}")
        word = int(bits, 2)
        offsets.append(word >> LOAD_STEP_BITS)
        steps.append(word & ((1 << LOAD_STEP_BITS) - 1))
    if len(offsets) != MAX_SEGMENTS:
        raise FitError(f"{path}: {len(offsets)} words, expected {MAX_SEGMENTS}")
    starts = tuple(index * MAX_SEGMENT_LENGTH for index in range(MAX_SEGMENTS))
    return Table(starts, tuple(offsets), tuple(steps), CODE_COUNT)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kite.fitter",
        description="Fit the piecewise-linear threshold table of the conversion control.",
    )
    parser.add_argument("--curve", help="curve file, one value per code from 0, header line first")
    parser.add_argument("--codes", type=int, default=CODE_COUNT)
    parser.add_argument("--max-segments", type=int, default=MAX_SEGMENTS)
    parser.add_argument("--max-length", type=int, default=MAX_SEGMENT_LENGTH)
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_LSB)
    parser.add_argument("--sv", help="write the SystemVerilog package here")
    parser.add_argument("--load", help="write the load image of the loaded-table mode here")
    arguments = parser.parse_args(argv)

    try:
        if arguments.curve:
            curve = read_curve(arguments.curve, arguments.codes)
        else:
            curve = specification_curve(arguments.codes)
        fitted = fit(
            curve,
            arguments.codes,
            arguments.max_segments,
            arguments.max_length,
            arguments.tolerance,
        )
        if arguments.load:
            check_loadable(fitted)
    except FitError as error:
        print(f"kite.fitter: {error}", file=sys.stderr)
        return 1

    # The package records its own command line, so write it to stdout ("--sv -") when a
    # committed copy and a rebuilt copy must compare equal.
    raw_argv = sys.argv[1:] if argv is None else list(argv)
    command = shlex.join(["python3", "-m", "kite.fitter", *raw_argv])
    if arguments.sv == "-":
        sys.stdout.write(render_sv(fitted, command))
    elif arguments.sv:
        Path(arguments.sv).write_text(render_sv(fitted, command))

    if arguments.load:
        image = render_load(fitted, command)
        if arguments.load == "-":
            sys.stdout.write(image)
        else:
            Path(arguments.load).write_text(image)

    report = sys.stderr if "-" in (arguments.sv, arguments.load) else sys.stdout
    print(f"segments = {fitted.segment_count}", file=report)
    print(f"worst_error_lsb = {rounded_errors(curve, fitted).max():.3f}", file=report)
    return 0


if __name__ == "__main__":
    sys.exit(main())
