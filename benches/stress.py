import collections
import os
import re
import subprocess
import sys

import numpy as np

TOP = "nilecho_lna"
LEAVES = ("nilecho_ota", "nilecho_fbarray", "nilecho_input", "nilecho_aux", "nilecho_bias", "nilecho_vref")
MOS = re.compile(r"sky130_fd_pr__\w*fet_01v8\w*")
GROUND = ("0", "gnd")
KIT_CELLS = "{root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SHOWN = 15                          # devices listed with the figure

# gain case, raw file tag, gain1 and gain0 levels
CASES = (("24 dB", "24db", 1, 1), ("6 dB", "6db", 0, 1), ("-12 dB", "m12db", 0, 0))
STOP = 27e-6
RUN = f"tran 1n {STOP * 1e6:g}u 0 4n"    # five steps or more in every window

# Excursions of a few ns, such as the charge split at a switch edge or a well node without
# its junction, do not wear an oxide. A voltage counts only as far as it is held for WINDOW.
WINDOW = 20e-9
GRID = 0.5e-9
PAIRS = (("gate-drain", 0), ("gate-source", 2), ("gate-body", 3))
PROBLEM = re.compile(r"(?im)^\s*(error|fatal)\b.*$|^.*(simulation\(s\) aborted|timestep too small|"
                     r"is not a valid .* line, ignored|undefined parameter|too (few|many) parameters for subcircuit).*$")

Device = collections.namedtuple("Device", "name cell nodes")      # nodes: drain, gate, source, body
Stress = collections.namedtuple("Stress", "volts device pair case start")

# The top level's pins and the deck nets that drive them. vss is the deck's ground.
PINS = {"inp": "inp", "out": "out", "vref": "vref", "tx": "tx", "en": "en",
        "gain1": "gain1", "gain0": "gain0", "vdd": "vdd", "vss": "0"}

STIMULUS = """
* SUPPLIES AND PINS
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en_edge 0 pwl(0 0 1u 0 1.001u {vdd})
* tx rises again at 22 us to show the isolated wells through a second transmit.
Vtx tx_edge 0 pwl(0 0 2u 0 2.001u {vdd} 9u {vdd} 9.001u 0 22u 0 22.001u {vdd} 25u {vdd} 25.001u 0)
Vg1 gain1_edge 0 {vdd}
Vg0 gain0_edge 0 {vdd}
Xen en_edge en vdrv 0 bench_drive
Xtx tx_edge tx vdrv 0 bench_drive
Xg1 gain1_edge gain1 vdrv 0 bench_drive
Xg0 gain0_edge gain0 vdrv 0 bench_drive

* SOURCE AND LOAD
* The settle_burst bench's burst late in the first transmit (0.9 V at the pin), then
* the droop_large bench's 1 V open-circuit echo in receive.
.param burst_amplitude = 1.05
.param echo_amplitude = 1
Bburst src echo v = (time >= 6u && time < 7u) ? burst_amplitude * sin(2 * pi * 5e6 * (time - 6u)) : 0
Becho echo 0 v = (time >= 12u && time < 14u) ? echo_amplitude * sin(2 * pi * 5e6 * (time - 12u)) : 0
Xtd src inp bench_transducer
CL out 0 0.5p
"""


def fail(message):
    sys.exit(f"stress: {message}")


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")


# NETLIST
def subcircuits(text):
    """{name: (ports, element lines as word lists)}, keeping the first definition as ngspice does"""
    lines = []
    for line in text.lower().splitlines():
        line = re.sub(r"\s\$.*", "", line).strip()
        line = re.sub(r"\s*=\s*", "=", line)
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    found, body = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            body = []
            found.setdefault(words[1], (ports, body))
        elif words[0] == ".ends":
            body = None
        elif body is not None and not words[0].startswith("."):
            body.append(words)
    return found


