import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def run_deck(work, bench, replacements, parameters):
    """Run a copy of a bench deck with stand-in cells and return its printed figures and log."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice not found on PATH")

    title, body = (ROOT / "benches" / bench).read_text().split("\n", 1)
    for old, new in replacements:
        assert old in body, f"{bench} no longer holds {old!r}"
        body = body.replace(old, new)
    lines = [title, ".param " + " ".join(f"{name}={value}" for name, value in parameters.items())]
    for name in ("standin_kit_devices.sp", "standin_bias.sp", "standin_comparator.sp"):
        lines.append(f".include {CASES / name}")
    deck = work / bench
    deck.write_text("\n".join(lines) + "\n" + body)

    result = subprocess.run(
        [ngspice, "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=300
    )
    log = result.stdout + result.stderr
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}, log


# OFFSET BISECTION
OFFSET_STANDIN = [
    ("clk decide inp inn comp kite_comparator", "clk decide inp inn comp standin_comparator"),
    ("wake itail vcmt kite_bias", "wake itail vcmt standin_bias_steady"),
]


def offset_search(work, offset, polarity=1):
    return run_deck(
        work,
        "offset.sp",
        OFFSET_STANDIN,
        {"vdd": 1.2, "vrefp": 0.95, "vrefn": 0.15, "offset": offset, "polarity": polarity},
    )


@pytest.mark.parametrize("offset_mv", [3.0, -5.0, 0.4])
def test_offset_search_finds_a_known_offset_of_either_sign(tmp_path, offset_mv):
    figures, log = offset_search(tmp_path, offset_mv * 1e-3)
    assert "offset_mv" in figures, log
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.02)


def test_offset_outside_the_bracket_gives_no_figure(tmp_path):
    figures, log = offset_search(tmp_path, 30e-3)
    assert "offset_mv" not in figures
    assert "outside" in log


def test_comparator_with_swapped_inputs_gives_no_figure(tmp_path):
    figures, log = offset_search(tmp_path, 3e-3, polarity=-1)
    assert "offset_mv" not in figures
    assert "outside" in log


# START-UP WINDOW
def startup_window(work, tau_up, tau_release, i_final=5e-6, i_design=5e-6, forced=True, kick=0, kick_width=0.2e-9):
    replacements = [
        ("vrefn pd speed wake itail vcmt kite_bias", "vrefn pd speed wake itail vcmt standin_bias"),
        ("vrefnf 0 vddf 0 itailf vcmtf kite_bias", "vrefnf 0 vddf 0 itailf vcmtf standin_bias_forced"),
    ]
    if not forced:
        replacements.append(("Vitailf itailf itailf_d 0", "Vitailf itailf itailf_d 0\nRbroken itailf_d 0 1"))
        replacements.append(("find i(vitailf)", "find i(vmissing)"))
    return run_deck(
        work,
        "startup.sp",
        replacements,
        {
            "vdd": 1.2,
            "vrefp": 0.95,
            "vrefn": 0.15,
            "i_final": i_final,
            "i_design": i_design,
            "tau_up": tau_up,
            "tau_release": tau_release,
            "kick": kick,
            "kick_width": kick_width,
        },
    )


@pytest.mark.parametrize("tau_up, tau_release", [(100e-9, 50e-9), (50e-9, 100e-9)])
def test_startup_window_times_known_settling(tmp_path, tau_up, tau_release):
    figures, log = startup_window(tmp_path, tau_up, tau_release)
    assert "power_up_us" in figures and "release_us" in figures, log
    # 5 % band of a first-order step: tau ln 20, read on a 2 ns grid
    assert figures["power_up_us"] == pytest.approx(tau_up * math.log(20) * 1e6, abs=0.005)
    assert figures["release_us"] == pytest.approx(tau_release * math.log(20) * 1e6, abs=0.005)


# A kick of +60 % for 0.25 ns when WAKE falls. The stand-in diode (100 kOhm) and the bench's
# 20 fF on ITAIL round it off with tau = 2 ns to a peak of 0.6 (1 - exp(-0.125)) = 7.05 %, about
# 0.76 ns outside the 5 % band, and the 4 ns average moves by 3.75 %. The release figure must
# follow the settling, fast or slow.
@pytest.mark.parametrize("tau_release", [50e-9, 300e-9])
def test_startup_wake_kick_leaves_the_release_figure_to_the_settling(tmp_path, tau_release):
    figures, log = startup_window(tmp_path, 100e-9, tau_release, kick=0.6, kick_width=0.25e-9)
    assert "release_us" in figures, log
    assert figures["release_us"] == pytest.approx(tau_release * math.log(20) * 1e6, abs=0.005)


def test_startup_wake_kick_is_reported_on_its_own(tmp_path):
    figures, log = startup_window(tmp_path, 100e-9, 50e-9, kick=0.6, kick_width=0.25e-9)
    assert figures["wake_kick_pct"] == pytest.approx(7.05, abs=0.5), log
    assert figures["wake_out_ns"] == pytest.approx(0.76, abs=0.15)


def test_startup_long_wake_disturbance_counts_as_settling(tmp_path):
    figures, log = startup_window(tmp_path, 100e-9, 50e-9, kick=-0.2, kick_width=30e-9)
    assert "release_us" in figures, log
    assert figures["release_us"] == pytest.approx(0.630, abs=0.005)
    # the report window ends 20 ns after the edge
    assert figures["wake_out_ns"] == pytest.approx(20, abs=1)


def test_startup_core_stuck_at_zero_gives_no_figure(tmp_path):
    figures, log = startup_window(tmp_path, 100e-9, 50e-9, i_final=1e-12)
    assert "power_up_us" not in figures and "release_us" not in figures
    assert "did not start" in log


def test_startup_wrong_final_current_gives_no_figure(tmp_path):
    figures, log = startup_window(tmp_path, 100e-9, 50e-9, i_final=10e-6)
    assert "power_up_us" not in figures and "release_us" not in figures


def test_startup_without_design_current_gives_no_figure(tmp_path):
    figures, log = startup_window(tmp_path, 100e-9, 50e-9, forced=False)
    assert "power_up_us" not in figures and "release_us" not in figures
