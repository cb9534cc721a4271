import shutil
import subprocess
from pathlib import Path

import pytest

from kite import fitter, logic_bench

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = RTL / "kite_table_pkg.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run_bench(work, package, design, *plusargs, levels=True, mode="fast"):
    tool("iverilog")
    image = logic_bench.compile_bench(work, [package, design])
    if levels:
        levels_path = logic_bench.write_levels(work)
    else:
        levels_path = work / "levels.txt"
    return logic_bench.simulate(image, work, mode, levels_path, plusargs)


def mutate(work, old, new):
    text = (RTL / "kite_sar.sv").read_text()
    assert text.count(old) == 1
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
def test_bench_passes_in_both_modes(tmp_path):
    tool("iverilog")
    results = logic_bench.run(tmp_path)
    assert set(results) == {"fast", "slow"}
    for score, text in results.values():
        assert score.failed == 0, text[-3000:]
        assert score.reset_unknowns == 0
        assert score.passed > 100000


def test_over_range_table_saturates(tmp_path):
    package = over_range_package(tmp_path)
    score, text = run_bench(tmp_path, package, RTL / "kite_sar.sv", "+full_scale_only")
    assert score.failed == 0, text[-3000:]
    assert score.passed > 100


# BENCH CATCHES FAULTS
def test_wrapping_adder_is_caught(tmp_path):
    package = over_range_package(tmp_path)
    design = mutate(tmp_path, SATURATION, "")
    score, text = run_bench(tmp_path, package, design, "+full_scale_only")
    assert score.failed > 0
    assert "below trial" in text


def test_rounding_slip_is_caught(tmp_path):
    design = mutate(tmp_path, "+ 21'd32;", "+ 21'd31;")
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.failed > 0
    assert "expected" in text


def test_comparator_into_dac_mux_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "assign DP   = decision ? trial_high : trial_low;",
        "assign DP   = COMP ? trial_high : trial_low;",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.failed > 0
    assert "resolved to 0 gives the low candidate" in text


def test_long_done_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "DONE     <= (cycle == 4'd14);",
        "DONE     <= (cycle == 4'd14) || (cycle == 4'd15);",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.failed > 0
    assert "DONE in cycle 0" in text


def test_early_decide_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "DECIDE   <= (cycle >= 4'd6) && (cycle <= 4'd13);",
        "DECIDE   <= (cycle >= 4'd5) && (cycle <= 4'd13);",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.failed > 0
    assert "DECIDE in cycle 6" in text


def test_unreset_dac_candidates_are_counted(tmp_path):
    # Both candidates unreset leave DP and DN, 20 bits, unknown after the power-on reset only,
    # because at the second power-down they still hold a trial.
    design = mutate(
        tmp_path,
        "      trial_high <= threshold(8'h80);\n      trial_low  <= threshold(8'h80);\n    end else if (!run) begin",
        "    end else if (!run) begin",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.reset_unknowns == 20
    assert score.failed > 0
    assert "20 output bits unknown in reset" in text


def test_unknown_done_after_release_is_caught(tmp_path):
    design = mutate(tmp_path, "      DONE       <= 1'b0;\n", "")
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.reset_unknowns == 1
    assert "control outputs known" in text


def test_missing_levels_file_fails(tmp_path):
    score, text = run_bench(tmp_path, PACKAGE, RTL / "kite_sar.sv", levels=False)
    assert score.failed > 0
    assert "cannot open levels file" in text


def test_levels_file_without_header_fails(tmp_path):
    levels_path = logic_bench.write_levels(tmp_path)
    levels_path.write_text("".join(levels_path.read_text().splitlines(keepends=True)[1:]))
    image = logic_bench.compile_bench(tmp_path, [PACKAGE, RTL / "kite_sar.sv"])
    score, text = logic_bench.simulate(image, tmp_path, "fast", levels_path)
    assert score.failed > 0
    assert "no header line" in text


def test_garbled_levels_file_fails(tmp_path):
    levels_path = logic_bench.write_levels(tmp_path)
    lines = levels_path.read_text().splitlines()
    lines[101] = "400 code"
    levels_path.write_text("\n".join(lines) + "\n")
    image = logic_bench.compile_bench(tmp_path, [PACKAGE, RTL / "kite_sar.sv"])
    score, text = logic_bench.simulate(image, tmp_path, "fast", levels_path)
    assert score.failed > 0
    assert "unreadable line after 100 levels" in text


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
