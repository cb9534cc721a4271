"""Block simulations of the comparator that the model takes its figures from."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NOISE_DECK = ROOT / "benches" / "noise.sp"
TIMING_DECK = ROOT / "benches" / "model" / "comparator_timing.sp"

SPEED_LINE = re.compile(r"^\.param\s+speed\s*=\s*1\s*$", re.MULTILINE | re.IGNORECASE)
CONTROL_LINE = re.compile(r"^\.control\s*$", re.MULTILINE | re.IGNORECASE)
THREADS_LINE = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.MULTILINE | re.IGNORECASE)
LATCH_IC = re.compile(r"^\.ic\s+v\(xdut\.xlatch\.q\)\s*=\s*0\s*$", re.MULTILINE | re.IGNORECASE)
ERROR_LINE = re.compile(
    r"^\s*(error\b|fatal\b|.*\btimestep too small\b|.*\bsimulation\(s\) aborted\b|.*\bno such vector\b)",
    re.IGNORECASE,
)
REFERENCE_V = 1e-3  # overdrive of the first timed decision
SECOND_V = 1e-4


class BlockSimError(RuntimeError):
    """A block simulation that failed or printed no usable figure."""


@dataclass(frozen=True)
class Bench:
    header: Path  # the corner's .lib, .option, .temp and .param lines
    netlist: Path  # the cells' subcircuits
    folder: Path  # this bench's run folder
    corner: str

    @classmethod
    def from_environment(cls, environment=None):
        environment = os.environ if environment is None else environment
        values = {}
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            value = environment.get(key, "")
            if not value:
                raise BlockSimError(f"{key} is not set; the bench runs under signoff")
            values[key] = value
        bench = cls(
            Path(values["SIGNOFF_HEADER"]),
            Path(values["SIGNOFF_NETLIST"]),
            Path(values["SIGNOFF_DIR"]),
            values["SIGNOFF_CORNER"],
        )
        for path in (bench.header, bench.netlist):
            if not path.is_file():
                raise BlockSimError(f"{path}: no such file")
        if not bench.folder.is_dir():
            raise BlockSimError(f"{bench.folder}: no run folder")
        return bench


@dataclass(frozen=True)
class Timing:
    offset_mv: float  # flip point at the comparator input
    bracket_uv: float
    delay_reference_ns: float  # decision 1 mV past the flip point
    delay_second_ns: float  # decision 0.1 mV past it

    @property
    def tau_ns(self):
        return (self.delay_second_ns - self.delay_reference_ns) / math.log(REFERENCE_V / SECOND_V)

    @property
    def t0_ns(self):
        """t of t = t0 + tau ln(1 mV / v) at 1 mV."""
        return self.delay_reference_ns


# DECKS
def compose(deck_text, bench, speed, latch_node=None):
    """A bench deck with the corner header and the cells after its title, at the given SPEED, with
    $ROOT as the project's folder."""
    if speed not in (0, 1):
        raise BlockSimError(f"SPEED is {speed!r}, expected 0 or 1")
    title, newline, body = deck_text.partition("\n")
    if not newline or not title.strip() or title.lstrip().startswith((".", "*")):
        raise BlockSimError("the deck has no title line")

    # one anchor each, so a reworded deck fails here instead of running with its defaults
    for name, pattern in (("'.param speed=1'", SPEED_LINE), ("'.control'", CONTROL_LINE)):
        count = len(pattern.findall(body))
        if count != 1:
            raise BlockSimError(f"the deck holds {count} lines {name}, expected 1")
    body = SPEED_LINE.sub(f".param speed={speed}", body).replace("$ROOT", str(ROOT))
    if not THREADS_LINE.search(body):
        body = CONTROL_LINE.sub(".control\nset num_threads=1", body)
    if LATCH_IC.search(body):
        replacement = f".ic v({latch_node})=0" if latch_node else "* no latch node in the netlist"
        body = LATCH_IC.sub(replacement, body)
    return "\n".join([title, f".include {bench.header}", f".include {bench.netlist}", body])


