"""Threshold function of the table for the bench sequencer."""

import sys
from pathlib import Path

from kite.fitter import thresholds


def render():
    values = thresholds()
    lines = [
        "// python3 -m kite.stimgen",
        "  // rounded DAC threshold of code c; 0 below code 1 and 1024 above code 255",
        "  function real kite_threshold(input integer c);",
        "    case (c)",
    ]
    lines += [f"      {code}: kite_threshold = {value}.0;" for code, value in enumerate(values, start=1)]
    lines += [
        "      default: kite_threshold = (c < 1) ? 0.0 : 1024.0;",
        "    endcase",
        "  endfunction",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m kite.stimgen OUT.vh", file=sys.stderr)
        return 2
    Path(argv[0]).write_text(render())
    return 0


if __name__ == "__main__":
    sys.exit(main())
