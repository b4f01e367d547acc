import glob
import os
import tomllib

import pytest

from netlist_rules import cell_faults, logical_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.sp")))
LEAVES = [os.path.basename(path)[:-3] for path in CELLS] + ["nilecho_ctrl"]


def test_every_cell_file_is_read():
    assert len(CELLS) == 7


@pytest.mark.parametrize("path", CELLS, ids=os.path.basename)
def test_cells_hold_only_kit_devices(path):
    with open(path) as handle:
        assert cell_faults(handle.read(), LEAVES) == []


def test_ideal_parts_are_caught():
    with open(os.path.join(ROOT, "tests", "cases", "cell_with_ideal_parts.sp")) as handle:
        faults = cell_faults(handle.read())
    joined = "\n".join(faults)
    assert "XM1 has no ad, as, pd, ps" in joined
    assert "XM2" not in joined
    assert "ideal element Eamp" in joined
    assert "ideal element Rload" in joined
    assert "Cload is not marked" in joined
    assert "res_xhigh_po is not a device" in joined
    assert "unknown_cell is not a known cell" in joined
    assert len(faults) == 6


def test_limits_name_the_five_corners():
    with open(os.path.join(ROOT, "signoff", "nilecho.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert sorted(corners) == ["ff_cold", "ff_hot", "ss_cold", "ss_hot", "tt"]
    assert {corners[name]["temp"] for name in corners} == {0, 27, 85}
    assert {corners[name]["vdd"] for name in corners} == {1.62, 1.8, 1.98}


def test_leaves_listed_for_signoff_are_the_cell_files():
    with open(os.path.join(ROOT, "signoff", "nilecho.toml"), "rb") as handle:
        config = tomllib.load(handle)
    listed = set(config["library"]["cells"]) | {cell["name"] for cell in config.get("cell", [])}
    assert listed == set(LEAVES) - {"nilecho_lna"}


def test_control_netlist_holds_kit_cells_only():
    path = os.path.join(ROOT, "build", "ctrl", "nilecho_ctrl.sp")
    assert os.path.isfile(path), "run make ctrl first"
    with open(path) as handle:
        text = handle.read()
    assert text.splitlines()[0].split()[1:] == [
        "nilecho_ctrl", "en", "tx", "gain1", "gain0", "az", "azb", "ga", "gab", "gb", "gbb",
        "pd", "pdb", "vdd", "vss",
    ]
    assert cell_faults(text) == []
    instances = [line.split()[-1] for line in text.splitlines() if line.lower().startswith("x")]
    assert instances and all(name.startswith("sky130_fd_sc_hd__") for name in instances)


# BENCHES THAT WIRE THE LEAVES THEMSELVES
def leaf_instances(path, renames):
    with open(path) as handle:
        text = handle.read()
    instances = {}
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1].startswith("nilecho_") and words[-1] != "nilecho_lna":
            instances[words[-1]] = [renames.get(node, node) for node in words[1:-1]]
    return instances


@pytest.mark.parametrize("bench,renames", [
    ("stability.sp", {"ota_out": "out", "hold_in": "azo", "aux_out": "azo", "0": "vss"}),
])
def test_bench_wiring_follows_the_top_level(bench, renames):
    top = leaf_instances(os.path.join(ROOT, "cells", "nilecho_lna.sp"), {})
    copy = leaf_instances(os.path.join(ROOT, "benches", bench), renames)
    assert copy == top


def test_changed_wiring_is_seen(tmp_path):
    with open(os.path.join(ROOT, "cells", "nilecho_lna.sp")) as handle:
        text = handle.read()
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(text.replace("Xaux out vref azo", "Xaux vref out azo"))
    assert leaf_instances(str(swapped), {}) != leaf_instances(os.path.join(ROOT, "cells", "nilecho_lna.sp"), {})


# THE BENCHES' COPIES OF XRBETA
def resistor_sizes(path, names):
    with open(path) as handle:
        text = handle.read()
    sizes = {}
    for _, line in logical_lines(text):
        words = line.split()
        if words[0] in names:
            sizes[words[0]] = {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}
    return sizes


@pytest.mark.parametrize("bench, names", [
    ("startup.sp", {"Xrbeta1", "Xrbeta2", "Xrbeta3"}),
    ("bias_ripple.sp", {"Xrbeta"}),
])
def test_benches_copy_the_beta_resistor(bench, names):
    cell = resistor_sizes(os.path.join(ROOT, "cells", "nilecho_bias.sp"), {"XRbeta"})
    copies = resistor_sizes(os.path.join(ROOT, "benches", bench), names)
    assert set(copies) == names
    assert all(copy == cell["XRbeta"] for copy in copies.values())
