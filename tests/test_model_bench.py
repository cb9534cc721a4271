import pytest

from kite import model_bench
from kite.model_bench import ProbeError


# SEQUENCER STAND-IN
def decide(centre, transition):
    """Decisions the sequencer would log for a comparator that flips at `transition`."""
    low, high = centre - 1.0, centre + 1.0
    taken, seen = [], set()
    for step in range(3):
        middle = 0.5 * (low + high)
        comp = int(middle >= transition)
        taken.append((step, middle, comp))
        seen.add(comp)
        if comp:
            high = middle
        else:
            low = middle
    if len(seen) == 1:
        edge = centre - 1.0 if 1 in seen else centre + 1.0
        taken.append((3, edge, int(edge >= transition)))
    return taken


def log_text(centres, transitions, end=True):
    lines = [f"plan {len(centres)}", "release 100.000"]
    for index, (centre, transition) in enumerate(zip(centres, transitions)):
        for step, level, comp in decide(centre, transition):
            lines.append(f"decision {index} {index + 3} {step} {level:.9f} {comp} 1000.000")
    if end:
        lines.append("end 9500.000")
    return "\n".join(lines) + "\n"


# BISECTION
@pytest.mark.parametrize("shift", [0.3, -0.6, 0.05, -0.95, 0.9])
def test_bisection_finds_transition_within_an_eighth(shift):
    centre = 322.0
    estimate, inside = model_bench.bisect(centre, decide(centre, centre + shift))
    assert inside
    assert abs(estimate - (centre + shift)) <= 0.125 + 1e-9


def test_error_sign_follows_the_transistors():
    results = model_bench.errors([100.0, 200.0], [decide(100.0, 100.4), decide(200.0, 199.6)])
    assert results[0][1] > 0.25
    assert results[1][1] < -0.25


@pytest.mark.parametrize("shift", [1.4, -1.4, 3.0])
def test_transition_outside_the_bracket_fails_the_row(shift):
    estimate, inside = model_bench.bisect(50.0, decide(50.0, 50.0 + shift))
    assert not inside
    assert abs(estimate - 50.0) > 1.0
    assert (estimate - 50.0) * shift > 0


def test_level_off_the_bisection_is_refused():
    taken = decide(10.0, 10.2)
    taken[1] = (1, taken[1][1] + 0.25, taken[1][2])
    with pytest.raises(ProbeError):
        model_bench.bisect(10.0, taken)


def test_missing_edge_decision_is_refused():
    taken = decide(10.0, 12.0)[:3]
    with pytest.raises(ProbeError):
        model_bench.bisect(10.0, taken)


def test_too_few_steps_are_refused():
    with pytest.raises(ProbeError):
        model_bench.bisect(10.0, decide(10.0, 10.3)[:2])


# WORST
def test_worst_takes_the_largest_distance_in_either_order():
    small, large = (1.0, 0.1, True), (2.0, -0.7, True)
    assert model_bench.worst([small, large], [5, 6]) == (6, -0.7)
    assert model_bench.worst([large, small], [5, 6]) == (5, -0.7)


# LOG
def test_log_reads_back(tmp_path):
    centres = [4.0, 5.0, 322.0]
    path = tmp_path / "log.txt"
    path.write_text(log_text(centres, [4.1, 4.7, 323.5]))
    results = model_bench.errors(centres, model_bench.read_decisions(path, centres))
    assert [inside for _, _, inside in results] == [True, True, False]
    assert results[0][1] == pytest.approx(0.125)
    assert results[1][1] == pytest.approx(-0.375)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ProbeError, match="no decision log"):
        model_bench.read_decisions(tmp_path / "none.txt", [1.0])


def test_unfinished_log_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text(log_text([4.0], [4.1], end=False))
    with pytest.raises(ProbeError, match="ends before"):
        model_bench.read_decisions(path, [4.0])


@pytest.mark.parametrize(
    "line",
    ["decision 0 3 0 4.0 2 100.0", "decision 0 3 0 nan 1 100.0", "decision 7 3 0 4.0 1 100.0", "decision 0 3 x", "garbage"],
)
def test_garbled_log_fails(tmp_path, line):
    path = tmp_path / "log.txt"
    path.write_text(log_text([4.0], [4.1]).replace("release 100.000", f"release 100.000\n{line}"))
    with pytest.raises(ProbeError, match="cannot read"):
        model_bench.read_decisions(path, [4.0])


def test_plan_of_another_size_fails(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text(log_text([4.0, 5.0], [4.1, 5.1]))
    with pytest.raises(ProbeError, match="transitions of"):
        model_bench.read_decisions(path, [4.0, 5.0, 6.0])


# SETUP
def test_sixteen_transitions_around_the_test_levels():
    codes = model_bench.transition_codes()
    assert len(codes) == 16
    assert codes[:2] == [3, 4] and codes[-2:] == [254, 255]


def test_transient_leaves_room_for_every_edge_decision():
    frames_ns = 16 * 4 * model_bench.FRAME_CLOCKS * model_bench.PERIOD_NS
    assert model_bench.transient_ns(16) > model_bench.RELEASE_NS + frames_ns
    tran = [line.split() for line in model_bench.DECK.read_text().splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and tran[0][2] == "12.7u"
    assert model_bench.transient_ns(16) == pytest.approx(12700.0)


def test_missing_reference_fails():
    with pytest.raises(ProbeError, match="SIGNOFF_VCM"):
        model_bench.vrefs_and_common_mode({"SIGNOFF_VREFP": "0.95", "SIGNOFF_VREFN": "0.15"})
    with pytest.raises(ProbeError, match="SIGNOFF_VREFP"):
        model_bench.vrefs_and_common_mode({"SIGNOFF_VREFP": "high", "SIGNOFF_VREFN": "0.15", "SIGNOFF_VCM": "0.55"})
