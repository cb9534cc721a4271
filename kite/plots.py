"""Datasheet plots from the run folders of `make datasheet-plots`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from kite import fitter, model, model_bench, netlist, yield_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZE = (6.4, 3.6)
DPI = 100


class PlotError(Exception):
    pass


def run_folder(runs, bench, point):
    folder = Path(runs) / bench / "spec" / bench / point
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder; run make datasheet-plots")
    return folder


def read_wave(path, columns):
    """ngspice wrdata output: a time and a value column for every vector."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no waveform")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise PlotError(f"{path}: expected {2 * columns} columns")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


def save(figure, name, command):
    figure.text(0.99, 0.01, command, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


# TRANSFER CURVE
def transfer(runs, command):
    folder = run_folder(runs, "model", "typical") / "probe"
    plan = np.loadtxt(folder / model_bench.PLAN_NAME, ndmin=2)
    codes, trials, centres = plan[:, 0].astype(int), plan[:, 1], plan[:, 2]
    results = model_bench.errors(list(centres), model_bench.read_decisions(folder / model_bench.LOG_NAME, list(centres)))
    measured = np.array([estimate for estimate, _, _ in results])

    code = np.arange(1, 256)
    curve = np.asarray(fitter.specification_curve())[1:256]  # codes 1 to 255
    table = np.array(fitter.thresholds())
    figure, (whole, error) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    whole.plot(code, curve, color="0.6", label="specification curve")
    whole.step(code, table, where="post", color="C0", linewidth=0.8, label="table threshold D(c)")
    whole.plot(codes, measured, "x", color="C3", label="transistors, model bench")
    whole.set_xlabel("code c")
    whole.set_ylabel("threshold (10-bit LSB)")
    whole.legend(fontsize=7)
    error.plot(code, table - curve, ".", markersize=2, color="C0", label="table minus curve")
    error.plot(codes, measured - centres, "x", color="C3", label="transistors minus model")
    error.axhline(1.5, color="0.5", linestyle=":")
    error.axhline(-1.5, color="0.5", linestyle=":")
    error.set_xlabel("code c")
    error.set_ylabel("error (LSB)")
    error.legend(fontsize=7)
    save(figure, "kite_transfer.png", command)


# CODE WIDTHS
def widths(runs, command):
    cells = run_folder(runs, "yield", "typical") / "cells.spice"
    array = netlist.read_array(cells)
    p, n = model.drawn_sides(netlist.ANALOG_NETLIST, cells)
    coefficient = netlist.read_matching_coefficient()
    codes = np.array(fitter.thresholds())
    rng = np.random.default_rng(yield_bench.MISMATCH_SEED)
    p_draws, n_draws = model.draw_sides(p, n, array, coefficient, rng, yield_bench.DRAWS)
    errors = model.width_errors(model.transitions(p_draws, n_draws, codes), codes)

    code = np.arange(1, errors.shape[1] + 1)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.fill_between(code, errors.min(axis=0), errors.max(axis=0), color="C0", alpha=0.3, label="least to greatest")
    axis.plot(code, errors.std(axis=0), color="C0", linewidth=0.8, label="sigma")
    axis.axhline(1.0, color="C3", linestyle=":", label="limit")
    axis.axhline(-1.0, color="C3", linestyle=":")
    axis.set_xlabel("code c")
    axis.set_ylabel("width error (LSB)")
    axis.set_title(f"model: {yield_bench.DRAWS} capacitor mismatch draws, typical", fontsize=9)
    axis.legend(fontsize=7)
    save(figure, "kite_widths.png", command)


# WAKE-UP
def wake(runs, command):
    folder = run_folder(runs, "wake", "typical")
    time, (pd, done, sample_t, vcmt) = read_wave(folder / "wake_wave.txt", 4)
    figure, axis = plt.subplots(figsize=SIZE)
    microseconds = time * 1e6
    axis.plot(microseconds, pd, label="PD", linewidth=0.8)
    axis.plot(microseconds, sample_t, label="SAMPLE_T", linewidth=0.6)
    axis.plot(microseconds, done, label="DONE", linewidth=0.8)
    axis.plot(microseconds, vcmt, label="VCMT", linewidth=1.2)
    axis.set_xlim(0, 2.5)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("wake-up from power-down at typical, 1 MS/s", fontsize=9)
    axis.legend(fontsize=7, loc="center right")
    save(figure, "kite_wake.png", command)


# SUPPLY CURRENT
def rising_edges(time, wave, level=0.6):
    above = wave > level
    return time[1:][above[1:] & ~above[:-1]]


def supply(runs, command):
    figure, axes = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5))
    # the supply bench averages from the first DONE to the third at 1 MS/s and the second at 125 kS/s
    for axis, speed, last, title in zip(axes, (1, 0), (3, 2), ("1 MS/s, 16 MHz", "125 kS/s, 2 MHz")):
        folder = run_folder(runs, "supply", f"typical_speed_{speed}")
        time, (vdd, refp, refn, done) = read_wave(folder / "supply_wave.txt", 4)
        edges = rising_edges(time, done)
        if len(edges) < last:
            raise PlotError(f"{folder}: {len(edges)} DONE pulses, expected {last}")
        window = (time >= edges[0]) & (time <= edges[last - 1])
        span = edges[last - 1] - edges[0]
        average = sum(abs(np.trapezoid(wave[window], time[window])) for wave in (vdd, refp, refn)) / span * 1e6
        axis.plot(time * 1e6, -vdd * 1e6, linewidth=0.5, color="C0", label="VDD")
        axis.axvspan(edges[0] * 1e6, edges[last - 1] * 1e6, color="0.9")
        axis.axhline(average, color="C3", linestyle="--", label=f"VDD and references, mean over the shaded span {average:.1f} uA")
        axis.set_ylim(-50, 400)
        axis.set_ylabel("uA")
        axis.set_title(f"supply current at typical, {title}", fontsize=9)
        axis.legend(fontsize=7)
    axes[-1].set_xlabel("time (us)")
    save(figure, "kite_supply.png", command)


PLOTS = {"transfer": transfer, "widths": widths, "wake": wake, "supply": supply}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2 or any(name not in PLOTS for name in argv[1:]):
        print(f"usage: python3 -m kite.plots RUNS {{{','.join(PLOTS)}}}...", file=sys.stderr)
        return 2
    runs = argv[0]
    for name in argv[1:]:
        PLOTS[name](runs, f"python3 -m kite.plots {runs} {name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, model.ModelError, model_bench.ProbeError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
