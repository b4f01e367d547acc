import os

import numpy as np
import pytest

from stress import Device, held, in_parallel, leaf_devices, ranked, read_raw, read_text, subcircuits

TWO_LEVELS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "stress_two_levels.sp")
PINS = {"inp": "inp", "out": "out", "vdd": "vdd", "vss": "0"}


def steps(*points):
    """time and volts from (ns, volts) pairs"""
    time, volts = zip(*points)
    return np.array(time) * 1e-9, np.array(volts, dtype=float)


def write_raw(path, names, columns, points=None):
    rows = np.column_stack(columns)
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(rows.astype("<f8").tobytes())


# WINDOWED MEASUREMENT
def test_voltage_held_25ns_counts_at_its_value():
    volts, start = held(*steps((0, 0.3), (100, 0.3), (100.5, 2.5), (125.5, 2.5), (126, 0.3), (300, 0.3)))
    assert volts == pytest.approx(2.5)
    assert 100.5e-9 <= start <= 105.5e-9


def test_short_spike_does_not_count():
    volts, _ = held(*steps((0, 1), (100, 1), (100.1, 30), (105, 30), (105.1, 1), (300, 1)))
    assert volts == pytest.approx(1)


def test_hold_of_exactly_the_window_over_uneven_steps():
    volts, _ = held(*steps((0, 0), (50, 0), (60, 2), (61.3, 2), (67.9, 2), (75.05, 2), (80, 2), (90, 0), (95, 0)))
    assert volts == pytest.approx(2, abs=1e-6)
    shorter, _ = held(*steps((0, 0), (50, 0), (60, 2), (61.3, 2), (67.9, 2), (79, 2), (90, 0), (95, 0)))
    assert shorter < 1.9


def test_sign_does_not_matter():
    time, volts = steps((0, 0.3), (100, 0.3), (100.5, 2.5), (125.5, 2.5), (126, 0.3), (300, 0.3))
    assert held(time, -volts)[0] == pytest.approx(held(time, volts)[0])


# WORST DEVICE
def two_devices():
    time = np.array([0, 100, 100.5, 130, 130.5, 300]) * 1e-9
    vectors = {"a": np.zeros(6), "b": np.array([0, 0, 2.4, 2.4, 0, 0]), "c": np.array([0, 0, -1.5, -1.5, 0, 0])}
    first = Device("xdut.x1.xm1", "leaf_a", ("a", "b", "a", None))
    second = Device("xdut.x2.xm1", "leaf_b", (None, None, "c", "a"))
    return time, vectors, first, second


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_in_either_order(order):
    time, vectors, first, second = two_devices()
    worst = ranked([first, second][::order], [("24 dB", time, vectors)])
    assert [stress.device for stress in worst] == [first, second]
    assert worst[0].volts == pytest.approx(2.4)
    assert worst[0].pair == "gate-drain"
    assert worst[1].volts == pytest.approx(1.5)
    assert worst[1].pair == "gate-source"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_device_when_the_values_swap(order):
    time, vectors, first, second = two_devices()
    vectors["c"] = 2.5 * vectors["c"]
    worst = ranked([first, second][::order], [("24 dB", time, vectors)])
    assert [stress.device for stress in worst] == [second, first]
    assert worst[0].volts == pytest.approx(3.75)


def test_worst_case_is_kept():
    time, vectors, first, second = two_devices()
    higher = dict(vectors, b=1.5 * vectors["b"])
    worst = ranked([first], [("24 dB", time, vectors), ("6 dB", time, higher), ("-12 dB", time, vectors)])
    assert (worst[0].case, worst[0].volts) == ("6 dB", pytest.approx(3.6))


def test_fingers_are_listed_once():
    time, vectors, _, second = two_devices()
    finger = Device("xdut.x1.xm1", "leaf_a", ("a", "b", "c", None))
    flipped = Device("xdut.x1.xm2", "leaf_a", ("c", "b", "a", None))
    groups = in_parallel(ranked([finger, second, flipped], [("24 dB", time, vectors)]))
    assert [[stress.device for stress in group] for group in groups] == [[finger, flipped], [second]]
    assert groups[0][0].volts == pytest.approx(3.9)


def test_missing_node_fails():
    time, vectors, first, second = two_devices()
    del vectors["c"]
    with pytest.raises(SystemExit):
        ranked([first, second], [("24 dB", time, vectors)])


# NETLIST
def test_parser_maps_every_terminal_to_its_vector():
    cells = subcircuits(read_text(TWO_LEVELS))
    devices = leaf_devices(cells, "top", "xdut", PINS, ("leaf_a", "leaf_b"))
    assert devices == [
        Device("xdut.xa.xm1", "leaf_a", ("out", "inp", None, None)),
        Device("xdut.xa.xm2", "leaf_a", ("out", "xdut.en", "vdd", "vdd")),
        Device("xdut.xa.xm3", "leaf_a", ("xdut.xa.mid", "inp", "out", "xdut.xa.well")),
        Device("xdut.xb.xm1", "leaf_b", ("vdd", "out", None, None)),
    ]


def test_leaf_not_instantiated_fails():
    cells = subcircuits(read_text(TWO_LEVELS))
    with pytest.raises(SystemExit):
        leaf_devices(cells, "top", "xdut", PINS, ("leaf_a", "leaf_c"))


def test_undefined_cell_fails():
    cells = subcircuits(".subckt top a vss\nXq a vss leaf_q\n.ends\n")
    with pytest.raises(SystemExit):
        leaf_devices(cells, "top", "xdut", {"a": "a", "vss": "0"}, ())


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_text(str(tmp_path / "cells.spice"))


# RAW FILES
def test_raw_file_reads_back(tmp_path):
    path = str(tmp_path / "run.raw")
    write_raw(path, ["time", "v(xdut.xin.lim)", "v(inp)"], [np.array([0, 1e-9, 2e-9]), np.array([0, -0.5, -1]), np.ones(3)])
    time, vectors = read_raw(path)
    assert list(time) == [0, 1e-9, 2e-9]
    assert sorted(vectors) == ["inp", "xdut.xin.lim"]
    assert list(vectors["xdut.xin.lim"]) == [0, -0.5, -1]


def test_garbled_raw_file_fails(tmp_path):
    path = str(tmp_path / "run.raw")
    write_raw(path, ["time", "v(inp)"], [np.array([0, 1e-9, 2e-9]), np.ones(3)], points=4)
    with pytest.raises(SystemExit):
        read_raw(path)
    with open(path, "wb") as handle:
        handle.write(b"Title: test\n\x00\x17garbage")
    with pytest.raises(SystemExit):
        read_raw(path)


def test_empty_or_missing_raw_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"")
    with pytest.raises(SystemExit):
        read_raw(str(path))
    with pytest.raises(SystemExit):
        read_raw(str(tmp_path / "absent.raw"))
