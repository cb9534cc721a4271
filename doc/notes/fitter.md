# Threshold table fitter

kite/fitter.py joins the curve at breakpoints and inserts a breakpoint at the code where the exact chord is worst, lowest code first on a tie, until every rounded threshold is within the tolerance. A segment that then meets the tolerance but holds more than 16 codes is split into equal parts, so a long straight line becomes exact 16-code segments rather than being refused. For the specification's curve the chords halve down to 16 segments of 16 codes. The worst rounded error is then 1.260 LSB, the first trial (code 128) is 322 and code 255 is 1023.

The curve comes from the specification's formula or from a one-column file with a header line and one value for every code from 0 to the code count, so a 256-code table needs 257 values. A blank line inside the data is an error rather than being skipped, because skipping it would shift every later code.

## Interface

| name | returns |
|---|---|
| `fit(curve, code_count, max_segments, max_segment_length, tolerance)` | a `Table`, or raises `FitError` |
| `table()` | the specification's table |
| `thresholds()` | the 255 rounded thresholds, as the RTL forms them |
| `code_for_level(x)` | the table code for a 10-bit level x |
| `python3 -m kite.fitter --sv FILE` | the SystemVerilog package (`-` for stdout) |

The package's first line is the command that wrote it. `make table` and the rebuilt copy `build/rtl/kite_table_pkg.sv` both use `--sv -` with a shell redirect, so that the two copies carry the same command line and compare equal.

## Test cases

tests/cases holds a straight line (16 codes, one segment), a straight line of slope 4 over 256 codes (16 exact segments), polylines with kinks at 13 and 29 (40 codes) and at 16, 32 and 48 (64 codes, four segments allowed), the specification's curve, the curve with 9.19 in place of 9.2, T(c) = 0.5c, and two garbled files. tests/test_fitter.py runs 26 cases on them, and all 26 passed on 23 December 2026 (`python3 -m pytest -q tests/test_fitter.py`).

## Problems met

- The formula (c/9.2 + 4.6)² − 21.16 gives −3.6e-15 at code 0 in floating point, which the test of T(0) = 0 caught. The curve is now computed in the expanded form c²/84.64 + c, which is exactly zero at code 0.
- The first version checked the tolerance on thresholds clipped at 1023. For the 9.19 curve the clipped top codes stayed 2 LSB off, so insertion went on and the curve was refused as needing more than 16 segments instead of as out of range. The tolerance and the range check now use unclipped thresholds. The curve is refused with "threshold of code 255 is 1025, outside 1 to 1023".
