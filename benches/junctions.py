import os
import re
import subprocess
import sys

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
BENCH = "benches/droop.sp"
KIT_CELLS = "{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^droop_mv[ \t]*=[ \t]*(\S+)[ \t]*$", re.M)


def fail(message):
    sys.exit(f"junctions: {message}")


# SHORTED DEVICES
# Magic's extraction puts the whole net's diffusion on one terminal of a device whose
# drain and source share a net, while every other device on that net keeps its own.
# Such a terminal gets the device's own share back, taken from its other terminal.
def own_junctions(netlist):
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(model in words for model in MOS) and words[1] == words[3]:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            missing = [name for name in ("ad", "pd", "as", "ps") if name not in values]
            if missing:
                fail(f"{words[0]} has no {', '.join(missing)}")
            line = re.sub(r"\bas=\S+", f"as={values['ad']}", line)
            line = re.sub(r"\bps=\S+", f"ps={values['pd']}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


# DROOP DECK
# The droop bench as it stands, less its title, with its own files found from any folder.
def deck_body(bench, root):
    body = bench.splitlines()[1:]
    if not any(line.lower().startswith(".control") for line in body):
        fail(f"{BENCH} has no control block")
    body = [re.sub(r"^\.include (cells|benches)/", rf".include {root}/\1/", line, flags=re.I) for line in body]
    return "\n".join(body) + "\n"


def droop_figure(log):
    found = FIGURE.findall(log)
    if len(found) != 1:
        fail(f"the droop run printed {len(found)} droop_mv lines")
    return float(found[0])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = own_junctions(handle.read())
    with open(BENCH) as handle:
        body = deck_body(handle.read(), os.getcwd())

    cells = os.path.join(folder, "cells_own_junctions.spice")
    with open(cells, "w") as handle:
        handle.write(netlist)
    deck = os.path.join(folder, "droop_own_junctions.sp")
    with open(deck, "w") as handle:
        handle.write("Nilecho droop with each junction counted once\n")
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n.include {cells}\n")
        handle.write(f".include {KIT_CELLS.format(root=os.environ['PDK_ROOT'])}\n")
        handle.write(body)

    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "droop_own_junctions.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}")
    print(f"droop_mv = {droop_figure(run.stdout):.4f}")


if __name__ == "__main__":
    main()