def leaf_devices(cells, top, instance, pins, leaves=LEAVES):
    """every 1.8 V MOS inside the leaves under top, with the vector name of each terminal"""
    if top not in cells:
        fail(f"no netlist defines {top}")
    devices, reached = [], set()

    def walk(cell, path, nets, leaf):
        def node(net):
            if net in nets:
                return nets[net]
            return None if net in GROUND else f"{path}.{net}"

        for words in cells[cell][1]:
            name, nodes = words[0], [word for word in words[1:] if "=" not in word]
            if name[0] not in "mx":
                continue
            model, nodes, inner = nodes[-1], nodes[:-1], f"{path}.{name}"
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nodes):
                    fail(f"{inner} gives {model} {len(nodes)} nodes for its {len(ports)} ports")
                inside = leaf or (model if model in leaves else None)
                reached.add(inside)
                walk(model, inner, dict(zip(ports, map(node, nodes))), inside)
            elif MOS.fullmatch(model):
                if len(nodes) != 4:
                    fail(f"{inner} has {len(nodes)} terminals, not 4")
                if leaf:
                    devices.append(Device(inner, leaf, tuple(map(node, nodes))))
            elif model.startswith("sky130_fd_sc_"):
                continue                                # the control's kit cells, which run from vdd to vss
            elif not model.startswith("sky130_fd_pr__"):
                fail(f"{inner} is a {model}, which no netlist defines")

    walk(top, instance, {port: None if net in GROUND else net for port, net in pins.items()}, None)
    missing = [leaf for leaf in leaves if leaf not in reached]
    if missing:
        fail(f"{top} does not instantiate {', '.join(missing)}")
    if not devices:
        fail(f"no 1.8 V MOS was found under {top}")
    return devices


