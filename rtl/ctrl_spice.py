import argparse
import json
import re
import sys

TOP = "nilecho_ctrl"
INPUTS = ["en", "tx", "gain1", "gain0"]
OUTPUTS = ["az", "azb", "ga", "gab", "gb", "gbb", "pd", "pdb"]
SUPPLIES = ["vdd", "vss"]
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def fail(message):
    sys.exit(f"ctrl_spice: {message}")


def kit_port_orders(path):
    orders = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
            if match:
                orders[match.group(1)] = match.group(2).split()
    return orders


def port_bits(module):
    # Bus bits become one port each, gain[1] as gain1.
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            pin = name if len(bits) == 1 else f"{name}{index}"
            names[pin] = (port["direction"], bit)
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="kit standard-cell SPICE library")
    parser.add_argument("output")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        module = json.load(handle)["modules"][TOP]
    orders = kit_port_orders(args.kit_spice)

    # PORTS
    pins = port_bits(module)
    if sorted(pins) != sorted(INPUTS + OUTPUTS):
        fail(f"ports {sorted(pins)} differ from the fixed port list")
    for pin in INPUTS:
        if pins[pin][0] != "input":
            fail(f"{pin} is not an input")
    for pin in OUTPUTS:
        if pins[pin][0] != "output":
            fail(f"{pin} is not an output")

    net_of_bit = {}
    for pin in INPUTS + OUTPUTS:
        bit = pins[pin][1]
        if not isinstance(bit, int):
            fail(f"{pin} is tied to constant {bit}")
        if bit in net_of_bit:
            fail(f"{pin} is the same net as {net_of_bit[bit]}")
        net_of_bit[bit] = pin

    def net(bit):
        if not isinstance(bit, int):
            fail(f"constant {bit} on a cell pin")
        if bit not in net_of_bit:
            net_of_bit[bit] = f"n{bit}"
        return net_of_bit[bit]

    # INSTANCES
    lines = []
    drivers = {}
    for index, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in orders:
            fail(f"{kind} is not in the kit SPICE library")
        nodes = []
        for pin in orders[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in cell["connections"]:
                fail(f"{kind} pin {pin} is not connected")
            (bit,) = cell["connections"][pin]
            nodes.append(net(bit))
            if cell["port_directions"][pin] == "output":
                drivers.setdefault(bit, []).append(index)
        lines.append(f"x{index} {' '.join(nodes)} {kind}")

    # DRIVERS
    for pin in OUTPUTS:
        count = len(drivers.get(pins[pin][1], []))
        if count != 1:
            fail(f"{pin} has {count} drivers")
    for pin in INPUTS:
        if pins[pin][1] in drivers:
            fail(f"input {pin} is driven by a cell")

    with open(args.output, "w") as handle:
        handle.write(f".subckt {TOP} {' '.join(INPUTS + OUTPUTS + SUPPLIES)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {TOP}\n")


if __name__ == "__main__":
    main()
