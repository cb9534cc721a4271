import math
from pathlib import Path

import pytest

from kite import blocksim
from kite.blocksim import BlockSimError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def make_bench(folder, netlist=None, header_lines=()):
    header = folder / "header.spice"
    header.write_text("\n".join([".param vdd=1.2 vrefp=0.95 vrefn=0.15 vcm=0.55", *header_lines]) + "\n")
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(".subckt kite_comparator VDD VSS ITAIL SPEED PD CLK DECIDE INP INN COMP\n.ends\n")
    return blocksim.Bench(header, Path(netlist), folder, "typical")


# FIGURES
def test_figure_is_read():
    assert blocksim.read_figure("x\nnoise_mv = 2.1987629246e-01\n", "noise_mv") == pytest.approx(0.21987629246)


@pytest.mark.parametrize(
    "log",
    [
        "gain = 7\n",
        "noise_mv = nan\n",
        "noise_mv = inf\n",
        "noise_mv = -inf\n",
        "noise_mv = 0.2x\n",
        "noise_mv = 0.2\nnoise_mv = 0.3\n",
    ],
)
def test_missing_garbled_or_non_finite_figure_fails(log):
    with pytest.raises(BlockSimError):
        blocksim.read_figure(log, "noise_mv")


@pytest.mark.parametrize(
    "line",
    [
        "Error: no such vector delay",
        "doAnalyses: TRAN:  Timestep too small; time = 3.1e-08",
        "run simulation(s) aborted",
        "Fatal error: out of memory",
    ],
)
def test_ngspice_error_in_log_fails(line):
    with pytest.raises(BlockSimError):
        blocksim.check_log(f"Circuit: deck\n{line}\nnoise_mv = 0.2\n")


def test_clean_log_passes():
    blocksim.check_log("Circuit: deck\nNote: Starting dynamic gmin stepping\nnoise_mv = 0.2\n")


# TIMING
def timing_log(reference_ns, second_ns, bracket_uv=2.44, flip_mv=-0.5):
    return (
        f"flip_mv = {flip_mv}\nbracket_uv = {bracket_uv}\n"
        f"delay_ns_1000 = {reference_ns}\ndelay_ns_100 = {second_ns}\n"
    )


def test_timing_known_answer():
    # t = t0 + tau ln(1 mV / v) with t0 = 2 ns and tau = 0.3 ns
    timing = blocksim.timing_from_log(timing_log(2.0, 2.0 + 0.3 * math.log(10)))
    assert timing.tau_ns == pytest.approx(0.3, rel=1e-9)
    assert timing.t0_ns == pytest.approx(2.0)
    assert timing.offset_mv == pytest.approx(-0.5)


def test_timing_with_decisions_in_the_wrong_order_fails():
    with pytest.raises(BlockSimError):
        blocksim.timing_from_log(timing_log(2.0 + 0.3 * math.log(10), 2.0))


@pytest.mark.parametrize(
    "log",
    [
        timing_log(2.0, 2.5, bracket_uv=40.0),
        timing_log(-1.0, 2.5),
        timing_log(2.0, 2.5).replace("delay_ns_100 = 2.5\n", ""),
        timing_log(2.0, 2.5).replace("flip_mv = -0.5\n", "comparator_timing: outside the bracket\n"),
    ],
)
def test_coarse_negative_or_missing_timing_fails(log):
    with pytest.raises(BlockSimError):
        blocksim.timing_from_log(log)


# DECKS
def test_noise_deck_composes_with_its_anchors(tmp_path):
    bench = make_bench(tmp_path)
    text = blocksim.compose(blocksim.NOISE_DECK.read_text(), bench, 0)
    lines = text.splitlines()
    assert lines[0] == blocksim.NOISE_DECK.read_text().splitlines()[0]
    assert lines[1:3] == [f".include {bench.header}", f".include {bench.netlist}"]
    assert ".param speed=0" in lines and ".param speed=1" not in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_timing_deck_takes_the_latch_node(tmp_path):
    bench = make_bench(tmp_path)
    text = blocksim.compose(blocksim.TIMING_DECK.read_text(), bench, 1, "xdut.xlatch_q")
    assert ".ic v(xdut.xlatch_q)=0" in text.splitlines()
    assert text.count("set num_threads=1") == 1


