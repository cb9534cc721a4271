"""Width yield of the kite arrays over capacitor mismatch draws, from the model."""

import os
import sys

import numpy as np

from kite import blocksim, fitter, model, netlist

DRAWS = 200
MISMATCH_SEED = 1  # the yield draws, fixed for every corner and run
WIDTH_LIMIT_LSB = 1.0


def yield_figures(p, n, array, coefficient, codes, draws=DRAWS, seed=MISMATCH_SEED):
    """Width yield in percent and the worst width error (LSB) with its draw and code."""
    rng = np.random.default_rng(seed)
    p_draws, n_draws = model.draw_sides(p, n, array, coefficient, rng, draws)

    # Widths are differences of transitions, so any offset common to every code drops out.
    x = model.transitions(p_draws, n_draws, codes)
    passes = model.draw_passes(x, codes, WIDTH_LIMIT_LSB)
    error, draw, index = model.worst_width_error(model.width_errors(x, codes))
    return 100.0 * passes.mean(), error, draw + 1, index + 1


def read_speed(text):
    """SPEED as signoff passes it (1 or 1.0); the rows run at 1 MS/s unless an `at` sets it."""
    try:
        value = float(text)
    except ValueError:
        raise blocksim.BlockSimError(f"SIGNOFF_SPEED is {text!r}, expected 0 or 1") from None
    if value not in (0.0, 1.0):
        raise blocksim.BlockSimError(f"SIGNOFF_SPEED is {text!r}, expected 0 or 1")
    return int(value)


def main():
    try:
        bench = blocksim.Bench.from_environment()
        speed = read_speed(os.environ.get("SIGNOFF_SPEED", "1"))

        # ARRAYS AND KIT
        array = netlist.read_array(bench.netlist)
        p, n = model.drawn_sides(netlist.ANALOG_NETLIST, bench.netlist)
        coefficient = netlist.read_matching_coefficient()
        codes = np.array(fitter.thresholds())

        # COMPARATOR AT THIS CORNER
        noise_mv = blocksim.comparator_noise(bench, speed)

        percent, worst, draw, code = yield_figures(p, n, array, coefficient, codes)
        noise_lsb = float(model.top_plate_to_lsb(noise_mv * 1e-3, p, n))
    except (model.ModelError, netlist.NetlistError, blocksim.BlockSimError, fitter.FitError, ValueError, OSError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1

    print(f"model: {DRAWS} capacitor mismatch draws of both kite_cdac arrays, untrimmed, seed {MISMATCH_SEED}")
    print(f"model: cap_cmim unit sigma {100 * model.unit_sigma(coefficient, array.unit_width, array.unit_length):.3f} % from the kit's matching coefficient")
    print(f"model: comparator figures from block simulations at {bench.corner}, SPEED {speed}")
    print(f"width_yield_pct = {percent:.1f}")
    print(f"worst_width_error_lsb = {worst:.4f}")
    print(f"worst_width_draw = {draw}")
    print(f"worst_width_code = {code}")
    print("model: comparator noise widens each transition and leaves its 50 % point in place")
    print(f"noise_mv = {noise_mv:.4f}")
    print(f"noise_transition_lsb = {noise_lsb:.4f}")
    print("model: the comparator offset is common to every code and drops out of the widths")

    # TOP-PLATE PARASITIC
    # The array's own capacitance from TOP to nets that hold still, with kite_analog's wire to the
    # comparator, against the array. The comparator's input and the sampler's switch are not in it.
    print(f"top_parasitic_pct_p = {100 * float(p.parasitic_share):.3f}")
    print(f"top_parasitic_pct_n = {100 * float(n.parasitic_share):.3f}")
    print(f"top_parasitic_difference_ff = {1e15 * float(p.parasitic - n.parasitic):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
