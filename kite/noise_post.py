import math
import os
import sys
from pathlib import Path

PARTS_NAME = "noise_parts.txt"
TOTAL = "onoise_total"
PART_PREFIX = "onoise_total_"
LOAD_DEVICE = ".nr1"  # inner device of the kit's rhigh subcircuit
COMPARATOR = "n.xdut."  # the bench's comparator instance; the bias generator's rhigh parts are not loads


class PartsError(Exception):
    pass


def read_parts(path):
    """Integrated output noise (V rms) of every line that ngspice printed, as (name, value) in file order."""
    path = Path(path)
    if not path.is_file():
        raise PartsError(f"{path}: no noise parts file; the bench did not reach its noise analysis")
    parts = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition("=")
        name = name.strip()
        try:
            if not equals or not name:
                raise ValueError
            noise = float(value)
        except ValueError:
            raise PartsError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not math.isfinite(noise) or noise < 0:
            raise PartsError(f"{path}:{number}: {name} has no finite noise ({value.strip()})")
        parts.append((name, noise))
    return parts


def is_load_part(name):
    """A part of an rhigh load, such as onoise_total_n.xdut.xpre.xrloadp.nr1_body thermal noise."""
    if not name.startswith(PART_PREFIX):
        return False
    device = name[len(PART_PREFIX):].lower()
    if not device.startswith(COMPARATOR):
        return False
    at = device.find(LOAD_DEVICE)
    if at < 0:
        return False
    rest = device[at + len(LOAD_DEVICE):]
    return rest.startswith("_") and len(rest) > 1


def load_share(parts):
    """Noise power of the rhigh loads over the preamp's total output noise power, in percent."""
    totals = [noise for name, noise in parts if name == TOTAL]
    if len(totals) != 1:
        raise PartsError(f"{len(totals)} lines of {TOTAL} in the parts file, expected 1")
    total = totals[0]
    if total <= 0:
        raise PartsError(f"{TOTAL} is {total}, no noise to share")

    # The compiled models print a device total beside its parts that does not add up with the
    # others, while the parts do, so only the parts are summed. A name printed twice is two sources.
    loads = [noise for name, noise in parts if is_load_part(name)]
    if not loads:
        raise PartsError(f"no contribution of an rhigh load ('{LOAD_DEVICE}_...') in the parts file")
    load_power = sum(noise**2 for noise in loads)
    if load_power > total**2 * (1 + 1e-6):
        raise PartsError(f"the loads' noise power exceeds that of {TOTAL}")
    return 100 * load_power / total**2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        share = load_share(read_parts(folder / PARTS_NAME))
    except PartsError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print(f"load_share_pct = {share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
