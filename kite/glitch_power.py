"""Glitch power of the conversion control: a timed simulation of the routed netlist against the zero-delay one."""

import os
import re
import resource
import sys
from collections import Counter
from pathlib import Path

from kite import flow_report
from kite.flow import ACTIVITY, CLOCKS_NS, FLOW, LIBERTY, FlowError, existing, is_flow_home, read, run
from kite.flow_report import FlowReportError

RUN = "16mhz"
RUNS = ("zero_delay", "timed")
RESULTS = Path("orfs") / "results" / "ihp-sg13g2" / "kite_sar" / "base"
CELL_TIMESCALE = "`timescale 1ns/10ps"
FINE_TIMESCALE = "`timescale 1ns/1ps"

CELL_SPLIT = re.compile(r"^ \(CELL\n", re.MULTILINE)
INSTANCE = re.compile(r"\(INSTANCE ([^()]*)\)")
IOPATH = re.compile(r"\(IOPATH (\(\w+ [^()\s]+\)|[^()\s]+) ([^()\s]+) ")
COND_START = re.compile(r"\n[ \t]*\(COND\b")
OPERATING_POINT = re.compile(r"^ \((VOLTAGE|TEMPERATURE) .*\n", re.MULTILINE)

SDF_ERROR = re.compile(r"^SDF ERROR: (.*)$", re.MULTILINE)
SDF_WARNING = re.compile(r"^SDF WARNING: (?:\S+?:\d+: )?(?:loaded from \S+?:\d+: )?(.*)$", re.MULTILINE)
# Icarus has no timing checks at all, so their SDF entries carry nothing it could apply.
IGNORED_WARNINGS = {"TIMINGCHECK not supported."}
PROBE = re.compile(r"^CLK to SAMPLE_T (\S+) ns$", re.MULTILINE)
# Below a flop's clock-to-output delay the cell delays cannot have been applied.
PROBE_MIN_NS = 0.1
CODE = re.compile(r"^code (\d+)$", re.MULTILINE)


class GlitchPowerError(RuntimeError):
    pass


# SDF FOR ICARUS
def closing(text, start):
    """Index just past the parenthesis that closes the one at start, stepping over SDF escapes."""
    depth = 0
    index = start
    while index < len(text):
        character = text[index]
        if character == "\\":
            index += 2
            continue
        if character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
            if depth == 0:
                return index + 1
        index += 1
    raise GlitchPowerError(f"unbalanced parenthesis at character {start} of the SDF")


def icarus_sdf(text):
    """The SDF without what Icarus cannot read: conditional delays and the operating point of the header."""
    if not text.lstrip().startswith("(DELAYFILE"):
        raise GlitchPowerError("the SDF does not start with DELAYFILE")
    bare = text.replace("\\(", "").replace("\\)", "")
    if bare.count("(") != bare.count(")"):
        raise GlitchPowerError("unbalanced parentheses in the SDF")
    header, *cells = CELL_SPLIT.split(text)
    if not cells:
        raise GlitchPowerError("no cell in the SDF")

    # OpenSTA leaves the typical field of these triples empty even with -include_typ, and Icarus
    # reports that as an error, so the two lines go; they carry no delay.
    header = OPERATING_POINT.sub("", header)

    kept_cells = []
    paths = 0
    for cell in cells:
        kept = []
        conditional = set()
        position = 0
        for match in COND_START.finditer(cell):
            if match.start() < position:
                continue
            end = closing(cell, cell.index("(", match.start()))
            conditional.update(IOPATH.findall(cell[match.start():end]))
            kept.append(cell[position:match.start()])
            position = end
        kept.append(cell[position:])
        kept = "".join(kept)

        # Icarus applies no SDF condition and cannot parse the kit's single &, so conditional
        # delays go and each arc keeps its unconditional delay on all of its paths.
        unconditional = set(IOPATH.findall(kept))
        missing = conditional - unconditional
        if missing:
            instance = INSTANCE.search(cell)
            name = instance.group(1) if instance else "?"
            source, sink = sorted(missing)[0]
            raise GlitchPowerError(f"{name}: {source} to {sink} has only conditional delays")
        paths += len(unconditional)
        kept_cells.append(kept)
    if paths == 0:
        raise GlitchPowerError("no IOPATH in the SDF")
    return " (CELL\n".join([header, *kept_cells])


def fine_models(text):
    """The kit's cell models at 1 ps precision."""
    if CELL_TIMESCALE not in text:
        raise GlitchPowerError(f"no {CELL_TIMESCALE} in the cell models")
    return text.replace(CELL_TIMESCALE, FINE_TIMESCALE)


# CHECKS
def annotation(log):
    """SDF warnings of a timed run by message, and its CLK to SAMPLE_T delay in ns, once the delays are known to be applied."""
    errors = SDF_ERROR.findall(log)
    if errors:
        raise GlitchPowerError(f"Icarus did not apply the SDF: {errors[0]}")
    warnings = Counter(SDF_WARNING.findall(log))
    unexpected = [message for message in warnings if message not in IGNORED_WARNINGS]
    if unexpected:
        raise GlitchPowerError(f"{len(unexpected)} kinds of SDF warning, first: {unexpected[0]}")
    probes = PROBE.findall(log)
    if len(probes) != 1:
        raise GlitchPowerError(f"{len(probes)} delay probe lines in the timed run, expected 1")
    try:
        delay = float(probes[0])
    except ValueError:
        raise GlitchPowerError(f"cannot read the delay probe {probes[0]!r}") from None
    if not PROBE_MIN_NS <= delay < CLOCKS_NS[RUN] / 2:
        raise GlitchPowerError(f"CLK to SAMPLE_T is {delay} ns, so the SDF delays were not applied")
    return warnings, delay


