import os

import pytest

import logic

NETLIST = """module nilecho_ctrl(en, tx, gain, az, azb);
  sky130_fd_sc_hd__nand2b_2 _6_ (
    .A_N(tx),
    .B(en),
    .Y(az)
  );
  sky130_fd_sc_hd__xor2_2 _7_ (
    .A(gain[0]),
    .B(gain[1]),
    .X(azb)
  );
endmodule
"""

MODELS = """module sky130_fd_sc_hd__nand2b_2 (
    Y   ,
    A_N ,
    B   ,
    VPWR
);
    output Y   ;
    input  VPWR;
    not not0 (not0_out , B              );
specify
(A_N +=> Y) = (0:0:0,0:0:0);
(B -=> Y) = (0:0:0,0:0:0);
endspecify
endmodule
module sky130_fd_sc_hd__xor2_2 (
    X   ,
    A   ,
    B
);
specify
if ((!B)) (A +=> X ) = (0:0:0,0:0:0);
if ((B)) (A -=> X ) = (0:0:0,0:0:0);
if ((!A)) (B +=> X ) = (0:0:0,0:0:0);
if ((A)) (B -=> X ) = (0:0:0,0:0:0);
endspecify
endmodule
module sky130_fd_sc_hd__lpflow_bleeder_1 (
    SHORT
);
specify
(SHORT => VPWR) = (0:0:0,0:0:0,0:0:0,0:0:0,0:0:0,0:0:0);
endspecify
endmodule
"""


# SUMMARY LINES
def test_summary_gives_steps_and_count():
    log = "delays from unit.sdf\nFAIL at 146 ns, pins 1101: az moved 2 times\nnilecho_ctrl_tb steps = 496 failures = 3\n"
    assert logic.summary(log, "nilecho_ctrl_tb", "failures") == (496, 3)
    assert logic.summary("nilecho_ctrl_reset_tb steps = 105 x_outputs = 12\n",
                         "nilecho_ctrl_reset_tb", "x_outputs") == (105, 12)


@pytest.mark.parametrize("log", [
    "",
    "nilecho_ctrl_tb steps = 496\n",
    "nilecho_ctrl_tb steps = 496 failures = x\n",
    "nilecho_ctrl_tb steps = 496 failures=0\n",
    "nilecho_ctrl_tb steps = 496 x_outputs = 0\n",
    "nilecho_ctrl_tb steps = 0 failures = 0\n",
    "nilecho_ctrl_tb steps = 496 failures = 0\nnilecho_ctrl_tb steps = 496 failures = 0\n",
])
def test_missing_or_garbled_summary_fails(log):
    with pytest.raises(SystemExit):
        logic.summary(log, "nilecho_ctrl_tb", "failures")


def test_totals_add_every_run_in_either_order():
    results = [("failures", 2), ("x_outputs", 0), ("failures", 5), ("x_outputs", 1)]
    assert logic.totals(results) == {"failures": 7, "x_outputs": 1}
    assert logic.totals(results[::-1]) == {"failures": 7, "x_outputs": 1}


def test_totals_without_a_figure_fail():
    with pytest.raises(SystemExit):
        logic.totals([("failures", 0)])


# DELAY ANNOTATION
def test_instances_are_read_from_the_netlist():
    assert logic.instances(NETLIST) == [("sky130_fd_sc_hd__nand2b_2", "_6_"), ("sky130_fd_sc_hd__xor2_2", "_7_")]


def test_escaped_instance_name_fails():
    with pytest.raises(SystemExit):
        logic.instances("  sky130_fd_sc_hd__inv_2 \\gain[0]_inv  (\n")


def test_timing_paths_follow_the_specify_block():
    assert logic.timing_paths(MODELS, "sky130_fd_sc_hd__nand2b_2") == [("A_N", "Y"), ("B", "Y")]
    assert logic.timing_paths(MODELS, "sky130_fd_sc_hd__xor2_2") == [("A", "X"), ("B", "X")]


@pytest.mark.parametrize("cell", ["sky130_fd_sc_hd__lpflow_bleeder_1", "sky130_fd_sc_hd__nand2b_4"])
def test_cell_without_timing_paths_fails(cell):
    with pytest.raises(SystemExit):
        logic.timing_paths(MODELS, cell)


def test_sdf_puts_rise_before_fall():
    cells = logic.instances(NETLIST)
    paths = {cell: logic.timing_paths(MODELS, cell) for cell, _ in cells}
    text = logic.sdf(cells, paths, 2, 1)
    assert '(CELL (CELLTYPE "sky130_fd_sc_hd__nand2b_2") (INSTANCE _6_) ' \
           '(DELAY (ABSOLUTE (IOPATH A_N Y (2) (1)) (IOPATH B Y (2) (1)))))' in text
    assert text.count("IOPATH") == 4
    assert text.count("(") == text.count(")")


# INPUTS
def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "nilecho_ctrl.sv").write_text("module nilecho_ctrl; endmodule\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert "make ctrl" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_netlist_older_than_rtl_fails(tmp_path, monkeypatch):
    for folder in ("rtl", "flow", "build/ctrl"):
        (tmp_path / folder).mkdir(parents=True)
    netlist = tmp_path / "build" / "ctrl" / "nilecho_ctrl.v"
    netlist.write_text(NETLIST)
    (tmp_path / "rtl" / "nilecho_ctrl.sv").write_text("module nilecho_ctrl; endmodule\n")
    (tmp_path / "rtl" / "synth.tcl").write_text("yosys synth\n")
    (tmp_path / "flow" / "config.mk").write_text("export PLATFORM = sky130hd\n")
    (tmp_path / "flow" / "constraint.sdc").write_text("current_design nilecho_ctrl\n")
    os.utime(netlist, (1, 1))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        logic.main()
    assert "older" in str(stop.value.code)


def test_crashed_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic.run(["false"], str(tmp_path), "crash.log")
    assert (tmp_path / "crash.log").exists()
    with pytest.raises(SystemExit):
        logic.run(["missing-simulator"], str(tmp_path), "missing.log")


def test_failed_annotation_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic.run(["echo", "SDF ERROR: unit.sdf:5: Unable to find _9_ in scope"], str(tmp_path), "annotate.log")
    assert "summary" in logic.run(["echo", "summary"], str(tmp_path), "clean.log")
