import os
import re
import subprocess
import sys

RTL = "rtl/nilecho_ctrl.sv"
# The routed gates, which every SPICE bench simulates too, and what they are made from.
SOURCES = ("rtl/nilecho_ctrl.sv", "rtl/synth.tcl", "flow/config.mk", "flow/constraint.sdc")
NETLIST = "build/ctrl/nilecho_ctrl.v"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
BENCHES = (("nilecho_ctrl_tb", "failures"), ("nilecho_ctrl_reset_tb", "x_outputs"))
POWER_PINS = {"VPWR", "VGND", "VPB", "VNB"}

# Rise and fall delays in ns of every cell for each gate-level run. The unequal pairs
# make each half of the hold gate open first in one run.
DELAYS = {"unit": (1, 1), "slow_rise": (2, 1), "slow_fall": (1, 2)}

# The kit's lpflow_bleeder model names a VPWR port that it lacks without power pins, so its
# guard macro is defined to leave that cell out.
KIT_DEFINES = ["-DSKY130_FD_SC_HD__LPFLOW_BLEEDER_1_V"]


def fail(message):
    sys.exit(f"logic: {message}")


# SUMMARY LINES
def summary(log, bench, figure):
    pattern = re.compile(rf"^{bench} steps = (\d+) {figure} = (\d+)$", re.M)
    found = pattern.findall(log)
    if len(found) != 1:
        fail(f"{bench} printed {len(found)} summary lines")
    steps, count = (int(value) for value in found[0])
    if steps == 0:
        fail(f"{bench} ran no steps")
    return steps, count


def totals(results):
    sums = {}
    for figure, count in results:
        sums[figure] = sums.get(figure, 0) + count
    for _, figure in BENCHES:
        if figure not in sums:
            fail(f"no run gave {figure}")
    return sums


# DELAY ANNOTATION
def instances(netlist):
    found = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(", netlist, re.M)
    for cell, name in found:
        if not re.fullmatch(r"[A-Za-z_][\w$]*", name):
            fail(f"instance {name} of {cell} needs an escaped name in SDF")
    return found


def timing_paths(models, cell):
    paths = []
    for body in re.findall(rf"^module {cell} \((.*?)^endmodule", models, re.M | re.S):
        for specify in re.findall(r"^specify$(.*?)^endspecify$", body, re.M | re.S):
            for path in re.findall(r"\(\s*(\w+)\s*[+-]?=>\s*(\w+)\s*\)", specify):
                if path not in paths and not POWER_PINS & set(path):
                    paths.append(path)
    if not paths:
        fail(f"the kit's models give {cell} no timing paths")
    return paths


def sdf(cells, paths, rise, fall):
    lines = ["(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "nilecho_ctrl")', " (TIMESCALE 1ns)"]
    for cell, name in cells:
        iopaths = " ".join(f"(IOPATH {source} {sink} ({rise}) ({fall}))" for source, sink in paths[cell])
        lines.append(f' (CELL (CELLTYPE "{cell}") (INSTANCE {name}) (DELAY (ABSOLUTE {iopaths})))')
    lines.append(")")
    return "\n".join(lines) + "\n"


# TOOL RUNS
def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not installed")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log_name}")
    if "SDF ERROR" in log or "SDF WARNING" in log:
        fail(f"the delay annotation failed, see {log_name}")
    return log


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        fail("SIGNOFF_DIR is not a folder")
    netlist_path = os.path.join(root, NETLIST)
    if not os.path.isfile(netlist_path):
        fail(f"{NETLIST} is missing, run make ctrl")
    for source in SOURCES:
        if os.path.getmtime(netlist_path) < os.path.getmtime(os.path.join(root, source)):
            fail(f"{NETLIST} is older than {source}, run make ctrl")
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], KIT_MODELS)
    kit_files = [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
    for path in kit_files:
        if not os.path.isfile(path):
            fail(f"the kit's cell models {path} are missing")

    with open(netlist_path) as handle:
        cells = instances(handle.read())
    if not cells:
        fail(f"{NETLIST} has no kit cells")
    with open(kit_files[1]) as handle:
        models = handle.read()
    paths = {cell: timing_paths(models, cell) for cell, _ in cells}
    for name, (rise, fall) in DELAYS.items():
        with open(os.path.join(folder, f"{name}.sdf"), "w") as handle:
            handle.write(sdf(cells, paths, rise, fall))

    # COMPILE AND RUN
    # The RTL runs without delays, the gate level once for each delay set.
    results = []
    for bench, figure in BENCHES:
        source = os.path.join(root, "tb", f"{bench}.sv")
        rtl_image = f"{bench}_rtl.vvp"
        gate_image = f"{bench}_gate.vvp"
        run(["iverilog", "-g2012", "-o", rtl_image, source, os.path.join(root, RTL)], folder, f"{bench}_rtl_compile.log")
        run(["iverilog", "-g2012", "-gspecify", *KIT_DEFINES, "-o", gate_image, source, netlist_path, *kit_files],
            folder, f"{bench}_gate_compile.log")

        steps = set()
        for delays in [None, *DELAYS]:
            level = f"gate_{delays}" if delays else "rtl"
            command = ["vvp", "-n", gate_image, f"+sdf={delays}.sdf"] if delays else ["vvp", "-n", rtl_image]
            log = run(command, folder, f"{bench}_{level}.log")
            if delays and f"delays from {delays}.sdf" not in log.splitlines():
                fail(f"{bench} {level} did not annotate its delays")
            count_steps, count = summary(log, bench, figure)
            steps.add(count_steps)
            results.append((figure, count))
            print(f"{bench} {level}: {count} {figure.replace('_', ' ')}", file=sys.stderr)
        if len(steps) != 1:
            fail(f"{bench} ran {sorted(steps)} steps at its different levels")

    sums = totals(results)
    for _, figure in BENCHES:
        print(f"{figure} = {sums[figure]}")


if __name__ == "__main__":
    main()
