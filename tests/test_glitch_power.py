import pytest

from kite import glitch_power
from kite.flow_report import FlowReportError
from kite.glitch_power import GlitchPowerError

# SDF EXCERPT
SDF = r"""(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "kite_sar")
 (DIVIDER .)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "kite_sar")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT CLK clkbuf_0_CLK.A (0.0176:0.0176:0.0176) (0.0151:0.0151:0.0151))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_a21o_1")
  (INSTANCE _2816_)
  (DELAY
   (ABSOLUTE
    (IOPATH A2 X (0.1227:0.1227:0.1227) (0.1328:0.1328:0.1328))
    (COND B1 == 1'b0
     (IOPATH A2 X (0.1227:0.1227:0.1227) (0.1328:0.1328:0.1328)))
    (IOPATH B1 X (0.0903:0.0907:0.0912) (0.1228:0.1230:0.1232))
    (COND A1 == 1'b0 & A2 == 1'b1
     (IOPATH B1 X (0.0864:0.0868:0.0872) (0.1121:0.1123:0.1125)))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE CODE\[0\]\$_DFF_PP0_)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q (0.2289:0.2289:0.2289) (0.2251:0.2251:0.2251))
   )
  )
  (TIMINGCHECK
    (SETUP (posedge D) (posedge CLK) (0.0943:0.0943:0.0943))
  )
 )
)
"""

# RUN LOGS
LOG = """SDF WARNING: run/kite_sar_icarus.sdf:8629: TIMINGCHECK not supported.
SDF WARNING: run/kite_sar_icarus.sdf:8650: TIMINGCHECK not supported.
VCD info: dumpfile run/activity_16mhz_timed.vcd opened for output.
code 43
code 176
flow/kite_sar_activity.sv:67: $finish called at 93250000 (1ps)
CLK to SAMPLE_T 0.822 ns
"""
ZERO_DELAY_LOG = """VCD info: dumpfile run/activity_16mhz_zero_delay.vcd opened for output.
code 43
code 176
flow/kite_sar_activity.sv:67: $finish called at 93250000 (1ps)
CLK to SAMPLE_T 0.000 ns
"""

# POWER REPORTS
POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             {sequential}
Combinational          {combinational}
Clock                  5.19e-06   5.13e-06   5.61e-08   1.04e-05  {clock}
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  {total}
                          50.0%      49.3%       0.7%
