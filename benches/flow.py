import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

OUTPUTS = ["az", "azb", "ga", "gab", "gb", "gbb", "pd", "pdb"]
DESIGN_PATH = "sky130hd/nilecho_ctrl/base"
SIMULATED = "build/ctrl/nilecho_ctrl.v"
LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)$", re.M)
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", re.M)
RULE_TITLES = {"max slew", "max capacitance"}
RULE_HEADER = re.compile(r"^Pin\s+Limit\s+(Slew|Cap)\s+Slack$")
RULE_ROW = re.compile(r"^\S+\s+-?[\d.]+\s+-?[\d.]+\s+-?[\d.]+ \((MET|VIOLATED)\)$")

STA = """read_liberty {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
read_sdc {sdc}
report_parasitic_annotation

# DERATE
# Set here as well as in the constraints, because the rows name it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
report_checks -path_delay max -group_path_count 100 -format json > {folder}/setup.json
report_checks -path_delay min -group_path_count 100 -format json > {folder}/hold.json

# HOLD GATE RELEASE
report_checks -fall_from [get_ports tx] -fall_to [get_ports az] -format json > {folder}/az_fall.json
report_checks -fall_from [get_ports tx] -rise_to [get_ports azb] -format json > {folder}/azb_rise.json

# DESIGN RULES
# The kit's Liberty sets no fanout limit, and a fanout check without one crashes OpenROAD.
report_check_types -max_slew -max_capacitance -violators -format end > {folder}/design_rules.rpt
"""


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


# FLOW REPORTS
def liberty_by_corner(log):
    found = {}
    for corner, path in LIBERTY.findall(log):
        if corner in found:
            fail(f"corner {corner} reads more than one Liberty file")
        found[corner] = path
    if sorted(found) != ["fast", "slow"]:
        fail(f"the flow read corners {sorted(found)}, not slow and fast")
    return found


def metric_count(metrics, key):
    try:
        value = json.loads(metrics)[key]
    except (ValueError, KeyError, TypeError):
        fail(f"no {key} in the flow's metrics")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        fail(f"{key} is {value!r}, not a count")
    return value


def route_violations(metrics):
    return (metric_count(metrics, "detailedroute__route__drc_errors"),
            metric_count(metrics, "detailedroute__antenna__violating__nets"))


def drc_items(lyrdb):
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        fail(f"the DRC database does not parse ({error})")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        fail("the DRC database has no item list")
    return len(items.findall("item"))


# TIMING REPORTS
def checks(report):
    try:
        found = json.loads(report)["checks"]
    except (ValueError, KeyError, TypeError):
        fail("a timing report does not parse")
    if not isinstance(found, list) or not found:
        fail("a timing report has no paths")
    return found


