"""Model against transistors: transitions next to the eight test levels, bisected in single decisions."""

import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from kite import blocksim, fitter, model, netlist

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model" / "transitions.sp"
SEQUENCER = ROOT / "build" / "rtl" / "bench_probe.vvp"

LEVEL_CODES = (3, 17, 47, 64, 97, 128, 191, 254)  # the convert bench's mid-code levels
BRACKET_LSB = 1.0
STEPS = 3
PLAN_NAME = "probe_plan.txt"
LOG_NAME = "probe_decisions.txt"

# FRAME TIMING
# 16 MHz clock, release 100 ns into the run, first sampling edge on the eighth rising edge after
# it, then three clocks a decision, as the deck's transient assumes
PERIOD_NS = 62.5
LOGIC_BUDGET_NS = 2.0
RELEASE_NS = 100.0
FIRST_SAMPLE_CLOCKS = 8
FRAME_CLOCKS = 3
TAIL_NS = 100.0


class ProbeError(Exception):
    pass


def transition_codes(level_codes=LEVEL_CODES):
    """Codes whose lower transitions lie next to each test level: c and c + 1 for a level in code c."""
    codes = []
    for code in level_codes:
        codes += [code, code + 1]
    return codes


def transient_ns(transitions):
    frames = (STEPS + 1) * transitions
    return RELEASE_NS + (FIRST_SAMPLE_CLOCKS + FRAME_CLOCKS * frames) * PERIOD_NS + TAIL_NS


# PLAN
def write_plan(path, codes, trials, centres):
    lines = [f"{code} {trial} {centre:.9f}" for code, trial, centre in zip(codes, trials, centres)]
    Path(path).write_text("\n".join(lines) + "\n")


# DECISIONS
def read_decisions(path, centres):
    """Decisions of the sequencer's log, as a list a transition of (step, level, comp)."""
    path = Path(path)
    if not path.is_file():
        raise ProbeError(f"{path}: no decision log; the transient did not start the sequencer")
    decisions = [[] for _ in centres]
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        kind = fields[0]
        try:
            if kind == "decision" and len(fields) == 7:
                index, step, level, comp = int(fields[1]), int(fields[3]), float(fields[4]), int(fields[5])
                if not 0 <= index < len(centres) or comp not in (0, 1) or not math.isfinite(level):
                    raise ValueError
                decisions[index].append((step, level, comp))
            elif kind == "plan" and len(fields) == 2:
                if int(fields[1]) != len(centres):
                    raise ProbeError(f"{path}:{number}: the sequencer read {fields[1]} transitions of {len(centres)}")
            elif kind in ("release", "end") and len(fields) == 2:
                float(fields[1])
                ended = ended or kind == "end"
            else:
                raise ValueError
        except ValueError:
            raise ProbeError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    if not ended:
        raise ProbeError(f"{path}: the log ends before the last decision")
    return decisions


def bisect(centre, decisions, bracket=BRACKET_LSB, steps=STEPS):
    """Transition from one transition's decisions: (estimate, inside), where COMP = 1 means the
    level lies at or above the transition."""
    low, high = centre - bracket, centre + bracket
    seen = set()
    for expected_step in range(steps):
        if expected_step >= len(decisions):
            raise ProbeError(f"transition at {centre:.3f}: {len(decisions)} decisions of {steps}")
        step, level, comp = decisions[expected_step]
        middle = 0.5 * (low + high)
        if step != expected_step or abs(level - middle) > 1e-6:
            raise ProbeError(f"transition at {centre:.3f}: step {step} at {level:.6f}, expected {middle:.6f}")
        if comp:
            high = middle
        else:
            low = middle
        seen.add(comp)
    extra = decisions[steps:]
    if len(seen) == 2:
        if extra:
            raise ProbeError(f"transition at {centre:.3f}: an edge decision after a two-sided bisection")
        return 0.5 * (low + high), True
    if len(extra) != 1:
        raise ProbeError(f"transition at {centre:.3f}: a one-sided bisection needs one edge decision")
    step, level, comp = extra[0]
    edge = centre - bracket if 1 in seen else centre + bracket
    if step != steps or abs(level - edge) > 1e-6:
        raise ProbeError(f"transition at {centre:.3f}: edge decision at {level:.6f}, expected {edge:.6f}")
    if comp in seen:
        # still on the same side at the edge: the transition lies outside the bracket
        return edge - (bracket / 2 ** steps) * (1 if comp else -1), False
    return 0.5 * (low + high), True


