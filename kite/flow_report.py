"""Route violations, slack and supply current of the conversion control from OpenROAD and OpenSTA reports."""

import math
import re

TABLE_TITLES = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
TITLE = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(?P<endpoint>\S.*?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                      r"\s+(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
POWER_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
POWER_ROW = re.compile(r"^(?P<group>Sequential|Combinational|Clock|Macro|Pad|Total)"
                       r"((?:\s+\S+){4})\s+(?P<share>\d+\.\d)%$")
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)$", re.MULTILINE)
DESIGN_AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$", re.MULTILINE)
NOMINAL_VOLTAGE = re.compile(r"^\s*nom_voltage\s*:\s*([0-9.eE+-]+)\s*;", re.MULTILINE)

# OpenSTA prints two decimals, so a row's slack may differ from its own difference by one digit.
ROUNDING_NS = 0.011
# report_power prints three digits, so the groups may differ from their total by a few in 1000.
POWER_ROUNDING = 0.01


class FlowReportError(Exception):
    pass


def worst_slack(text, check):
    """Least slack in ns over every endpoint table of report_checks -format end, for check "setup" or "hold"."""
    if check not in TABLE_TITLES:
        raise FlowReportError(f"unknown check {check!r}")
    wanted = TABLE_TITLES[check]
    slacks = []
    title = None
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        heading = TITLE.match(line)
        if heading:
            if heading.group(1) != wanted:
                raise FlowReportError(f"line {number}: a {heading.group(1)} table in a {check} report")
            title = heading.group(1)
            continue
        if title is None or not line or line.startswith("---") or line.split()[:1] in (["Required"], ["Endpoint"]):
            continue
        row = ENDPOINT.match(line)
        if not row:
            raise FlowReportError(f"line {number}: cannot read {line!r}")
        required, actual, slack = (float(row.group(name)) for name in ("required", "actual", "slack"))
        margin = required - actual if check == "setup" else actual - required
        if abs(margin - slack) > ROUNDING_NS:
            raise FlowReportError(f"line {number}: slack {slack} does not match required {required} and actual {actual}")
        if (row.group("verdict") == "MET") != (slack >= 0):
            raise FlowReportError(f"line {number}: slack {slack} marked {row.group('verdict')}")
        slacks.append(slack)
    if not slacks:
        raise FlowReportError(f"no {check} endpoint in the report")
    return min(slacks)


def route_violations(log_text):
    """Violations left by the detailed router: its last count before it reports routing complete."""
    done = log_text.rfind(ROUTE_DONE)
    if done < 0:
        raise FlowReportError("the detailed router never completed")
    counts = ROUTE_COUNT.findall(log_text[:done])
    if not counts:
        raise FlowReportError("the detailed router printed no violation count")
    return int(counts[-1])


def antenna_violations(log_text):
    """Nets with antenna violations in the last antenna check after detailed routing."""
    done = log_text.rfind(ROUTE_DONE)
    if done < 0:
        raise FlowReportError("the detailed router never completed")
    counts = ANTENNA_NETS.findall(log_text[done:])
    if not counts:
        raise FlowReportError("no antenna check after detailed routing")
    return int(counts[-1])


def total_power_w(text):
    """Total power in W of a report_power table for one corner."""
    return power_groups_w(text)["Total"]


def power_groups_w(text):
    """Total power in W of each group of a report_power table, and of the whole as Total."""
    lines = [line.rstrip() for line in text.splitlines()]
    headers = [number for number, line in enumerate(lines) if POWER_HEADER.match(line)]
    if len(headers) != 1:
        raise FlowReportError(f"{len(headers)} power tables in the report, expected 1")
    groups = {}
    for line in lines[headers[0] + 1:]:
        row = POWER_ROW.match(line)
        if not row:
            continue
        try:
            internal, switching, leakage, total = (float(field) for field in row.group(2).split())
        except ValueError:
            raise FlowReportError(f"cannot read {line!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
            raise FlowReportError(f"no finite power in {line!r}")
        if abs(internal + switching + leakage - total) > POWER_ROUNDING * total:
            raise FlowReportError(f"the parts of {row.group('group')} do not add up to its total")
        if row.group("group") in groups:
            raise FlowReportError(f"two rows of {row.group('group')}")
        groups[row.group("group")] = total
    if "Total" not in groups:
        raise FlowReportError("the power table has no total row")
    total = groups["Total"]
    if total <= 0:
        raise FlowReportError(f"total power is {total} W")
    parts = [value for group, value in groups.items() if group != "Total"]
    if len(parts) != 5 or abs(sum(parts) - total) > POWER_ROUNDING * total:
        raise FlowReportError("the power groups do not add up to the total")
    return groups


def supply_current_ua(text, vdd):
    """Supply current in uA of a report_power table at supply vdd in V."""
    if not vdd > 0:
        raise FlowReportError(f"supply of {vdd} V")
    return total_power_w(text) / vdd * 1e6


def unannotated_pins(text):
    """Pins that report_activity_annotation lists with no activity from the VCD."""
    counts = {}
    for source, count in ANNOTATION.findall(text):
        if source in counts:
            raise FlowReportError(f"two {source} lines in the activity annotation")
        counts[source] = int(count)
    if set(counts) != {"vcd", "unannotated"}:
        raise FlowReportError("no activity annotation in the report")
    if counts["vcd"] == 0:
        raise FlowReportError("no pin took its activity from the VCD")
    return counts["unannotated"]


def design_area(text):
    """Cell area in um2 and core utilisation in % from report_design_area."""
    rows = DESIGN_AREA.findall(text)
    if len(rows) != 1:
        raise FlowReportError(f"{len(rows)} design area lines in the report, expected 1")
    area, utilisation = (float(value) for value in rows[0])
    if not area > 0 or not 0 < utilisation <= 100:
        raise FlowReportError(f"design area {area} um2 at {utilisation} % utilisation")
    return area, utilisation


def liberty_voltage(text):
    """Nominal supply in V of a Liberty library."""
    voltages = NOMINAL_VOLTAGE.findall(text)
    if len(voltages) != 1:
        raise FlowReportError(f"{len(voltages)} nom_voltage lines in the library, expected 1")
    return float(voltages[0])
