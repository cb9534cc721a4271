import pytest

from kite import flow_report
from kite.flow_report import FlowReportError

# REPORT EXCERPTS
SETUP_ROWS = [
    "DP[6] (output)                          2.00    1.73    0.27 (MET)",
    "DN[3] (output)                          2.00    1.61    0.39 (MET)",
    "CODE[0]$_DFFE_PP0P_/D (sg13g2_dfrbpq_1)   62.30   60.72    1.58 (MET)",
]
HOLD_ROWS = [
    "sync[1]$_DFF_PP0_/D (sg13g2_dfrbpq_1)    0.47    0.73    0.26 (MET)",
    "pending[1]$_DFFE_PP0P_/D (sg13g2_dfrbpq_1)    0.48    0.86    0.38 (MET)",
]
TABLE_HEAD = """
                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
"""

ROUTE_LOG = """[INFO DRT-0194] Start detail routing.
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 497 violations.
[INFO DRT-0199]   Number of violations = 659.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 363.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found {antenna_first} net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found {antenna_last} net violations.
[INFO ANT-0001] Found 0 pin violations.
Design area 15136 um^2 36% utilization.
"""

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             5.51e-05   1.57e-06   2.90e-08   5.67e-05  44.5%
Combinational          1.25e-05   2.68e-05   1.55e-07   3.95e-05  31.0%
Clock                  2.01e-05   1.11e-05   1.19e-08   3.12e-05  24.5%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  8.77e-05   3.95e-05   1.96e-07   1.27e-04 100.0%
                          68.8%      31.0%       0.2%