def errors(centres, decisions):
    results = []
    for centre, taken in zip(centres, decisions):
        estimate, inside = bisect(centre, taken)
        results.append((estimate, estimate - centre, inside))
    return results


def worst(results, codes):
    """(code, error) of the largest distance between transistor and model."""
    index = max(range(len(results)), key=lambda i: abs(results[i][1]))
    return codes[index], results[index][1]


def vrefs_and_common_mode(environment=None):
    environment = os.environ if environment is None else environment
    values = []
    for key in ("SIGNOFF_VREFP", "SIGNOFF_VREFN", "SIGNOFF_VCM"):
        try:
            value = float(environment[key])
        except (KeyError, ValueError):
            raise ProbeError(f"{key} is {environment.get(key)!r}, expected a voltage") from None
        if not math.isfinite(value):
            raise ProbeError(f"{key} is {value}")
        values.append(value)
    return values


def main():
    bench = blocksim.Bench.from_environment()
    vrefp, vrefn, vcm = vrefs_and_common_mode()
    if not SEQUENCER.is_file():
        raise ProbeError(f"{SEQUENCER}: not built (make benches)")

    # MODEL AT THIS CORNER
    p, n = model.drawn_sides(netlist.ANALOG_NETLIST, bench.netlist)
    timing = blocksim.comparator_timing(bench, 1)
    wake = blocksim.bias_wake(bench, 1)
    codes = transition_codes()
    table = fitter.table()
    trials = [table.threshold(code) for code in codes]
    centres = [float(x) for x in model.transitions(p, n, np.array(trials), timing.offset_mv, vrefp, vrefn, vcm)]

    # TRANSISTORS
    probe = bench.folder / "probe"
    probe.mkdir(parents=True, exist_ok=True)
    write_plan(probe / PLAN_NAME, codes, trials, centres)
    shutil.copyfile(SEQUENCER, probe / SEQUENCER.name)
    blocksim.run_deck(bench, "probe", blocksim.compose(DECK.read_text(), bench, 1))
    decisions = read_decisions(probe / LOG_NAME, centres)
    results = errors(centres, decisions)

    # REPORT
    print(f"model: comparator offset {timing.offset_mv:+.4f} mV at {bench.corner} from its block simulation, "
          f"{float(model.top_plate_to_lsb(timing.offset_mv * 1e-3, p, n)):+.4f} LSB at the input")
    for code, trial, centre, (estimate, error, inside) in zip(codes, trials, centres, results):
        where = "" if inside else ", outside the bracket"
        print(f"model: code {code}, trial {trial}, model {centre:.3f}, transistors {estimate:.3f}, error {error:+.3f} LSB{where}")
    code, error = worst(results, codes)
    print(f"worst_transition_code = {code}")
    print(f"transition_error_lsb = {abs(error):.4f}")
    available = PERIOD_NS / 2 - LOGIC_BUDGET_NS
    band = model.decision_band_log10(timing.tau_ns, timing.t0_ns, available)
    band += math.log10(float(model.top_plate_to_lsb(1.0, p, n)))
    print(f"model: comparator decides in t0 + tau ln(1 mV / v), with t0 {timing.t0_ns:.4f} ns and tau {1e3 * timing.tau_ns:.2f} ps")
    print(f"model: inputs within 10^({band:.1f}) LSB of a transition resolve later than {available:g} ns")
    print(f"model: bias generator settles {wake.settle_us:.3f} us after release (ITAIL {wake.itail_settle_us:.3f}, VCMT {wake.vcmt_settle_us:.3f})")
    print(f"model_wake_us = {model.wake_us(wake.settle_us, PERIOD_NS):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, blocksim.BlockSimError, model.ModelError, netlist.NetlistError, fitter.FitError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
