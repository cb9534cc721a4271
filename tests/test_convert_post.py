import pytest

from kite import convert_post as post

# unit-width table: code c has its threshold at c LSB
UNIT = [float(c) for c in range(1, 256)]


def write(tmp_path, lines):
    path = tmp_path / post.LOG_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def bisection(offset):
    """Records of a bisection around the first transition moved by offset."""
    records, low, high = [], 1.0 - 8.0, 1.0 + 8.0
    for step in range(6):
        middle = 0.5 * (low + high)
        code = 1 if middle >= 1.0 + offset else 0
        records.append(f"bisect {1000.0 * (step + 2):.3f} {middle:.9f} {code} 0.0")
        if code:
            high = middle
        else:
            low = middle
    return records


def test_offset_known_answer(tmp_path):
    records = post.read_log(write(tmp_path, ["release 100.0", *bisection(2.0), "end 9000.0"]))
    assert post.first_transition(records, UNIT) == pytest.approx(2.0, abs=0.13)


def test_offset_sign(tmp_path):
    records = post.read_log(write(tmp_path, ["release 100.0", *bisection(-3.0), "end 9000.0"]))
    assert post.first_transition(records, UNIT) == pytest.approx(-3.0, abs=0.13)


def test_code_error_takes_offset_off(tmp_path):
    lines = ["release 100.0", *bisection(2.0), "level 9000.0 12.5 10 0.0", "end 9100.0"]
    report = post.report(post.read_log(write(tmp_path, lines)), UNIT)
    assert "code_error = 0" in report
    assert "expected_0 = 10" in report


def test_worst_code_error_either_order(tmp_path):
    worst_last = ["release 100.0", *bisection(0.0), "level 9000.0 20.5 20 0.0", "level 9500.0 40.5 37 0.0", "end 9900.0"]
    worst_first = ["release 100.0", *bisection(0.0), "level 9000.0 40.5 37 0.0", "level 9500.0 20.5 20 0.0", "end 9900.0"]
    for lines in (worst_last, worst_first):
        assert "code_error = 3" in post.report(post.read_log(write(tmp_path, lines)), UNIT)


def test_edge_accepts_either_neighbour(tmp_path):
    exact = ["bisect 1000.0 0.9 0 0.0", "bisect 2000.0 1.1 1 0.0"]
    lines = ["release 100.0", *exact, "edge 9000.0 128.00001 127 0.001", "edge 9500.0 127.99999 128 0.001",
             "end 9900.0"]
    assert "code_error = 0" in post.report(post.read_log(write(tmp_path, lines)), UNIT)


def test_wake_time_first_valid_code(tmp_path):
    lines = ["release 200.0", "wake 1330.0 20.5 14 0.0", "wake 2330.0 20.5 20 0.0", *bisection(0.0), "end 9000.0"]
    records = post.read_log(write(tmp_path, lines))
    assert post.wake_time(records, UNIT, post.first_transition(records, UNIT)) == pytest.approx(2.13)


def test_wake_time_first_conversion(tmp_path):
    lines = ["release 200.0", "wake 1330.0 20.5 21 0.0", "wake 2330.0 20.5 20 0.0", *bisection(0.0), "end 9000.0"]
    records = post.read_log(write(tmp_path, lines))
    assert post.wake_time(records, UNIT, post.first_transition(records, UNIT)) == pytest.approx(1.13)


def test_wake_never_valid_fails(tmp_path):
    lines = ["release 200.0", "wake 1330.0 20.5 5 0.0", "wake 2330.0 20.5 30 0.0", *bisection(0.0), "end 9000.0"]
    with pytest.raises(post.LogError):
        post.report(post.read_log(write(tmp_path, lines)), UNIT)


def test_missing_log_fails(tmp_path):
    with pytest.raises(post.LogError):
        post.read_log(tmp_path / post.LOG_NAME)


def test_garbled_line_fails(tmp_path):
    with pytest.raises(post.LogError, match=":3:"):
        post.read_log(write(tmp_path, ["release 100.0", "bisect 1000.0 1.0 0 0.0", "level 2000.0 x7 3 0.0", "end 3.0"]))


def test_cut_log_fails(tmp_path):
    with pytest.raises(post.LogError, match="no end"):
        post.read_log(write(tmp_path, ["release 100.0", *bisection(0.0)]))


def test_unbracketed_bisection_fails(tmp_path):
    lines = ["release 100.0", "bisect 1000.0 1.0 0 0.0", "bisect 2000.0 5.0 0 0.0", "level 3000.0 9.5 9 0.0", "end 4000.0"]
    with pytest.raises(post.LogError, match="bracket"):
        post.report(post.read_log(write(tmp_path, lines)), UNIT)


def test_main_fails_without_log(tmp_path):
    assert post.main([str(tmp_path)]) == 1
