import shutil
import subprocess
from pathlib import Path

import pytest

from kite import fitter, logic_bench

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = RTL / "kite_table_pkg.sv"
CLOCK_GATE = RTL / "sg13g2_lgcp_1.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run_bench(work, package, design, *plusargs, table="product", levels=True, mode="fast"):
    tool("iverilog")
    image = logic_bench.compile_bench(work, [package, CLOCK_GATE, design])
    arguments = logic_bench.table_plusargs(work, table)
    if not levels:
        arguments = [argument for argument in arguments if not argument.startswith("+levels=")]
        arguments.append(f"+levels={work / 'missing_levels.txt'}")
    # vvp takes the first of two equal plusargs, so a given one replaces the table's
    names = {argument.split("=")[0] for argument in plusargs}
    arguments = [argument for argument in arguments if argument.split("=")[0] not in names]
    return logic_bench.simulate(image, work, mode, [*plusargs, *arguments])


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


SATURATION = (
    "  assign next_high = sum_high[TRIAL_BITS] ? '1 : sum_high[TRIAL_BITS-1:0];",
    "  assign next_high = sum_high[TRIAL_BITS-1:0];",
)


# BENCH ON THE DESIGN
def test_bench_passes_on_every_table_in_both_modes(tmp_path):
    tool("iverilog")
    results = logic_bench.run(tmp_path)
    assert set(results) == {(name, mode) for name in logic_bench.TABLES for mode in ("fast", "slow")}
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
    design = mutate(tmp_path, *SATURATION)
    score, text = run_bench(tmp_path, package, design, "+full_scale_only")
    assert score.failed > 0
    assert "below trial" in text


def test_rounding_slip_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "assign base_high = stepping ? trial_used : word_high[WORD_BITS-1:STEP_BITS] + TRIAL_BITS'(32);",
        "assign base_high = stepping ? trial_used : word_high[WORD_BITS-1:STEP_BITS] + TRIAL_BITS'(31);",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.failed > 0
    assert "expected" in text


def test_comparator_into_dac_mux_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "assign trial        = decision ? trial_high : trial_low;",
        "assign trial        = COMP ? trial_high : trial_low;",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.failed > 0
    assert "expected" in text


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


def test_unknown_dac_candidates_are_counted(tmp_path):
    # Candidates reset to X leave DP and DN, 20 bits, unknown in every power-down check: after
    # the power-on reset, after the load, and at the power-down in the middle of a conversion.
    design = mutate(
        tmp_path,
        "TRIAL_RESET = TRIAL_BITS'(segment_offset(4'd8)) + TRIAL_BITS'(32);",
        "TRIAL_RESET = 'x;",
    )
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.reset_unknowns == 60
    assert score.failed > 0
    assert "20 output bits unknown in reset" in text


def test_unknown_done_after_release_is_caught(tmp_path):
    design = mutate(tmp_path, "      DONE     <= 1'b0;\n", "")
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.reset_unknowns == 2
    assert "1 output bits unknown in reset" in text


def test_missing_levels_file_fails(tmp_path):
    score, text = run_bench(tmp_path, PACKAGE, RTL / "kite_sar.sv", levels=False)
    assert score.failed > 0
    assert "cannot open levels file" in text


def test_levels_file_without_header_fails(tmp_path):
    plusargs = logic_bench.table_plusargs(tmp_path, "product")
    levels_path = logic_bench.write_levels(tmp_path)
    levels_path.write_text("".join(levels_path.read_text().splitlines(keepends=True)[1:]))
    image = logic_bench.compile_bench(tmp_path, [PACKAGE, CLOCK_GATE, RTL / "kite_sar.sv"])
    score, text = logic_bench.simulate(image, tmp_path, "fast", plusargs)
    assert score.failed > 0
    assert "no header line" in text


def test_garbled_levels_file_fails(tmp_path):
    plusargs = logic_bench.table_plusargs(tmp_path, "product")
    levels_path = logic_bench.write_levels(tmp_path)
    lines = levels_path.read_text().splitlines()
    lines[101] = "400 code"
    levels_path.write_text("\n".join(lines) + "\n")
    image = logic_bench.compile_bench(tmp_path, [PACKAGE, CLOCK_GATE, RTL / "kite_sar.sv"])
    score, text = logic_bench.simulate(image, tmp_path, "fast", plusargs)
    assert score.failed > 0
    assert "unreadable line after 100 levels" in text


# LOADED TABLE
def test_table_clocked_while_converting_is_caught(tmp_path):
    design = mutate(tmp_path, "assign table_enable    = PD && TLOAD;", "assign table_enable    = TLOAD;")
    score, text = run_bench(tmp_path, PACKAGE, design, table="linear")
    assert score.failed > 0
    assert "after a load while converting" in text


def test_tdo_without_tload_is_counted(tmp_path):
    design = mutate(tmp_path, "assign TDO = TLOAD & tdo_stage;", "assign TDO = tdo_stage;")
    score, text = run_bench(tmp_path, PACKAGE, design)
    assert score.reset_unknowns == 1
    assert "1 output bits unknown in reset" in text


def test_table_change_ignored_until_power_down_is_caught(tmp_path):
    design = mutate(tmp_path, "assign reselect        = cycle == 4'd0 && TSEL != loaded;", "assign reselect        = 1'b0;")
    score, text = run_bench(tmp_path, PACKAGE, design, table="read_noise_2lsb")
    assert score.failed > 0
    assert "after TSEL moved" in text


def test_loaded_trial_five_read_from_the_wrong_segment_is_caught(tmp_path):
    design = mutate(
        tmp_path,
        "                    : (cycle >= 4'd10 && cycle <= 4'd13) ? segment - 4'd1 : 4'd8;",
        "                    : (cycle >= 4'd10 && cycle <= 4'd13) ? segment : 4'd8;",
    )
    score, text = run_bench(tmp_path, PACKAGE, design, table="read_noise_2lsb")
    assert score.failed > 0
    assert "expected" in text


def test_missing_image_fails(tmp_path):
    score, text = run_bench(tmp_path, PACKAGE, RTL / "kite_sar.sv", "+image=" + str(tmp_path / "none.img"), table="linear")
    assert score.failed > 0
    assert "cannot open image file" in text


def test_garbled_image_fails(tmp_path):
    garbled = tmp_path / "garbled.img"
    lines = logic_bench.write_image(tmp_path, "linear").read_text().splitlines()
    lines[5] = lines[5].replace("1", "2", 1)
    garbled.write_text("\n".join(lines) + "\n")
    score, text = run_bench(tmp_path, PACKAGE, RTL / "kite_sar.sv", f"+image={garbled}", table="linear")
    assert score.failed > 0
    assert "readable" in text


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
            str(CLOCK_GATE),
            str(RTL / "kite_sar.sv"),
            str(RTL / "kite_sar_cosim.sv"),
        ],
        capture_output=True,
        text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    assert image.stat().st_size > 0
