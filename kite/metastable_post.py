"""Decision time at a 1e-5 LSB input, extrapolated from the metastable bench's timed decisions."""

import math
import os
import re
import sys
from pathlib import Path

LSB_V = 1.6 / 1024
TARGET_LSB = 1e-5
MAX_BRACKET_LSB = 0.01
DELAY = re.compile(r"^delay_ns_(\S+)\s*=\s*(\S+)\s*$")
BRACKET = re.compile(r"^bracket_uv\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read_log(path):
    """Overdrives in volts with their decision times in ns, and the flip-point bracket in volts."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no bench log")
    delays = {}
    bracket = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        match = DELAY.match(line)
        if match:
            try:
                overdrive = float(match.group(1)) * 1e-6
                delays[overdrive] = float(match.group(2))
            except ValueError:
                raise LogError(f"{path}:{number}: cannot read {line!r}") from None
            continue
        match = BRACKET.match(line)
        if match:
            try:
                bracket = float(match.group(1)) * 1e-6
            except ValueError:
                raise LogError(f"{path}:{number}: cannot read {line!r}") from None
    if bracket is None:
        raise LogError(f"{path}: no flip-point bracket; the search did not finish")
    if len(delays) < 3:
        raise LogError(f"{path}: {len(delays)} timed decisions, expected 3")
    return delays, bracket


def extrapolate(delays, bracket):
    """Least-squares fit of t = t0 + tau ln(1/v), and t at the target input."""
    if bracket > MAX_BRACKET_LSB * LSB_V:
        raise LogError(f"flip point known to {bracket * 1e6:.2f} uV, wider than {MAX_BRACKET_LSB} LSB")
    if any(v <= 0 or not math.isfinite(t) or t <= 0 for v, t in delays.items()):
        raise LogError("a timed decision has no positive overdrive or delay")
    xs = [math.log(1 / v) for v in delays]
    ts = list(delays.values())
    mean_x = sum(xs) / len(xs)
    mean_t = sum(ts) / len(ts)
    spread = sum((x - mean_x) ** 2 for x in xs)
    tau = sum((x - mean_x) * (t - mean_t) for x, t in zip(xs, ts)) / spread
    if tau <= 0:
        raise LogError(f"decision time does not grow as the input shrinks (tau {tau * 1e3:.1f} ps)")
    t0 = mean_t - tau * mean_x
    return tau, t0 + tau * math.log(1 / (TARGET_LSB * LSB_V))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tau, decision = extrapolate(*read_log(folder / "run.log"))
    except LogError as error:
        print(f"metastable_post: {error}", file=sys.stderr)
        return 1
    print(f"tau_ps = {tau * 1e3:.2f}")
    print(f"decision_ns = {decision:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
