"""Extracted capacitor array with each bit's units joined into one kit instance."""

import re
import sys
from pathlib import Path

KIT_CAPACITOR = "cap_cmim"

# Every cap_cmim of the kit carries its own 55 mOhm series resistor and inner node, and 2316 of
# them in a converter deck made each transient about 1.5 times as long. Units with the same two
# nodes and the same w and l become one instance with m, which keeps the unit's perimeter term,
# and every extracted wire capacitor stays as it is.


class MergeError(ValueError):
    """An extracted netlist that cannot be merged."""


def merge(text):
    """The netlist text with equal cap_cmim units on the same nodes joined by m."""
    lines = text.splitlines()
    if any(line.lstrip().startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")

    groups = {}
    order = []
    kept = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or KIT_CAPACITOR not in (word.lower() for word in words):
            kept.append(("line", line))
            continue
        if len(words) < 4 or words[3].lower() != KIT_CAPACITOR:
            raise MergeError(f"line {number}: cannot read {line.strip()!r}")
        parameters = {}
        for word in words[4:]:
            key, equals, value = word.partition("=")
            if not equals or not value:
                raise MergeError(f"line {number}: cannot read {word!r}")
            parameters[key.lower()] = value
        if set(parameters) - {"w", "l", "m"} or not {"w", "l"} <= set(parameters):
            raise MergeError(f"line {number}: {KIT_CAPACITOR} with parameters {sorted(parameters)}")
        count = parameters.get("m", "1")
        if not re.fullmatch(r"[1-9]\d*", count):
            raise MergeError(f"line {number}: m={count} is not a whole number")
        key = (words[1], words[2], parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = [words[0], 0]
            order.append(key)
            kept.append(("capacitor", key))
        groups[key][1] += int(count)
    if not groups:
        raise MergeError(f"no {KIT_CAPACITOR} in the netlist")

    out = []
    for kind, item in kept:
        if kind == "line":
            out.append(item)
        else:
            name, count = groups[item]
            plus, minus, width, length = item
            out.append(f"{name} {plus} {minus} {KIT_CAPACITOR} w={width} l={length} m={count}")
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kite.array_merge EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"array_merge: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text("* written by kite.array_merge from " + source.name + "\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
