import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kite import fitter
from kite.fitter import FitError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def breakpoints(table):
    return list(table.starts) + [table.code_count]


# BREAKPOINTS
def test_straight_line_gives_one_segment():
    curve = fitter.read_curve(CASES / "line_16.csv", 16)
    table = fitter.fit(curve, code_count=16)
    assert breakpoints(table) == [0, 16]
    assert table.offsets == (64,)
    assert table.steps == (192,)
    assert table.thresholds() == [3 * code + 1 for code in range(1, 16)]


def test_two_kinks_found_largest_first():
    curve = fitter.read_curve(CASES / "kinks_40.csv", 40)
    assert breakpoints(fitter.fit(curve, code_count=40)) == [0, 13, 29, 40]


def test_three_kinks_fill_the_segment_budget():
    curve = fitter.read_curve(CASES / "kinks_64.csv", 64)
    table = fitter.fit(curve, code_count=64, max_segments=4)
    assert breakpoints(table) == [0, 16, 32, 48, 64]
    assert table.steps == (64, 128, 256, 512)


def test_kinks_over_the_segment_budget_are_refused():
    curve = fitter.read_curve(CASES / "kinks_64.csv", 64)
    with pytest.raises(FitError, match="more than 3 segments"):
        fitter.fit(curve, code_count=64, max_segments=3)


def test_long_segment_is_split_in_equal_parts():
    curve = fitter.read_curve(CASES / "kinks_40.csv", 40)
    table = fitter.fit(curve, code_count=40, max_segment_length=15)
    assert breakpoints(table) == [0, 13, 21, 29, 40]


def test_long_line_gives_sixteen_exact_segments():
    curve = fitter.read_curve(CASES / "line_256.csv")
    table = fitter.fit(curve)
    assert breakpoints(table) == list(range(0, 257, 16))
    assert table.steps == (256,) * 16
    assert table.offsets == tuple(64 * 64 * segment for segment in range(16))
    assert table.thresholds() == [4 * code for code in range(1, 256)]


def test_long_line_over_the_segment_budget_is_refused():
    curve = fitter.read_curve(CASES / "line_256.csv")
    with pytest.raises(FitError, match="more than 15 segments"):
        fitter.fit(curve, max_segments=15)


# SPECIFICATION CURVE
def test_specification_file_matches_formula():
    curve = fitter.read_curve(CASES / "specification.csv")
    assert np.allclose(curve, fitter.specification_curve(), atol=1e-6)
    assert curve[0] == 0.0


def test_specification_curve_gives_sixteen_segments():
    curve = fitter.specification_curve()
    table = fitter.fit(curve)
    assert breakpoints(table) == list(range(0, 257, 16))
    thresholds = np.array(table.thresholds())
    assert len(thresholds) == 255
    worst = np.abs(thresholds - curve[1:256]).max()
    assert 1.0 < worst <= 1.5
    assert np.diff(thresholds).min() >= 1
    assert thresholds[0] == 1 and thresholds[-1] == 1023


def test_first_trial_and_level_codes():
    table = fitter.table()
    assert table.threshold(128) == 322
    assert fitter.code_for_level(322) == 128
    assert fitter.code_for_level(321.9) == 127
    assert fitter.code_for_level(0) == 0
    assert fitter.code_for_level(1) == 1
    assert fitter.code_for_level(1023.5) == 255
    assert fitter.thresholds() == table.thresholds()


def test_rounding_is_half_up_in_sixty_fourths():
    table = fitter.Table((0,), (32,), (64,), 4)
    assert table.thresholds() == [2, 3, 4]
    table = fitter.Table((0,), (31,), (64,), 4)
    assert table.thresholds() == [1, 2, 3]


# REFUSALS
def test_half_slope_is_refused_for_spacing():
    curve = fitter.read_curve(CASES / "half_slope.csv")
    with pytest.raises(FitError, match="less than 1 LSB apart"):
        fitter.fit(curve)


def test_steeper_specification_is_refused_for_range():
    curve = fitter.read_curve(CASES / "specification_919.csv")
    assert np.allclose(curve, fitter.specification_curve(slope_divider=9.19), atol=1e-6)
    with pytest.raises(FitError, match="outside 1 to 1023"):
        fitter.fit(curve)


def test_garbled_entry_names_file_and_line():
    path = CASES / "garbled_text.csv"
    with pytest.raises(FitError, match=r"garbled_text\.csv:9: not a number: '2S\.0'"):
        fitter.read_curve(path, 16)


def test_wrong_count_names_file():
    with pytest.raises(FitError, match=r"garbled_count\.csv:15: 14 values, expected 17"):
        fitter.read_curve(CASES / "garbled_count.csv", 16)


def test_blank_line_inside_the_data_is_refused(tmp_path):
    path = tmp_path / "gap.csv"
    path.write_text("threshold_lsb\n1\n\n7\n")
    with pytest.raises(FitError, match=r"gap\.csv:3: not a number"):
        fitter.read_curve(path, 2)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fitter.read_curve(tmp_path / "absent.csv", 16)


