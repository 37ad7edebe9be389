#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_INPUTS = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGN = "backend"
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_DIR = "sky130A/libs.tech/openlane"

# Liberty and extraction rules of each timing corner
STA_CORNERS = [
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
]

STA_SCRIPT = """\
read_lef {tech_lef}
read_lef {cell_lef}
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rcx_rules}
write_spef {spef}
read_spef {spef}
report_parasitic_annotation -report_unannotated

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# RECOVERY AND REMOVAL
# One line a flop released by en_sync. The path from the en pin is false.
foreach {{delay check}} {{max recovery min removal}} {{
  foreach path_end [find_timing_paths -path_group asynchronous -path_delay $delay \
                      -group_path_count 1000 -endpoint_path_count 1] {{
    puts [format "%s slack %.4f %s" $check [get_property $path_end slack] \
            [get_full_name [get_property $path_end endpoint]]]
  }}
}}
report_checks -path_group asynchronous -path_delay max -format full_clock_expanded -digits 3
report_checks -path_group asynchronous -path_delay min -format full_clock_expanded -digits 3

# POWER WITH EN LOW
# Case analysis on en crashes the power propagation of this OpenSTA, so the state is
# set as activities instead: inputs quiet, every flop and the clock gate's output held.
# CLK still runs the tree ahead of the gate and the synchronizer.
set_power_activity -input -activity 0
set_power_activity -pins [get_pins -of_objects [all_registers -cells] -filter "direction == output"] \
  -activity 0 -duty 0
set_power_activity -pins [get_pins -of_objects [get_cells -filter "ref_name =~ *dlclkp*"] \
  -filter "direction == output"] -activity 0 -duty 0
puts "power with en low"
report_power -digits 4
puts "sta finished"
"""


class FlowError(Exception):
    pass


# REPORT PARSING
def slack_value(name, value):
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"{name} is not a number: {value!r}") from None
    if slack != slack or abs(slack) == float("inf"):
        raise FlowError(f"{name} is {value}: no constrained path")
    return slack


def parse_worst_slacks(text):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*worst slack (max|min)\s+(\S+)\s*$", line)
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise FlowError(f"worst slack {kind} is reported twice")
        found[kind] = slack_value(f"worst slack {kind}", value)
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line in the timing report")
    return found["max"], found["min"]


def worst_slack(setup, hold):
    return min(setup, hold)


def parse_async_slacks(text):
    """Worst recovery and removal slack (ns) over the endpoint lines of the flops
    released by the synchronized EN."""
    found = {"recovery": {}, "removal": {}}
    for line in text.splitlines():
        match = re.match(r"(recovery|removal) slack (\S+) (\S+)\s*$", line)
        if not match:
            continue
        check, value, endpoint = match.groups()
        if endpoint in found[check]:
            raise FlowError(f"{check} check at {endpoint} is reported twice")
        found[check][endpoint] = slack_value(f"{check} slack at {endpoint}", value)
    for check, slacks in found.items():
        if not slacks:
            raise FlowError(f"no {check} slack line in the timing report")
    return min(found["recovery"].values()), min(found["removal"].values())


