import pytest

from kite import array_merge, netlist
from kite.array_merge import MergeError

EXTRACTED = """* kite_cdac, extracted by Magic
.subckt kite_cdac VDD VSS TOP x1_bot x0_bot
X0 TOP x1_bot cap_cmim l=1.15u w=1.15u
X1 TOP x0_bot cap_cmim l=1.15u w=1.15u
X2 TOP x1_bot cap_cmim l=1.15u w=1.15u
X3 VSS VSS cap_cmim l=1.15u w=1.15u
X4 VSS VSS cap_cmim l=1.15u w=1.15u m=3
X5 sbx VSS cap_cmim l=3u w=3u
X6 x1_bot boot vin VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 TOP x1_bot 0.47f
Cw1 TOP VSS 64.5f
.ends
"""


def test_units_on_the_same_nodes_are_joined():
    lines = array_merge.merge(EXTRACTED).splitlines()
    assert "X0 TOP x1_bot cap_cmim w=1.15u l=1.15u m=2" in lines
    assert "X1 TOP x0_bot cap_cmim w=1.15u l=1.15u m=1" in lines
    assert "X3 VSS VSS cap_cmim w=1.15u l=1.15u m=4" in lines
    assert "X5 sbx VSS cap_cmim w=3u l=3u m=1" in lines
    assert not any(line.startswith(("X2 ", "X4 ")) for line in lines)


def test_everything_else_is_kept_in_place():
    lines = array_merge.merge(EXTRACTED).splitlines()
    for kept in ("X6 x1_bot boot vin VSS sg13_lv_nmos w=0.3u l=0.13u", "Cw0 TOP x1_bot 0.47f", "Cw1 TOP VSS 64.5f", ".ends"):
        assert kept in lines
    assert lines.index("Cw0 TOP x1_bot 0.47f") > lines.index("X5 sbx VSS cap_cmim w=3u l=3u m=1")


def test_units_of_another_size_stay_apart():
    text = EXTRACTED.replace("X2 TOP x1_bot cap_cmim l=1.15u w=1.15u", "X2 TOP x1_bot cap_cmim l=1.25u w=1.15u")
    lines = array_merge.merge(text).splitlines()
    assert "X0 TOP x1_bot cap_cmim w=1.15u l=1.15u m=1" in lines
    assert "X2 TOP x1_bot cap_cmim w=1.15u l=1.25u m=1" in lines


def test_merged_units_read_as_the_same_count(tmp_path):
    path = tmp_path / "merged.spice"
    path.write_text(array_merge.merge(EXTRACTED))
    cells = netlist.read_subcircuits(path)
    counts = [parameters["m"] for _, _, parameters in netlist._instances(cells["kite_cdac"], "cap_cmim")]
    assert sorted(map(int, counts)) == [1, 1, 2, 4]


@pytest.mark.parametrize(
    "old, new",
    [
        ("X0 TOP x1_bot cap_cmim l=1.15u w=1.15u", "X0 TOP x1_bot cap_cmim l=1.15u w=1.15u m=2x"),
        ("X0 TOP x1_bot cap_cmim l=1.15u w=1.15u", "X0 TOP x1_bot cap_cmim l=1.15u"),
        ("X0 TOP x1_bot cap_cmim l=1.15u w=1.15u", "X0 TOP cap_cmim l=1.15u w=1.15u"),
        ("X0 TOP x1_bot cap_cmim l=1.15u w=1.15u", "X0 TOP x1_bot cap_cmim l=1.15u w=1.15u\n+ m=2"),
        ("X0 TOP x1_bot cap_cmim l=1.15u w=1.15u", "X0 TOP x1_bot cap_cmim l=1.15u w=1.15u mult=2"),
        (".subckt kite_cdac", "* .subckt kite_cdac"),
    ],
)
def test_garbled_netlist_fails(old, new):
    assert old in EXTRACTED
    with pytest.raises(MergeError):
        array_merge.merge(EXTRACTED.replace(old, new, 1))


def test_missing_file_fails(tmp_path, capsys):
    assert array_merge.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "array_merge" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
