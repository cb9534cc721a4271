"""The stock OpenROAD flow on the conversion control, then its route, slack and power figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from kite import fitter, flow_report
from kite.flow_report import FlowReportError

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
NUM_CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
CLOCKS_NS = {"16mhz": 62.5, "2mhz": 500.0}
# Activity runs: clock, TSEL and the table loaded before the dump starts. The figures of the
# converter are those of the product table; the loaded linear table is reported beside them.
ACTIVITY = {
    "16mhz": ("16mhz", 0, "product"),
    "2mhz": ("2mhz", 0, "product"),
    "16mhz_loaded": ("16mhz", 1, "linear"),
}
LINEAR_CURVE = ROOT / "tests" / "cases" / "line_256.csv"
POWER_GROUPS = ("Sequential", "Combinational", "Clock")
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


class FlowError(RuntimeError):
    pass


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}\n{tail}")


def existing(path):
    if not Path(path).is_file():
        raise FlowError(f"{path} is missing")
    return Path(path)


def read(path):
    return existing(path).read_text()


def figures(work, flow_home):
    platform = flow_home / "platforms" / "ihp-sg13g2"

    # STOCK FLOW
    orfs = work / "orfs"
    reports = work / "reports"
    for folder in (orfs, reports):
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
    # A make above signoff would pass its own command-line variables to ORFS through MAKEFLAGS.
    make_env = {name: value for name, value in os.environ.items() if name not in MAKE_VARIABLES}
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={orfs}", f"NUM_CORES={NUM_CORES}"], work / "orfs.log", cwd=orfs, env=make_env)
    results = orfs / "results" / "ihp-sg13g2" / "kite_sar" / "base"
    route_log = read(orfs / "logs" / "ihp-sg13g2" / "kite_sar" / "base" / "5_2_route.log")

    # ACTIVITY
    images = {
        "product": fitter.table(),
        "linear": fitter.fit(fitter.read_curve(LINEAR_CURVE)),
    }
    for name, table in images.items():
        (work / f"{name}.img").write_text(fitter.render_load(table, f"load image of the {name} table"))
    simulation = work / "activity.vvp"
    run(["iverilog", "-g2012", "-o", str(simulation), str(FLOW / "kite_sar_activity.sv"),
         str(existing(results / "6_final.v")), str(platform / "verilog" / "sg13g2_stdcell.v")],
        work / "activity_compile.log", cwd=work)
    for run_name, (clock, tsel, image) in ACTIVITY.items():
        run(["vvp", "-n", str(simulation), f"+period_ns={CLOCKS_NS[clock]}", f"+vcd={work / f'activity_{run_name}.vcd'}",
             f"+image={work / f'{image}.img'}", f"+tsel={tsel}"],
            work / f"activity_{run_name}.log", cwd=work)

    # SLACK AND POWER
    for corner, report in (("slow", "slack"), ("fast", "slack"), ("typ", "power")):
        env = dict(os.environ, KITE_RESULTS=str(results), KITE_REPORTS=str(reports), KITE_CORNER=corner,
                   KITE_REPORT=report, KITE_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
                   KITE_SDC=str(FLOW / "kite_sar.sdc"),
                   KITE_VCD_16MHZ=str(work / "activity_16mhz.vcd"), KITE_VCD_2MHZ=str(work / "activity_2mhz.vcd"),
                   KITE_VCD_16MHZ_LOADED=str(work / "activity_16mhz_loaded.vcd"))
        log = work / f"figures_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "figures.tcl")], log, cwd=work, env=env)
        errors = [line for line in read(log).splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
        if errors:
            raise FlowError(f"{log}: {errors[0]}")

    vdd = flow_report.liberty_voltage(read(platform / "lib" / LIBERTY["typ"]))
    values = {"violations": flow_report.route_violations(route_log) + flow_report.antenna_violations(route_log)}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            values[f"{check}_slack_{corner}_ns"] = flow_report.worst_slack(read(reports / f"{corner}_{check}.rpt"), check)
    for run_name in ACTIVITY:
        power = read(reports / f"power_{run_name}.rpt")
        if flow_report.unannotated_pins(power):
            raise FlowError(f"power_{run_name}.rpt: pins without activity from the VCD")
        values[f"logic_ua_{run_name}"] = flow_report.supply_current_ua(power, vdd)
    groups = flow_report.power_groups_w(read(reports / "power_16mhz.rpt"))
    for group in POWER_GROUPS:
        values[f"power_16mhz_{group.lower()}_uw"] = groups[group] * 1e6
    values["cell_area_um2"], values["utilisation_pct"] = flow_report.design_area(read(work / "figures_typ.log"))
    return values


def is_flow_home(path):
    return (path / "scripts" / "variables.mk").is_file() and (path / "platforms" / "ihp-sg13g2" / "config.mk").is_file()


def main(argv):
    if len(argv) > 2:
        print("usage: python3 -m kite.flow [WORK_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow: give a work folder or run under signoff", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not is_flow_home(Path(flow_home)):
        print("flow: FLOW_HOME does not hold OpenROAD-flow-scripts with ihp-sg13g2", file=sys.stderr)
        return 2
    flow_home = Path(flow_home).resolve()
    work = Path(folder).resolve()
    if work == flow_home or flow_home in work.parents:
        print("flow: the work folder must lie outside FLOW_HOME", file=sys.stderr)
        return 2
    work.mkdir(parents=True, exist_ok=True)
    try:
        values = figures(work, flow_home)
    except (FlowError, FlowReportError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