def parse_route_violations(metrics_text, drc_report_text):
    """Detailed-route violations, the larger of the route metrics and the DRC report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    count = metrics[key]
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"{key} is not a count: {count!r}")
    listed = sum(1 for line in drc_report_text.splitlines()
                 if line.strip().startswith("violation type:"))
    return max(count, listed)


def parse_total_power(report_text):
    """Largest total power (mW) over the corners of the report_power section."""
    section = report_text.split("report_power", 1)
    if len(section) < 2:
        raise FlowError("no report_power section in the final report")
    totals = []
    for line in section[1].splitlines():
        if line.startswith("=" * 10) and totals:
            break
        if not line.startswith("Total"):
            continue
        fields = line.split()
        if len(fields) < 6 or fields[5] != "100.0%":
            raise FlowError(f"unreadable power total: {line!r}")
        try:
            totals.append(float(fields[4]) * 1e3)
        except ValueError:
            raise FlowError(f"unreadable power total: {line!r}") from None
    if not totals:
        raise FlowError("the report_power section has no Total line")
    return max(totals)


def parse_en_low_power(report_text):
    """Total power (uW) of the report_power that follows the 'power with en low' line."""
    section = report_text.split("power with en low\n", 1)
    if len(section) < 2:
        raise FlowError("no power report with EN low in the timing log")
    for line in section[1].splitlines():
        if not line.startswith("Total"):
            continue
        fields = line.split()
        if len(fields) < 6 or fields[5] != "100.0%":
            raise FlowError(f"unreadable power total with EN low: {line!r}")
        try:
            return float(fields[4]) * 1e6
        except ValueError:
            raise FlowError(f"unreadable power total with EN low: {line!r}") from None
    raise FlowError("the power report with EN low has no Total line")


def parse_design_metrics(metrics_text):
    """Standard-cell area, instance count and die area from the final metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    keys = {
        "area_um2": "finish__design__instance__area__stdcell",
        "cells": "finish__design__instance__count__stdcell",
        "die_area_um2": "finish__design__die__area",
    }
    figures = {}
    for name, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
            raise FlowError(f"final metrics: {key} is {value!r}")
        figures[name] = value
    return figures


# FLOW
def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run_logged(command, log_path, cwd, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}\n"
                        + "\n".join(tail))


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run_flow(work, flow_home, cores):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={FLOW_INPUTS / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    run_logged(command, work / "flow.log", cwd=work)


def time_corner(work, flow_home, pdk_root, results, corner, liberty, rcx_rules):
    platform = flow_home / "platforms" / PLATFORM
    script = STA_SCRIPT.format(
        tech_lef=platform / "lef" / "sky130_fd_sc_hd.tlef",
        cell_lef=platform / "lef" / "sky130_fd_sc_hd_merged.lef",
        liberty=pdk_root / LIB_DIR / liberty,
        odb=results / "6_final.odb",
        sdc=FLOW_INPUTS / "constraint.sdc",
        rcx_rules=pdk_root / RCX_DIR / rcx_rules,
        spef=work / f"sta_{corner}.spef")
    script_path = work / f"sta_{corner}.tcl"
    script_path.write_text(script)
    log_path = work / f"sta_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(script_path)],
               log_path, cwd=work)
    text = log_path.read_text()
    if "sta finished" not in text:
        raise FlowError(f"the {corner} timing run stopped early, see {log_path}")
    return text


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    cores = os.environ.get("NUM_CORES", "4")
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES is {cores!r}")

    run_flow(work, flow_home, cores)
    subdir = Path(PLATFORM) / DESIGN / "base"
    logs, reports, results = (work / name / subdir for name in ("logs", "reports", "results"))

    figures = {}
    figures["route_violations"] = parse_route_violations(
        read_text(logs / "5_2_route.json"), read_text(reports / "5_route_drc.rpt"))

    en_low_power = []
    for corner, liberty, rcx_rules in STA_CORNERS:
        text = time_corner(work, flow_home, pdk_root, results, corner, liberty, rcx_rules)
        setup, hold = parse_worst_slacks(text)
        recovery, removal = parse_async_slacks(text)
        figures[f"slack_{corner}_ns"] = worst_slack(setup, hold)
        figures[f"setup_{corner}_ns"] = setup
        figures[f"hold_{corner}_ns"] = hold
        figures[f"recovery_slack_{corner}_ns"] = recovery
        figures[f"removal_slack_{corner}_ns"] = removal
        en_low_power.append(parse_en_low_power(text))

    figures["power_mw"] = parse_total_power(read_text(reports / "6_finish.rpt"))
    figures["power_en_low_uw"] = max(en_low_power)
    figures.update(parse_design_metrics(read_text(logs / "6_report.json")))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_seconds"] = round(usage.ru_utime + usage.ru_stime, 1)
    figures["wall_seconds"] = round(time.monotonic() - start, 1)

    for name, value in figures.items():
        print(f"{name} = {round(value, 4)}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