def latch_node(netlist_text):
    """The SR latch's Q node of kite_comparator: extracted (flat) or schematic (hierarchical)."""
    match = re.search(r"^\.subckt\s+kite_comparator\b(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockSimError("the netlist holds no kite_comparator")
    body = match.group(1)
    if re.search(r"(?<![\w.])xlatch_q(?![\w.])", body, re.IGNORECASE):
        return "xdut.xlatch_q"
    if re.search(r"^xlatch\s", body, re.IGNORECASE | re.MULTILINE):
        return "xdut.xlatch.q"
    return None


def run_deck(bench, name, text):
    """Run one deck with ngspice -b in its own subfolder and return its log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BlockSimError("ngspice is not on PATH")
    folder = bench.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(text + ("" if text.endswith("\n") else "\n"))
    log_path = folder / "deck.log"
    with open(log_path, "w") as log:
        # ngspice expands $ROOT in the .include lines of included files from the environment
        environment = dict(os.environ, ROOT=str(ROOT))
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    log = log_path.read_text()
    if result.returncode != 0:
        raise BlockSimError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")
    check_log(log, log_path)
    return log


def check_log(log, where="log"):
    for number, line in enumerate(log.splitlines(), start=1):
        if ERROR_LINE.match(line):
            raise BlockSimError(f"{where}:{number}: {line.strip()}")


def read_figure(log, name, where="log"):
    """The single value that the log prints as 'name = number'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(log)
    if len(values) != 1:
        raise BlockSimError(f"{where}: {len(values)} lines of {name}, expected 1")
    try:
        value = float(values[0])
    except ValueError:
        raise BlockSimError(f"{where}: cannot read {name} = {values[0]!r}") from None
    if not math.isfinite(value):
        raise BlockSimError(f"{where}: {name} is {values[0]}")
    return value


# COMPARATOR FIGURES
def comparator_noise(bench, speed=1, deck=NOISE_DECK):
    """Input-referred comparator noise in mV rms, an estimate from .noise (the noise bench's deck)."""
    name = f"noise_speed_{speed}"
    log = run_deck(bench, name, compose(_read(deck), bench, speed))
    noise = read_figure(log, "noise_mv", bench.folder / name)
    if noise <= 0:
        raise BlockSimError(f"noise_mv is {noise}, no noise")
    return noise


def comparator_timing(bench, speed=1, deck=TIMING_DECK):
    """Flip point and two timed decisions of the comparator."""
    name = f"timing_speed_{speed}"
    node = latch_node(_read(bench.netlist))
    log = run_deck(bench, name, compose(_read(deck), bench, speed, node))
    return timing_from_log(log, bench.folder / name)


def timing_from_log(log, where="log"):
    timing = Timing(
        read_figure(log, "flip_mv", where),
        read_figure(log, "bracket_uv", where),
        read_figure(log, f"delay_ns_{REFERENCE_V * 1e6:.0f}", where),
        read_figure(log, f"delay_ns_{SECOND_V * 1e6:.0f}", where),
    )
    if not 0 < timing.bracket_uv <= 0.1 * SECOND_V * 1e6:
        raise BlockSimError(f"{where}: flip point known to {timing.bracket_uv} uV, too coarse for a 0.1 mV decision")
    if timing.delay_reference_ns <= 0:
        raise BlockSimError(f"{where}: decision at 1 mV took {timing.delay_reference_ns} ns")
    if timing.tau_ns <= 0:
        raise BlockSimError(f"{where}: decision time does not grow as the input shrinks (tau {timing.tau_ns} ns)")
    return timing


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BlockSimError(f"{path}: cannot read ({error.strerror})") from error


# BIAS FIGURES
BIAS_WAKE_DECK = ROOT / "benches" / "model" / "bias_wake.sp"


@dataclass(frozen=True)
class BiasWake:
    itail_settle_us: float  # ITAIL within 5 % after release
    vcmt_settle_us: float  # VCMT within 10 mV after release

    @property
    def settle_us(self):
        return max(self.itail_settle_us, self.vcmt_settle_us)


def bias_wake(bench, speed=1, deck=BIAS_WAKE_DECK):
    """Settling of the bias generator after a long power-down, with WAKE as the control drives it."""
    name = f"bias_wake_speed_{speed}"
    log = run_deck(bench, name, compose(_read(deck), bench, speed))
    where = bench.folder / name
    wake = BiasWake(read_figure(log, "itail_settle_us", where), read_figure(log, "vcmt_settle_us", where))
    if wake.itail_settle_us < 0 or wake.vcmt_settle_us < 0:
        raise BlockSimError(f"{where}: a settling time before the release")
    return wake