def same_codes(timed_log, zero_delay_log):
    """Conversions of the timed run, once its codes are known to match the zero-delay run's."""
    timed, zero_delay = CODE.findall(timed_log), CODE.findall(zero_delay_log)
    if not zero_delay:
        raise GlitchPowerError("no code in the zero-delay run")
    if timed != zero_delay:
        raise GlitchPowerError(f"the timed run converted {len(timed)} codes that differ from the {len(zero_delay)} at zero delay")
    return len(timed)


def figures(timed_report, zero_delay_report, vdd):
    """Supply current of the timed and the zero-delay run in uA, and their difference, the glitch current."""
    values = {}
    for name, text in (("timed", timed_report), ("zero_delay", zero_delay_report)):
        if flow_report.unannotated_pins(text):
            raise GlitchPowerError(f"the {name} power report has pins without activity from the VCD")
        values[f"logic_ua_{RUN}_{name}"] = flow_report.supply_current_ua(text, vdd)
    glitch = values[f"logic_ua_{RUN}_timed"] - values[f"logic_ua_{RUN}_zero_delay"]
    values[f"glitch_ua_{RUN}"] = glitch
    values[f"glitch_pct_{RUN}"] = 100 * glitch / values[f"logic_ua_{RUN}_zero_delay"]
    return values


# RUNS
def openroad(env, log, cwd):
    run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "glitch_power.tcl")], log, cwd=cwd, env=env)
    errors = [line for line in read(log).splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if errors:
        raise FlowError(f"{log}: {errors[0]}")


def measure(flow_folder, work, flow_home):
    platform = flow_home / "platforms" / "ihp-sg13g2"
    results = flow_folder / RESULTS
    netlist = existing(results / "6_final.v")
    for name in ("6_final.odb", "6_final.spef"):
        existing(results / name)
    clock, tsel, image = ACTIVITY[RUN]
    image_file = existing(flow_folder / f"{image}.img")
    liberty = existing(platform / "lib" / LIBERTY["typ"])
    models = existing(platform / "verilog" / "sg13g2_stdcell.v")

    outputs = [work / "kite_sar.sdf", work / "kite_sar_icarus.sdf"]
    outputs += [work / f"{kind}_{RUN}_{name}.{suffix}" for name in RUNS for kind, suffix in (("activity", "vcd"), ("power", "rpt"))]
    for path in outputs:
        path.unlink(missing_ok=True)
    env = dict(os.environ, KITE_RESULTS=str(results), KITE_LIBERTY=str(liberty), KITE_SDC=str(FLOW / "kite_sar.sdc"))

    # DELAYS
    sdf = work / "kite_sar.sdf"
    openroad(dict(env, KITE_STEP="sdf", KITE_SDF=str(sdf)), work / "sdf.log", work)
    icarus_file = work / "kite_sar_icarus.sdf"
    icarus_file.write_text(icarus_sdf(read(sdf)))

    # SIMULATIONS
    # At the kit's 10 ps precision Icarus would round every cell delay to 10 ps, so the timed run
    # takes a copy of the cell models at 1 ps.
    fine = work / "sg13g2_stdcell_1ps.v"
    fine.write_text(fine_models(read(models)))
    benches = [str(FLOW / "kite_sar_activity.sv"), str(FLOW / "kite_sar_activity_timed.sv"), str(netlist)]
    builds = {
        "zero_delay": ["iverilog", "-g2012", *benches, str(models)],
        "timed": ["iverilog", "-g2012", "-gspecify", "-ginterconnect", *benches, str(fine)],
    }
    plusargs = [f"+period_ns={CLOCKS_NS[clock]}", f"+image={image_file}", f"+tsel={tsel}"]
    for name, command in builds.items():
        simulation = work / f"activity_{name}.vvp"
        run([*command, "-o", str(simulation)], work / f"activity_{name}_compile.log", cwd=work)
        extra = ["-sdf-warn", f"+sdf={icarus_file}"] if name == "timed" else []
        run(["vvp", "-n", str(simulation), *extra, *plusargs, f"+vcd={work / f'activity_{RUN}_{name}.vcd'}"],
            work / f"activity_{name}.log", cwd=work)
    warnings, probe = annotation(read(work / "activity_timed.log"))
    conversions = same_codes(read(work / "activity_timed.log"), read(work / "activity_zero_delay.log"))

    # POWER
    for name in RUNS:
        openroad(dict(env, KITE_STEP="power", KITE_VCD=str(work / f"activity_{RUN}_{name}.vcd"),
                      KITE_POWER_REPORT=str(work / f"power_{RUN}_{name}.rpt")), work / f"power_{name}.log", work)
    vdd = flow_report.liberty_voltage(read(liberty))
    values = figures(read(work / f"power_{RUN}_timed.rpt"), read(work / f"power_{RUN}_zero_delay.rpt"), vdd)
    values["clock_to_sample_t_ns"] = probe
    values["conversions"] = conversions
    values["sdf_warnings"] = sum(warnings.values())
    return values, warnings


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m kite.glitch_power FLOW_FOLDER WORK_FOLDER", file=sys.stderr)
        return 2
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not is_flow_home(Path(flow_home)):
        print("glitch_power: FLOW_HOME does not hold OpenROAD-flow-scripts with ihp-sg13g2", file=sys.stderr)
        return 2
    work = Path(argv[2]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = cpu_seconds()
    try:
        values, warnings = measure(Path(argv[1]).resolve(), work, Path(flow_home).resolve())
    except (GlitchPowerError, FlowError, FlowReportError, OSError) as error:
        print(f"glitch_power: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = cpu_seconds() - start
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for message, count in warnings.most_common():
        print(f"sdf warning x{count}: {message}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