vcd          4765
unannotated     0
"""


def table(title, rows):
    return f"{title}\n{TABLE_HEAD}" + "\n".join(rows) + "\n\n"


# SLACK
@pytest.mark.parametrize("rows", [SETUP_ROWS, SETUP_ROWS[::-1]])
def test_worst_setup_slack_in_either_order(rows):
    text = table("max_delay/setup group CLK", rows)
    assert flow_report.worst_slack(text, "setup") == pytest.approx(0.27, abs=1e-9)


@pytest.mark.parametrize("rows", [HOLD_ROWS, HOLD_ROWS[::-1]])
def test_worst_hold_slack_in_either_order(rows):
    text = table("min_delay/hold group CLK", rows)
    assert flow_report.worst_slack(text, "hold") == pytest.approx(0.26, abs=1e-9)


def test_worst_over_two_path_groups_in_either_order():
    clock = table("max_delay/setup group CLK", SETUP_ROWS)
    reset = table("max_delay/setup group asynchronous", ["sync[0]$_DFF_PP0_/RESET_B (sg13g2_dfrbpq_1)   62.10   62.00    0.10 (MET)"])
    assert flow_report.worst_slack(clock + reset, "setup") == pytest.approx(0.10, abs=1e-9)
    assert flow_report.worst_slack(reset + clock, "setup") == pytest.approx(0.10, abs=1e-9)


def test_violated_setup_keeps_its_sign():
    rows = SETUP_ROWS + ["DP[2] (output)                          2.00    2.15   -0.15 (VIOLATED)"]
    assert flow_report.worst_slack(table("max_delay/setup group CLK", rows), "setup") == pytest.approx(-0.15, abs=1e-9)


def test_violated_hold_keeps_its_sign():
    rows = HOLD_ROWS + ["DONE (output)                           0.00   -0.04   -0.04 (VIOLATED)"]
    assert flow_report.worst_slack(table("min_delay/hold group CLK", rows), "hold") == pytest.approx(-0.04, abs=1e-9)


def test_hold_table_read_as_setup_fails():
    with pytest.raises(FlowReportError, match="min_delay/hold table in a setup report"):
        flow_report.worst_slack(table("min_delay/hold group CLK", HOLD_ROWS), "setup")


def test_setup_rows_under_a_hold_title_fail():
    # A setup row read as hold gives required - actual with the wrong sign.
    with pytest.raises(FlowReportError, match="does not match"):
        flow_report.worst_slack(table("min_delay/hold group CLK", SETUP_ROWS), "hold")


def test_verdict_against_the_sign_fails():
    rows = ["DP[6] (output)                          2.00    2.27   -0.27 (MET)"]
    with pytest.raises(FlowReportError, match="marked MET"):
        flow_report.worst_slack(table("max_delay/setup group CLK", rows), "setup")


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    table("max_delay/setup group CLK", []),
])
def test_report_without_endpoints_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(text, "setup")


def test_garbled_row_fails():
    rows = SETUP_ROWS + ["DP[2] (output)                          2.00    1.7"]
    with pytest.raises(FlowReportError, match="cannot read"):
        flow_report.worst_slack(table("max_delay/setup group CLK", rows), "setup")


def test_unknown_check_fails():
    with pytest.raises(FlowReportError):
        flow_report.worst_slack(table("max_delay/setup group CLK", SETUP_ROWS), "recovery")


# ROUTE AND ANTENNAS
def test_route_violations_is_the_last_count():
    assert flow_report.route_violations(ROUTE_LOG.format(last=0, antenna_first=0, antenna_last=0)) == 0
    assert flow_report.route_violations(ROUTE_LOG.format(last=3, antenna_first=0, antenna_last=0)) == 3


def test_route_without_completion_fails():
    log = ROUTE_LOG.format(last=0, antenna_first=0, antenna_last=0).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(FlowReportError, match="never completed"):
        flow_report.route_violations(log)


def test_route_without_count_fails():
    with pytest.raises(FlowReportError, match="no violation count"):
        flow_report.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antenna_violations_from_the_final_check():
    assert flow_report.antenna_violations(ROUTE_LOG.format(last=0, antenna_first=5, antenna_last=2)) == 2
    assert flow_report.antenna_violations(ROUTE_LOG.format(last=0, antenna_first=2, antenna_last=5)) == 5


def test_antenna_check_before_routing_only_fails():
    log = "[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0198] Complete detail routing.\n"
    with pytest.raises(FlowReportError, match="no antenna check"):
        flow_report.antenna_violations(log)


# POWER
def test_supply_current_of_a_known_table():
    # 127 uW at 1.2 V
    assert flow_report.supply_current_ua(POWER, 1.2) == pytest.approx(105.83, rel=1e-3)


def test_supply_current_scales_with_the_supply():
    assert flow_report.supply_current_ua(POWER, 0.6) == pytest.approx(211.67, rel=1e-3)


def test_power_without_total_fails():
    text = "\n".join(line for line in POWER.splitlines() if not line.startswith("Total"))
    with pytest.raises(FlowReportError, match="no total row"):
        flow_report.supply_current_ua(text, 1.2)


def test_garbled_power_row_fails():
    text = POWER.replace("3.95e-05  31.0%", "3.9x-05  31.0%")
    with pytest.raises(FlowReportError):
        flow_report.supply_current_ua(text, 1.2)


def test_power_parts_that_do_not_add_up_fail():
    text = POWER.replace("Clock                  2.01e-05", "Clock                  4.01e-05")
    with pytest.raises(FlowReportError, match="do not add up"):
        flow_report.supply_current_ua(text, 1.2)


def test_two_power_tables_fail():
    with pytest.raises(FlowReportError, match="2 power tables"):
        flow_report.supply_current_ua(POWER + POWER, 1.2)


def test_empty_power_report_fails():
    with pytest.raises(FlowReportError):
        flow_report.supply_current_ua("", 1.2)


def test_power_at_no_supply_fails():
    with pytest.raises(FlowReportError):
        flow_report.supply_current_ua(POWER, 0.0)


# ACTIVITY AND LIBRARY
def test_unannotated_pins():
    assert flow_report.unannotated_pins(POWER) == 0
    assert flow_report.unannotated_pins(POWER.replace("unannotated     0", "unannotated    12")) == 12


@pytest.mark.parametrize("text", [POWER.replace("vcd          4765\n", ""), POWER.replace("vcd          4765", "vcd 0")])
def test_activity_not_from_the_vcd_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.unannotated_pins(text)


def test_liberty_voltage():
    assert flow_report.liberty_voltage("library (x) {\n  nom_temperature : 25;\n  nom_voltage : 1.2;\n") == 1.2


@pytest.mark.parametrize("text", ["library (x) {\n", "  nom_voltage : 1.2;\n  nom_voltage : 1.32;\n"])
def test_liberty_voltage_missing_or_twice_fails(text):
    with pytest.raises(FlowReportError):
        flow_report.liberty_voltage(text)
