import math

import pytest

from kite import metastable_post
from kite.metastable_post import LogError

TARGET_V = 1e-5 * 1.6 / 1024


def write_log(folder, delays, bracket_uv=0.61, extra=""):
    lines = ["Circuit: kite comparator", f"bracket_uv = {bracket_uv}"]
    lines += [f"delay_ns_{overdrive} = {delay}" for overdrive, delay in delays]
    path = folder / "run.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def regenerative(t0, tau, overdrives_uv=(1000, 100, 16)):
    return [(uv, t0 + tau * math.log(1 / (uv * 1e-6))) for uv in overdrives_uv]


def test_known_time_constant_is_extrapolated(tmp_path):
    write_log(tmp_path, regenerative(-0.5, 0.15))
    tau, decision = metastable_post.extrapolate(*metastable_post.read_log(tmp_path / "run.log"))
    assert tau == pytest.approx(0.15, rel=1e-6)
    assert decision == pytest.approx(-0.5 + 0.15 * math.log(1 / TARGET_V), rel=1e-6)


def test_order_of_the_records_does_not_matter(tmp_path):
    write_log(tmp_path, list(reversed(regenerative(-0.5, 0.3))))
    tau, decision = metastable_post.extrapolate(*metastable_post.read_log(tmp_path / "run.log"))
    assert tau == pytest.approx(0.3, rel=1e-6)
    assert decision == pytest.approx(-0.5 + 0.3 * math.log(1 / TARGET_V), rel=1e-6)


def test_main_prints_the_figures(tmp_path, capsys):
    write_log(tmp_path, regenerative(-0.5, 0.15))
    assert metastable_post.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "tau_ps = 150.00" in printed
    assert f"decision_ns = {-0.5 + 0.15 * math.log(1 / TARGET_V):.4f}" in printed


def test_decision_that_speeds_up_near_balance_fails(tmp_path):
    write_log(tmp_path, regenerative(3.0, -0.15))
    with pytest.raises(LogError, match="does not grow"):
        metastable_post.extrapolate(*metastable_post.read_log(tmp_path / "run.log"))


def test_wide_bracket_fails(tmp_path):
    write_log(tmp_path, regenerative(-0.5, 0.15), bracket_uv=20)
    with pytest.raises(LogError, match="wider than"):
        metastable_post.extrapolate(*metastable_post.read_log(tmp_path / "run.log"))


def test_missing_log_fails(tmp_path, capsys):
    assert metastable_post.main([str(tmp_path)]) == 1
    assert "no bench log" in capsys.readouterr().err


def test_missing_decision_fails(tmp_path):
    write_log(tmp_path, regenerative(-0.5, 0.15)[:2])
    with pytest.raises(LogError, match="2 timed decisions"):
        metastable_post.read_log(tmp_path / "run.log")


def test_garbled_delay_fails(tmp_path):
    write_log(tmp_path, regenerative(-0.5, 0.15), extra="delay_ns_4 = 1.2.3\n")
    with pytest.raises(LogError, match="cannot read"):
        metastable_post.read_log(tmp_path / "run.log")


def test_unfinished_search_fails(tmp_path):
    (tmp_path / "run.log").write_text("metastable: the flip point lies outside the +-10 mV bracket\n")
    with pytest.raises(LogError, match="no flip-point bracket"):
        metastable_post.read_log(tmp_path / "run.log")
