"""Code error and wake time from the conversion log of a kite bench run."""

import argparse
import bisect
import os
import sys
from pathlib import Path

LOG_NAME = "kite_conversions.txt"
KINDS = ("load", "release", "warmup", "bisect", "level", "wake", "powerdown", "end")
TIME_ONLY = ("load", "release", "powerdown", "end")


class LogError(Exception):
    pass


def read_log(path):
    """Records of the log as (kind, time_ns, level, code, width); release, powerdown and end carry only a time."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no conversion log; the bench did not reach its first conversion")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        if kind not in KINDS:
            raise LogError(f"{path}:{number}: unknown record {kind!r}")
        try:
            if kind in TIME_ONLY:
                if len(fields) != 2:
                    raise ValueError
                records.append((kind, float(fields[1]), None, None, None))
            else:
                if len(fields) != 5:
                    raise ValueError
                records.append((kind, float(fields[1]), float(fields[2]), int(fields[3]), float(fields[4])))
        except ValueError:
            raise LogError(f"{path}:{number}: cannot read {line!r}") from None
    if not records or records[-1][0] != "end":
        raise LogError(f"{path}: the log has no end record; the run stopped before its last conversion")
    return records


def table_code(thresholds, x):
    """Code of level x: the number of code thresholds at or below x."""
    return bisect.bisect_right(thresholds, x)


def first_transition(records, thresholds):
    """Offset of the first transition from its table threshold, from the bisection records."""
    below = [level for kind, _, level, code, _ in records if kind == "bisect" and code == 0]
    above = [level for kind, _, level, code, _ in records if kind == "bisect" and code >= 1]
    if not below or not above:
        raise LogError("the bisection never bracketed the first transition")
    low, high = max(below), min(above)
    if low >= high:
        raise LogError(f"the bisection is not monotonic: code 0 at {low:.4f} LSB, above 0 at {high:.4f} LSB")
    return 0.5 * (low + high) - thresholds[0]


def code_errors(records, thresholds, offset, kinds=("level",)):
    """Distance of each code from the table's codes for its level, less the offset, within its width."""
    errors = []
    for kind, time, level, code, width in records:
        if kind not in kinds:
            continue
        x = level - offset
        allowed = range(table_code(thresholds, x - width), table_code(thresholds, x + width) + 1)
        errors.append((kind, time, level, code, min(abs(code - c) for c in allowed), allowed))
    return errors


def wake_time(records, thresholds, offset):
    """Microseconds from power-down release to the first wake code within 1 of the table's."""
    release = [time for kind, time, *_ in records if kind == "release"]
    if len(release) != 1:
        raise LogError(f"expected one release record, found {len(release)}")
    for kind, time, level, code, error, _ in code_errors(records, thresholds, offset, kinds=("wake",)):
        if error <= 1:
            return (time - release[0]) / 1000.0
    return None


def report(records, thresholds):
    offset = first_transition(records, thresholds)
    lines = [f"offset_lsb = {offset:.4f}"]
    errors = code_errors(records, thresholds, offset)
    if errors:
        for index, (kind, _, level, code, error, allowed) in enumerate(errors):
            lines.append(f"code_{index} = {code}")
            lines.append(f"expected_{index} = {allowed[0]}")
        lines.append(f"code_error = {max(e[4] for e in errors)}")
    if any(r[0] == "wake" for r in records):
        for index, (_, _, _, code, error, allowed) in enumerate(code_errors(records, thresholds, offset, kinds=("wake",))):
            lines.append(f"wake_code_{index} = {code}")
            lines.append(f"wake_expected_{index} = {allowed[0]}")
        wake = wake_time(records, thresholds, offset)
        if wake is None:
            raise LogError("no wake conversion came within 1 code of the table")
        lines.append(f"wake_us = {wake:.4f}")
    if not errors and not any(r[0] == "wake" for r in records):
        raise LogError("the log holds no test level")
    return lines


def main(argv=None):
    from kite import fitter

    parser = argparse.ArgumentParser(prog="python3 -m kite.convert_post")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--curve", help="curve of a loaded table, in place of the product table")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = fitter.fit(fitter.read_curve(arguments.curve)) if arguments.curve else fitter.table()
        lines = report(read_log(folder / LOG_NAME), table.thresholds())
    except (LogError, fitter.FitError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
