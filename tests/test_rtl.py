import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kite import fitter

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "rtl" / "tb_kite_sar.sv"
SCORE = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run_bench(work, package, design, *plusargs, levels=True):
    levels_path = work / "levels.txt"
    if levels:
        levels_path.write_text(fitter.render_levels(fitter.table()))
    image = work / "tb.vvp"
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(package), str(design), str(BENCH)],
        capture_output=True,
        text=True,
    )
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    first_trial = fitter.table().threshold(128)
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+levels={levels_path}", f"+first_trial={first_trial}", *plusargs],
        capture_output=True,
        text=True,
        timeout=300,
    )
    scores = SCORE.findall(result.stdout)
    assert scores, "no score line:\n" + result.stdout + result.stderr
    passed, failed = map(int, scores[-1])
    return result, passed, failed


def mutate(work, old, new):
    text = (RTL / "kite_sar.sv").read_text()
    assert old in text
    path = work / "kite_sar_mutant.sv"
    path.write_text(text.replace(old, new))
    return path


def over_range_package(work):
    table = fitter.table()
    steps = table.steps[:-1] + (470,)  # segment 15 ends at 1031 before saturation
    over = fitter.Table(table.starts, table.offsets, steps, table.code_count)
    path = work / "kite_table_pkg.sv"
    path.write_text(fitter.render_sv(over, "over-range table for the saturation test"))
    return path


SATURATION = "    if (scaled[20:6] > 15'(DAC_MAX)) return DAC_MAX;\n"


# BENCH ON THE DESIGN
def test_bench_passes(tmp_path):
    result, passed, failed = run_bench(tmp_path, RTL / "kite_table_pkg.sv", RTL / "kite_sar.sv")
    assert result.returncode == 0, result.stdout[-3000:]
    assert failed == 0
    assert passed > 50000
    assert "reset_unknowns = 0" in result.stdout


def test_over_range_table_saturates(tmp_path):
    package = over_range_package(tmp_path)
    result, passed, failed = run_bench(tmp_path, package, RTL / "kite_sar.sv", "+full_scale_only")
    assert result.returncode == 0, result.stdout[-3000:]
    assert failed == 0 and passed > 100


# BENCH CATCHES FAULTS
def test_wrapping_adder_is_caught(tmp_path):
    package = over_range_package(tmp_path)
    design = mutate(tmp_path, SATURATION, "")
    result, _, failed = run_bench(tmp_path, package, design, "+full_scale_only")
    assert result.returncode != 0
    assert failed > 0
    assert "below trial" in result.stdout


def test_rounding_slip_is_caught(tmp_path):
    design = mutate(tmp_path, "+ 21'd32;", "+ 21'd31;")
    result, _, failed = run_bench(tmp_path, RTL / "kite_table_pkg.sv", design)
    assert result.returncode != 0
    assert failed > 0


def test_comparator_into_dac_mux_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "assign DP   = decision ? trial_high : trial_low;",
        "assign DP   = COMP ? trial_high : trial_low;",
    )
    result, _, failed = run_bench(tmp_path, RTL / "kite_table_pkg.sv", design)
    assert result.returncode != 0
    assert "resolved to 0 gives the low candidate" in result.stdout


def test_long_done_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "DONE     <= (cycle == 4'd14);",
        "DONE     <= (cycle == 4'd14) || (cycle == 4'd15);",
    )
    result, _, failed = run_bench(tmp_path, RTL / "kite_table_pkg.sv", design)
    assert result.returncode != 0
    assert "DONE in cycle 0" in result.stdout


def test_early_decide_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "DECIDE   <= (cycle >= 4'd6) && (cycle <= 4'd13);",
        "DECIDE   <= (cycle >= 4'd5) && (cycle <= 4'd13);",
    )
    result, _, failed = run_bench(tmp_path, RTL / "kite_table_pkg.sv", design)
    assert result.returncode != 0
    assert "DECIDE in cycle 6" in result.stdout


def test_missing_levels_file_fails(tmp_path):
    result, _, failed = run_bench(
        tmp_path, RTL / "kite_table_pkg.sv", RTL / "kite_sar.sv", levels=False
    )
    assert result.returncode != 0
    assert failed > 0
    assert "cannot open levels file" in result.stdout


# CO-SIMULATION WRAPPER
def test_cosim_wrapper_compiles(tmp_path):
    image = tmp_path / "cosim.vvp"
    compiled = subprocess.run(
        [
            tool("iverilog"),
            "-g2012",
            "-o",
            str(image),
            str(RTL / "kite_table_pkg.sv"),
            str(RTL / "kite_sar.sv"),
            str(RTL / "kite_sar_cosim.sv"),
        ],
        capture_output=True,
        text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    assert image.stat().st_size > 0
