import pytest

from kite import mirror_caps
from kite.mirror_caps import NetlistError

PAIRS = [("inp", "inn"), ("outn", "outp")]
HEADER = "* test\n.subckt cell VSS inp inn outn outp tail\n"


def write(folder, lines, header=HEADER):
    path = folder / "cell.spice"
    path.write_text(header + "\n".join(lines) + "\n.ends cell\n")
    return path


def table(path):
    rows = mirror_caps.pair_table(mirror_caps.read_caps(path), PAIRS, [])
    return {(a, other): (ca, cb) for a, b, other, ca, cb in rows}


def test_known_pair_table(tmp_path):
    path = write(tmp_path, [
        "X1 outn inp tail VSS sg13_lv_nmos w=1u l=1u",
        "C1 inp VSS 2f",
        "C2 inn VSS 1.5e-15",
        "C3 inp tail 0.25f",
        "C4 inn tail 0.75f",
        "C5 inp outn 0.4f",
        "C6 inn outp 0.1f",
        "C7 inp inn 3f",
        "C8 outn outp 1f",
        "C9 VSS inp 0.5f",
    ])
    rows = table(path)
    assert rows["inp", "VSS"] == pytest.approx((2.5, 1.5))
    assert rows["inp", "tail"] == pytest.approx((0.25, 0.75))
    # outn is inp's own side, so it is set against outp on inn's side
    assert rows["inp", "outn"] == pytest.approx((0.4, 0.1))
    assert rows["inp", "inn"] == pytest.approx((3.0, 3.0))
    assert rows["inp", "total"] == pytest.approx((6.15, 5.35))
    assert rows["outn", "inp"] == pytest.approx((0.4, 0.1))


def test_worst_in_either_order(tmp_path):
    lines = ["C1 inp VSS 2f", "C2 inn VSS 1f", "C3 outn tail 0.2f", "C4 outp tail 0.3f", "C5 outn VSS 1f",
             "C6 outp VSS 1f"]
    first = mirror_caps.pair_table(mirror_caps.read_caps(write(tmp_path, lines)), PAIRS, [])
    assert mirror_caps.worst(first)[:3] == ("inp", "inn", "VSS")
    swapped = [line.replace("inp", "x").replace("inn", "inp").replace("x", "inn") for line in lines]
    second = mirror_caps.pair_table(mirror_caps.read_caps(write(tmp_path, swapped)), PAIRS, [])
    a, b, other, ca, cb = mirror_caps.worst(second)
    assert (a, other) == ("inp", "VSS")
    assert abs(ca - cb) == pytest.approx(1.0)
    assert ca < cb


def test_unnamed_nets_are_one_floating_net(tmp_path):
    path = write(tmp_path, ["C1 inp net_1_2_0_5 0.5f", "C2 inn net_7_2_0_5 0.5f", "C3 outn VSS 1f",
                            "C4 outp VSS 1f"])
    assert table(path)["inp", "floating"] == pytest.approx((0.5, 0.5))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        mirror_caps.read_caps(tmp_path / "none.spice")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(NetlistError):
        mirror_caps.read_caps(write(tmp_path, ["C1 inp VSS two"]))


def test_short_line_fails(tmp_path):
    with pytest.raises(NetlistError):
        mirror_caps.read_caps(write(tmp_path, ["C1 inp 1f"]))


def test_no_subcircuit_fails(tmp_path):
    with pytest.raises(NetlistError):
        mirror_caps.read_caps(write(tmp_path, ["C1 inp VSS 1f"], header="* no subcircuit\n"))


def test_pair_net_missing_fails(tmp_path):
    path = write(tmp_path, ["C1 inp VSS 1f", "C2 inn VSS 1f", "C3 outn VSS 1f"])
    with pytest.raises(NetlistError):
        table(path)


def test_main_prints_worst_and_fails_on_garbled(tmp_path, capsys):
    good = write(tmp_path, ["C1 xpre_midn VSS 1f"])
    assert mirror_caps.main([str(tmp_path / "none.spice")]) == 1
    assert mirror_caps.main([str(good)]) == 1
    assert "mirror_caps:" in capsys.readouterr().err


def test_main_prints_the_table(tmp_path, capsys):
    lines = [f"C{i} {net} VSS 1f" for i, net in enumerate(net for pair in mirror_caps.PAIRS for net in pair)]
    lines.append("C99 xlatch_outn VSS 0.6f")
    assert mirror_caps.main([str(write(tmp_path, lines))]) == 0
    out = capsys.readouterr().out
    assert "| xlatch_outn | xlatch_outp | VSS | 1.60 | 1.00 | +0.60 |" in out
    assert "worst coupling xlatch_outn/xlatch_outp to VSS: 1.60 against 1.00 fF, difference 0.60 fF" in out
