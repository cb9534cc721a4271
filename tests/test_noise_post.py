import pytest

from kite import noise_post
from kite.noise_post import PartsError

# Two loads of 3e-4 and 4e-4 V rms out of 1e-3 V rms: 25 % of the power
KNOWN = [
    ("onoise_total", 1.0e-3),
    ("inoise_total", 3.0e-2),
    ("inoise_total_n.xdut.xpre.xrloadp.nr1_body thermal noise", 5.0e-3),
    ("onoise_total_n.xdut.xpre.xminp.nsg13_lv_nmos_idid", 8.0e-4),
    ("onoise_total_n.xdut.xpre.xrloadp.nr1", 6.0e-3),
    ("onoise_total_n.xdut.xpre.xrloadp.nr1_body thermal noise", 3.0e-4),
    ("onoise_total_n.xdut.xpre.xrloadp.nr1_end 1 parasitic shot noise", 0.0),
    ("onoise_total_n.xdut.xpre.xrloadn.nr1", 6.0e-3),
    ("onoise_total_n.xdut.xpre.xrloadn.nr1_body thermal noise", 4.0e-4),
]


def write_parts(folder, parts, extra=""):
    lines = [f"{name} = {value:.10e}" for name, value in parts]
    path = folder / noise_post.PARTS_NAME
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_known_share_of_two_loads(tmp_path):
    path = write_parts(tmp_path, KNOWN)
    assert noise_post.load_share(noise_post.read_parts(path)) == pytest.approx(25.0, rel=1e-6)


def test_order_of_the_lines_does_not_matter(tmp_path):
    path = write_parts(tmp_path, list(reversed(KNOWN)))
    assert noise_post.load_share(noise_post.read_parts(path)) == pytest.approx(25.0, rel=1e-6)


def test_unequal_loads_in_either_place(tmp_path):
    swapped = [(name, {3.0e-4: 4.0e-4, 4.0e-4: 3.0e-4}.get(value, value)) for name, value in KNOWN]
    path = write_parts(tmp_path, swapped)
    assert noise_post.load_share(noise_post.read_parts(path)) == pytest.approx(25.0, rel=1e-6)


def test_flat_extracted_names_are_counted(tmp_path):
    parts = [
        ("onoise_total", 2.0e-3),
        ("onoise_total_n.xdut.xr7.nr1_body thermal noise", 1.0e-3),
        ("onoise_total_n.xdut.m12.nsg13_lv_nmos_idid", 1.0e-3),
    ]
    path = write_parts(tmp_path, parts)
    assert noise_post.load_share(noise_post.read_parts(path)) == pytest.approx(25.0, rel=1e-6)


def test_bias_generator_resistors_are_not_loads(tmp_path):
    parts = KNOWN + [("onoise_total_n.xbias.xrcore.nr1_body thermal noise", 5.0e-4)]
    path = write_parts(tmp_path, parts)
    assert noise_post.load_share(noise_post.read_parts(path)) == pytest.approx(25.0, rel=1e-6)


def test_a_name_printed_twice_counts_twice(tmp_path):
    parts = KNOWN + [("onoise_total_n.xdut.xpre.xrloadn.nr1_body thermal noise", 4.0e-4)]
    path = write_parts(tmp_path, parts)
    assert noise_post.load_share(noise_post.read_parts(path)) == pytest.approx(41.0, rel=1e-6)


def test_main_prints_the_share(tmp_path, capsys):
    write_parts(tmp_path, KNOWN)
    assert noise_post.main([str(tmp_path)]) == 0
    assert "load_share_pct = 25.00" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert noise_post.main([str(tmp_path)]) == 1
    assert "no noise parts file" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    path = write_parts(tmp_path, KNOWN, extra="onoise_total_n.xdut.xpre.xrloadp.nr1_body 1/f noise = 1.2.3\n")
    with pytest.raises(PartsError, match="cannot read"):
        noise_post.read_parts(path)


def test_line_without_value_fails(tmp_path):
    path = write_parts(tmp_path, KNOWN, extra="onoise_total_n.xdut.xpre.xrloadp.nr1_body 1/f noise\n")
    with pytest.raises(PartsError, match="cannot read"):
        noise_post.read_parts(path)


def test_nan_fails(tmp_path):
    path = write_parts(tmp_path, KNOWN, extra="onoise_total_n.xdut.xpre.xminn.nsg13_lv_nmos_idid = nan\n")
    with pytest.raises(PartsError, match="no finite noise"):
        noise_post.read_parts(path)


def test_no_load_contribution_fails(tmp_path):
    parts = [(name, value) for name, value in KNOWN if ".nr1_" not in name]
    path = write_parts(tmp_path, parts)
    with pytest.raises(PartsError, match="no contribution of an rhigh load"):
        noise_post.load_share(noise_post.read_parts(path))


def test_missing_total_fails(tmp_path):
    path = write_parts(tmp_path, KNOWN[1:])
    with pytest.raises(PartsError, match="0 lines of onoise_total"):
        noise_post.load_share(noise_post.read_parts(path))


def test_loads_above_the_total_fail(tmp_path):
    parts = [("onoise_total", 1.0e-4)] + KNOWN[1:]
    path = write_parts(tmp_path, parts)
    with pytest.raises(PartsError, match="exceeds"):
        noise_post.load_share(noise_post.read_parts(path))