@pytest.mark.parametrize(
    "values, message",
    [
        ([0.0, 1.0, float("nan"), 3.0], "not finite at code 2"),
        ([0.0, 1.0, float("inf"), 3.0], "not finite at code 2"),
        ([0.0, 2.0, 2.0, 3.0], "not strictly increasing at code 2"),
        ([0.0, 2.0, 1.0, 3.0], "not strictly increasing at code 2"),
    ],
)
def test_bad_curves_are_refused(values, message):
    with pytest.raises(FitError, match=message):
        fitter.fit(np.array(values) + 1, code_count=3)


# COMMAND LINE
def run_fitter(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "kite.fitter", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
    )


def test_cli_refuses_garbled_file():
    result = run_fitter("--curve", "tests/cases/garbled_text.csv", "--codes", "16")
    assert result.returncode != 0
    assert "garbled_text.csv:9" in result.stderr


def test_cli_refuses_half_slope():
    result = run_fitter("--curve", "tests/cases/half_slope.csv")
    assert result.returncode != 0
    assert "less than 1 LSB apart" in result.stderr


def test_cli_writes_package(tmp_path):
    target = tmp_path / "pkg.sv"
    result = run_fitter("--sv", str(target))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert text.splitlines()[0] == f"// python3 -m kite.fitter --sv {target}"
    assert "localparam int SEGMENT_COUNT = 16;" in text
    assert "16'd20581" in text  # offset of segment 8, threshold 322


def test_committed_package_is_fresh():
    result = run_fitter("--sv", "-")
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "rtl" / "kite_table_pkg.sv").read_text()
    assert committed == result.stdout


# LOAD IMAGE
def test_linear_image_words():
    table = fitter.fit(fitter.read_curve(CASES / "line_256.csv"))
    words = fitter.load_words(table)
    assert len(words) == 16
    # segment s starts at 64 s LSB, 4096 s in 1/64 LSB, with a step of 4 LSB, 256 in 1/64 LSB
    assert words[0] == 256
    assert words[1] == (4096 << 13) | 256
    assert words[15] == ((15 * 4096) << 13) | 256


def test_image_text_puts_the_offset_first():
    table = fitter.fit(fitter.read_curve(CASES / "line_256.csv"))
    lines = fitter.render_load(table, "test").splitlines()
    assert lines[0] == "// test"
    words = [line for line in lines if not line.startswith("//")]
    assert words[1] == "0001000000000000_0000100000000"


def test_image_reads_back_as_the_table():
    for curve in ("line_256.csv", "sqrt_read_noise_2lsb.csv", "specification.csv"):
        table = fitter.fit(fitter.read_curve(CASES / curve))
        image = fitter.render_load(table, curve)
        read = fitter.read_load_text(image, curve)
        assert read.thresholds() == table.thresholds()


def test_read_noise_curve_has_wider_dark_codes():
    table = fitter.fit(fitter.read_curve(CASES / "sqrt_read_noise_2lsb.csv"))
    assert table.threshold(1) == 2
    assert table.threshold(128) > fitter.table().threshold(128)


def test_short_table_is_not_loadable():
    table = fitter.fit(fitter.read_curve(CASES / "line_16.csv", 16), code_count=16)
    with pytest.raises(FitError, match="16 segments over 256 codes"):
        fitter.load_words(table)


def test_steep_step_is_not_loadable():
    table = fitter.table()
    steep = fitter.Table(table.starts, table.offsets, table.steps[:-1] + (1 << 13,), table.code_count)
    with pytest.raises(FitError, match="step does not fit 13 bits"):
        fitter.load_words(steep)


def test_missing_image_is_refused(tmp_path):
    with pytest.raises(FitError, match="cannot read"):
        fitter.read_load(tmp_path / "none.img")


@pytest.mark.parametrize("word", ["0001000000000000_000010000000", "0001000000000000_000010000002", "x"])
def test_garbled_image_word_is_refused(tmp_path, word):
    lines = fitter.render_load(fitter.table(), "test").splitlines()
    lines[3] = word
    path = tmp_path / "garbled.img"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError, match="garbled.img:4"):
        fitter.read_load(path)


def test_image_with_a_word_missing_is_refused(tmp_path):
    lines = fitter.render_load(fitter.table(), "test").splitlines()
    path = tmp_path / "short.img"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(FitError, match="15 words"):
        fitter.read_load(path)


def test_cli_writes_load_image(tmp_path):
    target = tmp_path / "linear.img"
    result = run_fitter("--curve", "tests/cases/line_256.csv", "--load", str(target))
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    assert lines[0] == f"// python3 -m kite.fitter --curve tests/cases/line_256.csv --load {target}"
    assert fitter.read_load(target).threshold(128) == 512


def test_cli_refuses_image_of_a_short_table(tmp_path):
    result = run_fitter("--curve", "tests/cases/line_16.csv", "--codes", "16", "--load", str(tmp_path / "x.img"))
    assert result.returncode != 0
    assert "16 segments over 256 codes" in result.stderr
    assert not (tmp_path / "x.img").exists()
