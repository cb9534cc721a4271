import shutil
import subprocess
from pathlib import Path

import pytest

from kite import fitter, logic_bench

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "sar_late_lsb.patch"

SCORE_TEXT = """\
FAIL at 4219.750 ns: level 1.00 gives 0, expected 1
score passed = 132037
score failed = 385
score reset_unknowns = 3
benches/logic/tb_kite_sar.sv:331: $finish called at 775219750 (1ps)
"""


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and " " not in name:
            values[name] = int(value)
    return values


def rtl_copy(work):
    copy = work / "project"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    return copy


# SCORE READER
def test_score_is_read():
    score = logic_bench.read_score(SCORE_TEXT)
    assert score == logic_bench.Score(passed=132037, failed=385, reset_unknowns=3)


def test_score_order_does_not_matter():
    lines = SCORE_TEXT.splitlines()
    score = logic_bench.read_score("\n".join([lines[3], lines[1], lines[2]]))
    assert score == logic_bench.Score(passed=132037, failed=385, reset_unknowns=3)


@pytest.mark.parametrize("key", ["passed", "failed", "reset_unknowns"])
def test_missing_score_line_raises(key):
    text = "\n".join(line for line in SCORE_TEXT.splitlines() if not line.startswith(f"score {key} "))
    with pytest.raises(logic_bench.BenchError, match=key):
        logic_bench.read_score(text)


@pytest.mark.parametrize(
    "line",
    [
        "score failed = many",
        "score failed = -1",
        "score failed = 3.5",
        "score failed 3",
        "score failures = 0",
        "scorefailed = 0",
    ],
)
def test_garbled_score_line_raises(line):
    with pytest.raises(logic_bench.BenchError, match="garbled"):
        logic_bench.read_score(SCORE_TEXT + line + "\n")


def test_repeated_score_line_raises():
    with pytest.raises(logic_bench.BenchError, match="twice"):
        logic_bench.read_score(SCORE_TEXT + "score failed = 0\n")


def test_empty_output_raises():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_score("")


def test_bench_without_checks_raises():
    with pytest.raises(logic_bench.BenchError, match="no checks"):
        logic_bench.read_score("score passed = 0\nscore failed = 0\nscore reset_unknowns = 0\n")


def test_failure_lines():
    assert logic_bench.failure_lines(SCORE_TEXT) == ["FAIL at 4219.750 ns: level 1.00 gives 0, expected 1"]


# LEVELS
def test_levels_sit_on_and_beside_each_threshold():
    assert logic_bench.bench_levels([10, 12]) == [0, 39, 40, 41, 47, 48, 49, 4094]


def test_expected_codes_change_at_the_threshold():
    threshold = fitter.table().threshold(128)
    assert threshold == 322
    assert logic_bench.expected_code(threshold - 0.25) == 127
    assert logic_bench.expected_code(threshold) == 128
    assert logic_bench.expected_code(threshold + 0.25) == 128
    assert logic_bench.expected_code(0) == 0
    assert logic_bench.expected_code(1023.5) == 255


def test_rendered_levels_use_the_expected_code():
    text = logic_bench.render_levels([3, 8, 12], code=lambda level: int(2 * level))
    assert text.splitlines()[1:] == ["3 1", "8 4", "12 6"]
    assert text.startswith("// python3 -m kite.logic_bench")


def test_every_code_is_expected_from_both_sides():
    quarters = logic_bench.bench_levels(fitter.thresholds())
    pairs = [line.split() for line in logic_bench.render_levels(quarters).splitlines()[1:]]
    codes = [int(code) for _, code in pairs]
    assert sorted(set(codes)) == list(range(256))
    steps = [(low, high) for low, high in zip(codes, codes[1:]) if high != low]
    assert all(high == low + 1 for low, high in steps)
    assert len(steps) == 255


# COMMAND
def test_command_prints_zero_figures(tmp_path, capsys):
    assert logic_bench.main([str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values == {"failures": 0, "reset_unknowns": 0}
    names = {path.name for path in tmp_path.iterdir()}
    for table in logic_bench.TABLES:
        assert names >= {f"{table}_fast.log", f"{table}_slow.log", f"levels_{table}.txt"}
    assert names >= {"linear.img", "read_noise_2lsb.img"}


def test_command_uses_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main([]) == 0
    assert figures(capsys.readouterr().out) == {"failures": 0, "reset_unknowns": 0}


def test_command_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_bench.main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_planted_fault_is_counted_and_exits_zero(tmp_path, capsys):
    copy = rtl_copy(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    assert logic_bench.main([str(tmp_path / "run"), "--rtl", str(copy / "rtl")]) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert values["failures"] > 100
    assert values["reset_unknowns"] == 0
    assert "fast: FAIL" in output and "slow: FAIL" in output


def test_compile_error_fails(tmp_path, capsys):
    copy = rtl_copy(tmp_path)
    design = copy / "rtl" / "kite_sar.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    assert logic_bench.main([str(tmp_path / "run"), "--rtl", str(copy / "rtl")]) == 1
    assert "iverilog failed" in capsys.readouterr().err


def test_missing_design_file_fails(tmp_path, capsys):
    copy = rtl_copy(tmp_path)
    (copy / "rtl" / "kite_table_pkg.sv").unlink()
    assert logic_bench.main([str(tmp_path / "run"), "--rtl", str(copy / "rtl")]) == 1
    assert "kite_table_pkg.sv not found" in capsys.readouterr().err


def test_clock_limit_fails(tmp_path, capsys):
    assert logic_bench.main([str(tmp_path), "--max-clocks", "200"]) == 1
    captured = capsys.readouterr()
    assert "exited with 1" in captured.err
    assert "timeout after 200 clocks" in (tmp_path / "product_fast.log").read_text()
    assert "failures" not in captured.out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert logic_bench.main([str(tmp_path)]) == 1
    assert "iverilog not found" in capsys.readouterr().err


def test_simulator_crash_fails(tmp_path, monkeypatch, capsys):
    # A vvp that stops on a signal after a complete score must still fail the run.
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "vvp"
    fake.write_text(
        "#!/bin/sh\n"
        "echo 'score passed = 5'\necho 'score failed = 0'\necho 'score reset_unknowns = 0'\n"
        "kill -SEGV $$\n"
    )
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{Path(shutil.which('iverilog')).parent}")
    assert logic_bench.main([str(tmp_path / "run")]) == 1
    assert "exited with -11" in capsys.readouterr().err
