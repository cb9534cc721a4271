"""Threshold function, and for a loaded curve the load image, of a table for the bench sequencer."""

import argparse
import sys
from pathlib import Path

from kite import fitter


def render(table, image=False):
    lines = [
        "// python3 -m kite.stimgen",
        "  // rounded DAC threshold of code c; 0 below code 1 and 1024 above code 255",
        "  function real kite_threshold(input integer c);",
        "    case (c)",
    ]
    lines += [f"      {code}: kite_threshold = {value}.0;" for code, value in enumerate(table.thresholds(), start=1)]
    lines += [
        "      default: kite_threshold = (c < 1) ? 0.0 : 1024.0;",
        "    endcase",
        "  endfunction",
        "",
    ]
    if image:
        width = fitter.LOAD_OFFSET_BITS + fitter.LOAD_STEP_BITS
        lines += [
            "  // load image word of a segment, offset above step",
            f"  function [{width - 1}:0] kite_image_word(input integer segment);",
            "    case (segment)",
        ]
        lines += [f"      {index}: kite_image_word = {width}'d{word};" for index, word in enumerate(fitter.load_words(table))]
        lines += [f"      default: kite_image_word = {width}'d0;", "    endcase", "  endfunction", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kite.stimgen")
    parser.add_argument("out", help="include file to write")
    parser.add_argument("--curve", help="a loaded curve in place of the product table; adds its load image")
    arguments = parser.parse_args(argv)
    try:
        if arguments.curve:
            table = fitter.fit(fitter.read_curve(arguments.curve))
        else:
            table = fitter.table()
        text = render(table, image=bool(arguments.curve))
    except fitter.FitError as error:
        print(f"kite.stimgen: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