def seconds_to_ns(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{value!r} is not a time")
    return value * 1e9


def worst_slack_ns(report):
    found = checks(report)
    ends = {check.get("endpoint") for check in found}
    missing = [name for name in OUTPUTS if name not in ends]
    if missing:
        fail(f"no timed path ends at {', '.join(missing)}")
    return min(seconds_to_ns(check.get("slack")) for check in found)


def arrival_after_start_ns(report, start, end):
    found = checks(report)
    if len(found) != 1:
        fail(f"{len(found)} paths from {start} to {end}")
    check = found[0]
    if check.get("startpoint") != start or check.get("endpoint") != end:
        fail(f"the path runs from {check.get('startpoint')} to {check.get('endpoint')}, not {start} to {end}")
    points = check.get("source_path")
    if not isinstance(points, list) or not points or points[0].get("pin") != start:
        fail(f"the path to {end} does not begin at {start}")
    return seconds_to_ns(check.get("data_arrival_time")) - seconds_to_ns(points[0].get("arrival"))


def design_rule_violations(report):
    count = 0
    for line in report.splitlines():
        line = line.strip()
        if not line or line in RULE_TITLES or RULE_HEADER.match(line) or set(line) == {"-"}:
            continue
        row = RULE_ROW.match(line)
        if not row:
            fail(f"unread line in the design rule report: {line}")
        count += row.group(1) == "VIOLATED"
    return count


def check_annotation(log):
    found = {kind: int(count) for count, kind in ANNOTATION.findall(log)}
    if sorted(found) != ["partially unannotated", "unannotated"]:
        fail("the parasitic annotation was not reported")
    if any(found.values()):
        fail(f"drivers without parasitics: {found}")


def release_skew_ns(arrivals):
    if not arrivals:
        fail("no corner gave release arrivals")
    return max(abs(azb_rise - az_fall) for az_fall, azb_rise in arrivals.values())


# ROUTED AGAINST SIMULATED
# Every SPICE bench simulates build/ctrl/nilecho_ctrl.v, made by make ctrl from its own run
# of this flow, so the two runs must give the same cells.
def kit_cells(verilog):
    found = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", verilog, re.M)
    if not found:
        fail("a netlist has no kit cells")
    return set(found)


def netlist_changes(routed, simulated):
    return len(kit_cells(routed) ^ kit_cells(simulated))


# CORNER RUN
def corner_timing(corner, liberty, results, folder):
    os.makedirs(folder)
    script = os.path.join(folder, "sta.tcl")
    constraints = os.path.abspath("flow/constraint.sdc")
    with open(script, "w") as handle:
        handle.write(STA.format(liberty=liberty, results=results, folder=folder, sdc=constraints))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                         capture_output=True, text=True)
    with open(os.path.join(folder, "sta.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"OpenSTA at the {corner} corner exited with {run.returncode}")
    check_annotation(run.stdout)

    def report(name):
        return read(os.path.join(folder, name))

    return {
        "setup": worst_slack_ns(report("setup.json")),
        "hold": worst_slack_ns(report("hold.json")),
        "az_fall": arrival_after_start_ns(report("az_fall.json"), "tx", "az"),
        "azb_rise": arrival_after_start_ns(report("azb_rise.json"), "tx", "azb"),
        "design_rules": design_rule_violations(report("design_rules.rpt")),
    }


def main():
    work = os.path.join(os.environ["SIGNOFF_DIR"], "flow")
    shutil.rmtree(work, ignore_errors=True)

    # FLOW
    run = subprocess.run(["flow/run.sh", work], capture_output=True, text=True)
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "flow.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write("\n".join((run.stdout + run.stderr).splitlines()[-20:]) + "\n")
        fail(f"flow/run.sh exited with {run.returncode}")

    results = os.path.join(work, "results", DESIGN_PATH)
    logs = os.path.join(work, "logs", DESIGN_PATH)
    reports = os.path.join(work, "reports", DESIGN_PATH)
    route_drc, antenna = route_violations(read(os.path.join(logs, "5_2_route.json")))
    gds_drc = drc_items(read(os.path.join(reports, "6_drc.lyrdb")))
    liberty = liberty_by_corner(read(os.path.join(logs, "6_report.log")))

    # STATIC TIMING
    timing = {corner: corner_timing(corner, path, results, os.path.join(work, f"sta_{corner}"))
              for corner, path in sorted(liberty.items())}
    design_rules = sum(figures["design_rules"] for figures in timing.values())
    arrivals = {corner: (figures["az_fall"], figures["azb_rise"]) for corner, figures in timing.items()}

    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {antenna}")
    print(f"gds_drc = {gds_drc}")
    print(f"design_rules = {design_rules}")
    print(f"violations = {route_drc + antenna + gds_drc + design_rules}")
    print(f"setup_slack_ns = {timing['slow']['setup']:.4f}")
    print(f"hold_slack_ns = {timing['fast']['hold']:.4f}")
    for corner in ("slow", "fast"):
        print(f"az_fall_{corner}_ns = {timing[corner]['az_fall']:.4f}")
        print(f"azb_rise_{corner}_ns = {timing[corner]['azb_rise']:.4f}")
    print(f"release_skew_ns = {release_skew_ns(arrivals):.4f}")
    print(f"netlist_changes = {netlist_changes(read(os.path.join(results, '6_final.v')), read(SIMULATED))}")


if __name__ == "__main__":
    main()