# DECK
def deck(ports, devices, paths, vdd):
    unknown = [port for port in ports if port not in PINS]
    absent = [pin for pin in PINS if pin not in ports]
    if unknown or absent:
        fail(f"{TOP} has the pins {' '.join(ports)}, and the bench drives {' '.join(PINS)}")

    nodes = sorted({node for device in devices for node in device.nodes if node})
    lines = ["Nilecho stress: gate oxide voltages held 20 ns through a burst, an echo and a second transmit"]
    lines += [f".include {path}" for path in paths]
    lines += [STIMULUS, f"Xdut {' '.join(PINS[port] for port in ports)} {TOP}", "", ".control", "set filetype=binary"]

    # The gain pins are saved too, so that each raw file shows which case it holds.
    lines.append("save gain1 gain0")
    lines += ["save " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)]
    for _, tag, gain1, gain0 in CASES:
        lines += [f"alter vg1 dc = {gain1 * vdd}", f"alter vg0 dc = {gain0 * vdd}", RUN, f"write stress_{tag}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


# RAW FILES
def read_raw(path):
    """time and {node: volts} from a binary raw file that ngspice wrote"""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        fail(f"can't read {path}: {error.strerror}")
    start = data.find(b"Binary:\n")
    if start < 0:
        fail(f"{path} has no binary section")

    fields, names = {}, []
    header = data[:start].decode("ascii", "replace").splitlines()
    for k, line in enumerate(header):
        if line == "Variables:":
            names = [entry.split() for entry in header[k + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        fail(f"{path} does not give its number of vectors and points")
    if not fields.get("Flags", "").startswith("real") or len(names) != count or count < 2 or points < 2:
        fail(f"{path} is not a real transient plot of {count} vectors")
    if len(data) - start - 8 != 8 * count * points:
        fail(f"{path} holds {len(data) - start - 8} bytes of data, not {8 * count * points}")

    table = np.frombuffer(data, "<f8", offset=start + 8).reshape(points, count)
    if not np.all(np.isfinite(table)):
        fail(f"{path} holds a value that is not a number")
    time = table[:, 0]
    if names[0][1] != "time" or time[0] != 0 or np.any(np.diff(time) < 0):
        fail(f"{path} has no rising time vector")
    volts = {re.sub(r"^v\((.*)\)$", r"\1", entry[1].lower()): table[:, k] for k, entry in enumerate(names) if k}
    return time, volts


# MEASUREMENT
def window_minimum(values, count):
    """the smallest of each count consecutive values"""
    lows, span = values, 1
    while 2 * span <= count:
        lows = np.minimum(lows[:-span], lows[span:])
        span *= 2
    if span < count:
        lows = np.minimum(lows[:len(lows) - (count - span)], lows[count - span:])
    return lows


def uniform(time):
    return time[0] + GRID * np.arange(int((time[-1] - time[0]) / GRID + 1e-6) + 1)


def peak(grid, magnitude):
    """the largest magnitude held across a whole window, and where that window starts"""
    lows = window_minimum(magnitude, int(round(WINDOW / GRID)) + 1)
    if not len(lows):
        fail("the run is shorter than the window")
    k = int(np.argmax(lows))
    return float(lows[k]), float(grid[k])


def held(time, volts):
    grid = uniform(time)
    return peak(grid, np.abs(np.interp(grid, time, volts)))


def stresses(devices, time, vectors, case):
    """each device's worst terminal pair in one run"""
    missing = {node: device.name for device in devices for node in device.nodes if node and node not in vectors}
    if missing:
        listed = ", ".join(f"{node} ({name})" for node, name in list(missing.items())[:4])
        fail(f"{len(missing)} nodes have no vector in the {case} run: {listed}")

    grid = uniform(time)
    levels, pairs, found = {None: np.zeros(len(grid))}, {}, []
    for device in devices:
        gate = device.nodes[1]
        for node in device.nodes:
            if node not in levels:
                levels[node] = np.interp(grid, time, vectors[node])
        worst = None
        for pair, k in PAIRS:
            key = frozenset((gate, device.nodes[k]))
            if key not in pairs:
                pairs[key] = peak(grid, np.abs(levels[gate] - levels[device.nodes[k]]))
            volts, start = pairs[key]
            if worst is None or volts > worst.volts:
                worst = Stress(volts, device, pair, case, start)
        found.append(worst)
    return found


def ranked(devices, runs):
    """each device's worst over every run, worst first"""
    worst = {}
    for case, time, vectors in runs:
        for stress in stresses(devices, time, vectors, case):
            name = stress.device.name
            if name not in worst or stress.volts > worst[name].volts:
                worst[name] = stress
    return sorted(worst.values(), key=lambda stress: -stress.volts)


# RUN
def runs(folder, vdd):
    for case, tag, gain1, gain0 in CASES:
        time, vectors = read_raw(os.path.join(folder, f"stress_{tag}.raw"))
        if time[-1] < STOP * (1 - 1e-6):
            fail(f"the {case} run stops at {time[-1] * 1e6:.3f} us")
        for pin, level in (("gain1", gain1), ("gain0", gain0)):
            if pin not in vectors or (vectors[pin][-1] > vdd / 2) != bool(level):
                fail(f"the {case} run does not hold {pin} at {level}")
        yield case, time, vectors


def in_parallel(worst):
    """the ranked devices in groups on the same four nodes, such as the fingers of an extracted device"""
    groups = {}
    for stress in worst:
        drain, gate, source, body = stress.device.nodes
        groups.setdefault((stress.device.cell, gate, body, frozenset((drain, source))), []).append(stress)
    return list(groups.values())


def describe(group):
    stress = group[0]
    nodes = " ".join(f"{terminal} {node or '0'}" for terminal, node in zip("dgsb", stress.device.nodes))
    others = f", {len(group) - 1} more in parallel" if len(group) > 1 else ""
    return (f"{stress.volts:.3f} V {stress.device.name} {stress.pair} at {stress.case}, "
            f"held from {stress.start * 1e6:.3f} us ({nodes}{others})")


def main():
    root, folder = os.getcwd(), os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist, top = os.environ["SIGNOFF_NETLIST"], os.path.join(root, "cells", f"{TOP}.sp")
    paths = [os.environ["SIGNOFF_HEADER"], netlist, KIT_CELLS.format(root=os.environ["PDK_ROOT"]), top,
             os.path.join(root, "benches", "bench_parts.sp")]
    for path in paths:
        if not os.path.isfile(path):
            fail(f"{path} is missing")

    cells = subcircuits(read_text(netlist) + "\n" + read_text(top))
    devices = leaf_devices(cells, TOP, "xdut", PINS)
    text = deck(cells[TOP][0], devices, paths, vdd)
    for _, tag, _, _ in CASES:
        if os.path.exists(os.path.join(folder, f"stress_{tag}.raw")):
            os.remove(os.path.join(folder, f"stress_{tag}.raw"))
    with open(os.path.join(folder, "stress.sp"), "w") as handle:
        handle.write(text)

    run = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "stress.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"ngspice exited with {run.returncode}")
    problem = PROBLEM.search(run.stdout + run.stderr)
    if problem:
        fail(f"ngspice printed '{problem[0].strip()}'")

    groups = in_parallel(ranked(devices, runs(folder, vdd)))
    print(f"oxide_v = {groups[0][0].volts:.4f}")
    print(f"worst {describe(groups[0])}")
    for group in groups[1:SHOWN]:
        print(f"next {describe(group)}")
    for leaf in LEAVES:
        own = [group for group in groups if group[0].device.cell == leaf]
        if own:
            print(f"cell {leaf} {describe(own[0])}")


if __name__ == "__main__":
    main()
