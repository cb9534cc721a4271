import os
from pathlib import Path

import pytest

from kite import model, netlist
from kite.netlist import NetlistError

ROOT = Path(__file__).resolve().parents[1]
CDAC = ROOT / "spice" / "cdac.sp"
ANALOG = ROOT / "spice" / "analog.sp"
COMPARATOR = ROOT / "spice" / "comparator.sp"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / netlist.KIT_MISMATCH_LIB


@pytest.fixture(scope="module")
def array():
    return netlist.read_array(CDAC)


def edited_copy(source, folder, old, new, name="copy.sp"):
    text = Path(source).read_text()
    assert old in text, f"{source} no longer holds {old!r}"
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


# NETLIST
def test_drawn_array_is_read(array):
    assert array.units == tuple(1 << bit for bit in range(10))
    assert array.unit_width == pytest.approx(1.15e-6, rel=1e-9, abs=1e-21)
    assert array.unit_length == pytest.approx(1.15e-6, rel=1e-9, abs=1e-21)
    assert array.dummy_units == 1
    assert array.top_wire == 0
    assert model.unit_capacitance(array.unit_width, array.unit_length) == pytest.approx(2.16775e-15, rel=1e-9, abs=1e-21)


def test_top_wires_are_read():
    wires = netlist.read_top_wires(ANALOG, CDAC, COMPARATOR)
    assert (wires.p, wires.n) == (pytest.approx(10e-15, rel=1e-9, abs=1e-21), pytest.approx(10e-15, rel=1e-9, abs=1e-21))


@pytest.mark.parametrize(
    "old, new",
    [
        ("X4 VDD VSS VIN BOOT TOP RAILP RAILN D4 kite_cdac_bit units=16", "* bit 4 left out"),
        ("D8 kite_cdac_bit units=256", "D8 kite_cdac_bit units=25x6"),
        ("D8 kite_cdac_bit units=256", "D8 kite_cdac_bit units=255.5"),
        ("D8 kite_cdac_bit units=256", "D8 kite_cdac_bit"),
        ("D3 kite_cdac_bit units=8", "D7 kite_cdac_bit units=8"),
        ("XC TOP BOT cap_cmim w=1.15u l=1.15u m={units}", "XC TOP BOT cap_cmim w=1.1q5u l=1.15u m={units}"),
        ("XC TOP BOT cap_cmim w=1.15u l=1.15u m={units}", "XC TOP BOT cap_cmim w=1.15u l=1.15u m={2*units}"),
        ("XCD TOP BOTD cap_cmim w=1.15u l=1.15u", "XCD TOPX BOTD cap_cmim w=1.15u l=1.15u"),
        (".subckt kite_cdac VDD", ".subckt kite_dac VDD"),
    ],
)
def test_missing_or_garbled_array_fails(tmp_path, old, new):
    with pytest.raises(NetlistError):
        netlist.read_array(edited_copy(CDAC, tmp_path, old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.read_array(tmp_path / "no_such.sp")


@pytest.mark.parametrize(
    "old, new",
    [
        ("DN0 kite_cdac\n", "DN0 kite_cdac\nXSPARE VDD VSS VINN BOOTN SAMPLE TOPX VREFP VREFN VREFP DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 kite_cdac\n"),
        ("DECIDE TOPN TOPP COMP kite_comparator", "DECIDE TOPP TOPN COMP kite_comparator"),
        ("TOPN VREFP VREFN VREFP DN9", "TOPN VREFP VREFN VREFN DN9"),
    ],
)
def test_arrays_wired_otherwise_fail(tmp_path, old, new):
    with pytest.raises(NetlistError):
        netlist.read_top_wires(edited_copy(ANALOG, tmp_path, old, new), CDAC, COMPARATOR)


# KIT COEFFICIENT
def test_kit_coefficient_is_one_percent():
    # 1 % for a 1 um2 capacitor, so 0.87 % for the 1.15 um unit
    assert netlist.read_matching_coefficient(KIT_LIB) == pytest.approx(0.01)
    assert 100 * model.unit_sigma(0.01, 1.15e-6, 1.15e-6) == pytest.approx(0.8696, abs=1e-4)


def test_kit_coefficient_follows_the_file(tmp_path):
    path = edited_copy(KIT_LIB, tmp_path, "agauss(1, 0.01,", "agauss(1, 0.02,", "kit.lib")
    assert netlist.read_matching_coefficient(path) == pytest.approx(0.02)


def test_kit_coefficient_from_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT_LIB.parents[4]))
    assert netlist.read_matching_coefficient() == pytest.approx(0.01)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NetlistError):
        netlist.read_matching_coefficient()


@pytest.mark.parametrize(
    "old, new",
    [
        ("agauss(1, 0.01,", "agauss(1, O.01,"),
        ("agauss(1, 0.01,", "agauss(1.1, 0.01,"),
        ("(mm_ok != 1 ? 0 : 1))'\n.if", "(mm_ok != 1 ? 0 : 3))'\n.if"),
        ("scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'", "scale='(1+(cap_carea_mm-1)/(l*w*1e12))'"),
        (".subckt cap_cmim PLUS MINUS", ".subckt cap_mim PLUS MINUS"),
    ],
)
def test_garbled_kit_file_fails(tmp_path, old, new):
    with pytest.raises(NetlistError):
        netlist.read_matching_coefficient(edited_copy(KIT_LIB, tmp_path, old, new, "kit.lib"))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(NetlistError):
        netlist.read_matching_coefficient(tmp_path / "nokit" / "capacitors_mod_mismatch.lib")


