import pytest

from kite import convert_post as post

# unit-width table: code c has its threshold at c LSB
UNIT = [float(c) for c in range(1, 256)]


def write(tmp_path, lines):
    path = tmp_path / post.LOG_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def bisection(offset, steps=6, half_width=8.0):
    """Records of the sequencer's bisection around the first transition moved by offset."""
    records, low, high = [], 1.0 - half_width, 1.0 + half_width
    codes = []
    for step in range(steps):
        middle = 0.5 * (low + high)
        code = 1 if middle >= 1.0 + offset else 0
        codes.append(code)
        records.append(f"bisect {1000.0 * (step + 2):.3f} {middle:.9f} {code} 0.0")
        if code:
            high = middle
        else:
            low = middle
    if 1 not in codes or 0 not in codes:
        end = high if 1 not in codes else low
        code = 1 if end >= 1.0 + offset else 0
        records.append(f"bisect {1000.0 * (steps + 2):.3f} {end:.9f} {code} 0.0")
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


def test_width_accepts_either_neighbour(tmp_path):
    exact = ["bisect 1000.0 0.9 0 0.0", "bisect 2000.0 1.1 1 0.0"]
    lines = ["release 100.0", *exact, "level 9000.0 128.00001 127 0.001", "level 9500.0 127.99999 128 0.001",
             "end 9900.0"]
    assert "code_error = 0" in post.report(post.read_log(write(tmp_path, lines)), UNIT)


@pytest.mark.parametrize("offset, expected", [(0.3, 0.5), (-0.7, -0.5), (1.4, 1.5), (-1.3, -1.5)])
def test_two_step_bisection(tmp_path, offset, expected):
    lines = ["release 100.0", *bisection(offset, steps=2, half_width=2.0), "end 9000.0"]
    records = post.read_log(write(tmp_path, lines))
    assert post.first_transition(records, UNIT) == pytest.approx(expected)


@pytest.mark.parametrize("offset", [2.6, -2.5])
def test_two_step_bisection_outside_bracket_fails(tmp_path, offset):
    lines = ["release 100.0", *bisection(offset, steps=2, half_width=2.0), "level 9000.0 9.5 9 0.0", "end 9900.0"]
    with pytest.raises(post.LogError, match="never bracketed"):
        post.report(post.read_log(write(tmp_path, lines)), UNIT)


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


def test_powerdown_record_read(tmp_path):
    lines = ["release 100.0", "warmup 1128.0 324.0 128 0.0", "powerdown 1728.0", "end 1728.0"]
    records = post.read_log(write(tmp_path, lines))
    assert records[2] == ("powerdown", 1728.0, None, None, None)


def test_garbled_powerdown_fails(tmp_path):
    with pytest.raises(post.LogError, match=":2:"):
        post.read_log(write(tmp_path, ["release 100.0", "powerdown 1728.0 128", "end 1728.0"]))


def test_edge_record_refused(tmp_path):
    with pytest.raises(post.LogError, match="unknown record"):
        post.read_log(write(tmp_path, ["release 100.0", "edge 9000.0 322.00001 128 0.001", "end 9900.0"]))