@pytest.mark.parametrize(
    "deck",
    [
        "title\n.param speed=2\n.control\n.endc\n.end\n",
        "title\n.param speed=1\n.end\n",
        "title\n.param speed=1\n.control\n.endc\n.control\n.endc\n.end\n",
        "* comment first\n.param speed=1\n.control\n.endc\n.end\n",
    ],
)
def test_deck_without_its_anchors_fails(tmp_path, deck):
    with pytest.raises(BlockSimError):
        blocksim.compose(deck, make_bench(tmp_path), 1)


def test_speed_outside_the_modes_fails(tmp_path):
    with pytest.raises(BlockSimError):
        blocksim.compose(blocksim.NOISE_DECK.read_text(), make_bench(tmp_path), 2)


def test_latch_node_of_each_netlist():
    extracted = ".subckt kite_comparator A B\nX3 VSS xlatch_outn xlatch_q VSS sg13_lv_nmos\n.ends\n"
    assert blocksim.latch_node(extracted) == "xdut.xlatch_q"
    schematic = (ROOT / "spice" / "comparator.sp").read_text()
    assert blocksim.latch_node(schematic) == "xdut.xlatch.q"
    assert blocksim.latch_node((CASES / "standin_timing_comparator.sp").read_text()) is None
    with pytest.raises(BlockSimError):
        blocksim.latch_node(".subckt kite_cdac A\n.ends\n")


# ENVIRONMENT
def test_environment_is_read(tmp_path):
    bench = make_bench(tmp_path)
    environment = {
        "SIGNOFF_HEADER": str(bench.header),
        "SIGNOFF_NETLIST": str(bench.netlist),
        "SIGNOFF_DIR": str(tmp_path),
        "SIGNOFF_CORNER": "fast_hot",
    }
    assert blocksim.Bench.from_environment(environment).corner == "fast_hot"
    for key in environment:
        with pytest.raises(BlockSimError):
            blocksim.Bench.from_environment({**environment, key: ""})
    with pytest.raises(BlockSimError):
        blocksim.Bench.from_environment({**environment, "SIGNOFF_NETLIST": str(tmp_path / "missing.spice")})


# NGSPICE ON A STAND-IN
# These run the timing deck with ngspice on a behavioural comparator of known offset and time
# constant, and a netlist that ngspice cannot read.
def standin_bench(folder, offset, tau):
    return make_bench(
        folder,
        CASES / "standin_timing_comparator.sp",
        [f".param offset={offset} tau={tau}", f".include {CASES / 'standin_kit_devices.sp'}"],
    )


@pytest.mark.parametrize("offset_mv", [3.0, -5.0])
def test_ngspice_timing_deck_finds_offset_and_time_constant(tmp_path, offset_mv):
    tau = 0.5e-9
    timing = blocksim.comparator_timing(standin_bench(tmp_path, offset_mv * 1e-3, tau))
    assert timing.offset_mv == pytest.approx(offset_mv, abs=0.01)

    # tau ln(1 + 0.1 V / v) between 1 mV and 0.1 mV, fitted as tau ln(1 mV / v)
    expected = tau * math.log(1001 / 101) / math.log(10)
    assert timing.tau_ns * 1e-9 == pytest.approx(expected, rel=0.03)
    assert timing.t0_ns * 1e-9 == pytest.approx(tau * math.log(101), rel=0.03)


def test_ngspice_flip_point_outside_the_bracket_fails(tmp_path):
    with pytest.raises(BlockSimError):
        blocksim.comparator_timing(standin_bench(tmp_path, 30e-3, 0.5e-9))


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(".subckt kite_comparator VDD VSS ITAIL SPEED PD CLK DECIDE INP INN COMP\nXbad a b nosuchcell\n.ends\n")
    with pytest.raises(BlockSimError):
        blocksim.comparator_timing(make_bench(tmp_path, netlist))