# EXTRACTED ARRAY
# A flat kite_cdac as the extraction writes it, small enough to read: each bit's units as
# instances with m, its driver, sampling switch and data inverter, and the dummy.
def flat_array(bits=None, extra=""):
    bits = bits or {index: [1 << index] for index in range(10)}
    lines = [".subckt kite_cdac vdd vss vin boot sample top vrefp vrefn vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0"]
    for index, counts in bits.items():
        for number, count in enumerate(counts):
            lines.append(f"XC{index}_{number} top x{index}_bot cap_cmim w=1.15u l=1.15u m={count}")
        lines += [
            f"XS{index} x{index}_bot boot vin vss sg13_lv_nmos w=0.3u l=0.13u",
            f"XP{index} x{index}_bot x{index}_db railp vdd sg13_lv_pmos w=0.5u l=0.13u",
            f"XN{index} x{index}_bot x{index}_db railn vss sg13_lv_nmos w=0.3u l=0.13u",
            f"XIP{index} x{index}_db d{index} vdd vdd sg13_lv_pmos w=0.6u l=0.13u",
            f"XIN{index} x{index}_db d{index} vss vss sg13_lv_nmos w=0.3u l=0.13u",
        ]
    lines += [
        "XCD top botd cap_cmim w=1.15u l=1.15u",
        "XSD botd boot vin vss sg13_lv_nmos w=0.3u l=0.13u",
        "XDN botd en vdum vss sg13_lv_nmos w=0.3u l=0.13u",
        "XRING vss vss cap_cmim w=1.15u l=1.15u",
        "C1 top vss 20f",
        "C2 x9_bot top 1.5f",
        "C3 top x0_bot 0.25f",
        "C4 top botd 0.1f",
        "C5 x9_bot vss 30f",
    ]
    return "\n".join(lines) + "\n" + extra + ".ends\n"


def write_flat(folder, text):
    path = folder / "kite_cdac.spice"
    path.write_text(text)
    return path


def test_extracted_array_is_read(tmp_path):
    array = netlist.read_array(write_flat(tmp_path, flat_array()))
    assert array.units == tuple(1 << bit for bit in range(10))
    assert (array.unit_width, array.unit_length) == (pytest.approx(1.15e-6, rel=1e-9, abs=1e-21), pytest.approx(1.15e-6, rel=1e-9, abs=1e-21))
    assert array.dummy_units == 1
    assert array.top_wire == pytest.approx(20e-15, rel=1e-9, abs=1e-21)
    assert array.bit_wiring[9] == pytest.approx(1.5e-15, rel=1e-9, abs=1e-21)
    assert array.bit_wiring[0] == pytest.approx(0.25e-15, rel=1e-9, abs=1e-21)
    assert sum(array.bit_wiring[1:9]) == 0
    assert array.dummy_wiring == pytest.approx(0.1e-15, rel=1e-9, abs=1e-21)


def test_extracted_wiring_joins_its_bit(tmp_path):
    array = netlist.read_array(write_flat(tmp_path, flat_array()))
    bits = model.nominal_side(array).bits
    unit = model.unit_capacitance(1.15e-6, 1.15e-6)
    assert bits[9] == pytest.approx(512 * unit + 1.5e-15, rel=1e-9, abs=1e-21)
    assert bits[8] == pytest.approx(256 * unit, rel=1e-9, abs=1e-21)


def test_extracted_units_add_up_and_a_stray_unit_is_counted(tmp_path):
    bits = {index: [1 << index] for index in range(10)}
    bits[3] = [5, 3]
    bits[8], bits[7] = [255], [129]
    array = netlist.read_array(write_flat(tmp_path, flat_array(bits)))
    assert array.units[3] == 8
    assert (array.units[8], array.units[7]) == (255, 129)


@pytest.mark.parametrize(
    "old, new",
    [
        ("XIN8 x8_db d8 vss", "XIN8 x8_db d9 vss"),
        ("XIP8 x8_db d8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u\nXIN8 x8_db d8 vss vss sg13_lv_nmos w=0.3u l=0.13u\n", ""),
        ("XC5_0 top x5_bot cap_cmim w=1.15u l=1.15u", "XC5_0 top x5_bot cap_cmim w=1.25u l=1.15u"),
        ("XC5_0 top x5_bot cap_cmim w=1.15u l=1.15u m=32", "XC5_0 top x5_bot cap_cmim w=1.15u l=1.15u m=3x2"),
        ("XCD top botd cap_cmim", "XCD topx botd cap_cmim"),
        ("XC2_0 top x2_bot", "XC2_0 top stray"),
        ("C1 top vss 20f", "C1 top vss"),
        (".subckt kite_cdac vdd", ".subckt kite_dac vdd"),
    ],
)
def test_garbled_extracted_array_fails(tmp_path, old, new):
    text = flat_array()
    assert old in text
    with pytest.raises(NetlistError):
        netlist.read_array(write_flat(tmp_path, text.replace(old, new, 1)))