vcd         12811
unannotated     {unannotated}
"""
ZERO_DELAY = POWER.format(
    sequential="2.64e-05   1.28e-06   2.80e-07   2.80e-05  29.0%",
    combinational="1.67e-05   4.10e-05   3.61e-07   5.80e-05  60.2%",
    clock="10.8%", total="4.83e-05   4.74e-05   6.97e-07   9.64e-05 100.0%", unannotated=0)
TIMED = POWER.format(
    sequential="2.98e-05   1.28e-06   2.80e-07   3.14e-05  22.4%",
    combinational="3.03e-05   6.66e-05   3.61e-07   9.72e-05  69.4%",
    clock="7.4%", total="6.54e-05   7.30e-05   6.97e-07   1.39e-04 100.0%", unannotated=0)


# SDF FOR ICARUS
def test_conditional_delays_go_and_unconditional_stay():
    text = glitch_power.icarus_sdf(SDF)
    assert "COND" not in text
    assert text.count("(IOPATH") == 3
    assert "(IOPATH B1 X (0.0903:0.0907:0.0912)" in text
    assert "0.0868" not in text
    assert "(INTERCONNECT CLK clkbuf_0_CLK.A" in text
    assert "(SETUP (posedge D) (posedge CLK)" in text
    assert r"(INSTANCE CODE\[0\]\$_DFF_PP0_)" in text
    assert text.count("(") == text.count(")")


def test_operating_point_leaves_the_header():
    text = glitch_power.icarus_sdf(SDF)
    assert "VOLTAGE" not in text and "TEMPERATURE" not in text
    assert '(PROCESS "1.000::1.000")' in text


def test_arc_with_only_conditional_delays_fails():
    text = SDF.replace("    (IOPATH B1 X (0.0903:0.0907:0.0912) (0.1228:0.1230:0.1232))\n", "")
    with pytest.raises(GlitchPowerError, match="_2816_: B1 to X has only conditional delays"):
        glitch_power.icarus_sdf(text)


@pytest.mark.parametrize("text", [
    "",
    SDF.replace("(DELAYFILE", "(DELAYFIEL"),
    SDF.split(" (CELL\n")[0] + ")\n",
    SDF.replace("IOPATH", "IOPTAH"),
    SDF.replace("(0.0864:0.0868:0.0872) (0.1121:0.1123:0.1125)))", "(0.0864:0.0868:0.0872"),
])
def test_garbled_sdf_fails(text):
    with pytest.raises(GlitchPowerError):
        glitch_power.icarus_sdf(text)


def test_fine_models():
    text = "`timescale 1ns/10ps\n`celldefine\nmodule sg13g2_inv_1 (Y, A);\n"
    assert glitch_power.fine_models(text).startswith("`timescale 1ns/1ps\n")
    with pytest.raises(GlitchPowerError):
        glitch_power.fine_models("`timescale 1ns/1ps\nmodule sg13g2_inv_1 (Y, A);\n")


# ANNOTATION
def test_annotation_of_a_timed_run():
    warnings, delay = glitch_power.annotation(LOG)
    assert warnings == {"TIMINGCHECK not supported.": 2}
    assert delay == pytest.approx(0.822, abs=1e-9)


@pytest.mark.parametrize("line", [
    "SDF ERROR: run/kite_sar_icarus.sdf:8912: Invalid/malformed COND",
    "SDF WARNING: run/kite_sar_icarus.sdf:900: loaded from flow/kite_sar_activity_timed.sv:11: "
    "Unable to match ModPath A -> Y in kite_sar_activity.dut._2816_",
    'SDF WARNING: flow/kite_sar_activity_timed.sv:11: Unable to open SDF file "run/none.sdf". Skipping this annotation.',
])
def test_sdf_not_applied_fails(line):
    with pytest.raises(GlitchPowerError):
        glitch_power.annotation(line + "\n" + LOG)


@pytest.mark.parametrize("log", [
    LOG.replace("0.822", "0.000"),
    LOG.replace("CLK to SAMPLE_T 0.822 ns\n", ""),
    LOG.replace("0.822", "nan"),
    LOG + "CLK to SAMPLE_T 0.822 ns\n",
])
def test_delay_probe_not_showing_the_delays_fails(log):
    with pytest.raises(GlitchPowerError):
        glitch_power.annotation(log)


def test_same_codes():
    assert glitch_power.same_codes(LOG, ZERO_DELAY_LOG) == 2


@pytest.mark.parametrize("timed, zero_delay", [
    (LOG.replace("code 176", "code 177"), ZERO_DELAY_LOG),
    (LOG.replace("code 176\n", ""), ZERO_DELAY_LOG),
    ("", ""),
])
def test_codes_that_differ_fail(timed, zero_delay):
    with pytest.raises(GlitchPowerError):
        glitch_power.same_codes(timed, zero_delay)


# FIGURES
def test_glitch_current_of_known_reports():
    # 139 and 96.4 uW at 1.2 V
    values = glitch_power.figures(TIMED, ZERO_DELAY, 1.2)
    assert values["logic_ua_16mhz_timed"] == pytest.approx(115.83, rel=1e-3)
    assert values["logic_ua_16mhz_zero_delay"] == pytest.approx(80.33, rel=1e-3)
    assert values["glitch_ua_16mhz"] == pytest.approx(35.50, rel=1e-3)
    assert values["glitch_pct_16mhz"] == pytest.approx(44.19, rel=1e-3)


def test_glitch_current_takes_the_sign_of_timed_less_zero_delay():
    assert glitch_power.figures(ZERO_DELAY, TIMED, 1.2)["glitch_ua_16mhz"] == pytest.approx(-35.50, rel=1e-3)


def test_unannotated_pins_fail():
    with pytest.raises(GlitchPowerError, match="timed power report"):
        glitch_power.figures(TIMED.replace("unannotated     0", "unannotated     12"), ZERO_DELAY, 1.2)


@pytest.mark.parametrize("timed", ["", TIMED.replace("6.66e-05", "6.6x-05"), TIMED.replace("vcd         12811\n", "")])
def test_garbled_report_fails(timed):
    with pytest.raises(FlowReportError):
        glitch_power.figures(timed, ZERO_DELAY, 1.2)


# COMMAND
def test_missing_flow_folder_fails(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "orfs"
    (flow_home / "scripts").mkdir(parents=True)
    (flow_home / "scripts" / "variables.mk").write_text("")
    (flow_home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (flow_home / "platforms" / "ihp-sg13g2" / "config.mk").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    assert glitch_power.main(["glitch_power", str(tmp_path / "none"), str(tmp_path / "work")]) == 1
    assert "6_final.v is missing" in capsys.readouterr().err
