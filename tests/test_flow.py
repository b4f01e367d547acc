import json

import pytest

from flow import (OUTPUTS, arrival_after_start_ns, check_annotation, design_rule_violations, drc_items,
                  liberty_by_corner, netlist_changes, release_skew_ns, route_violations, worst_slack_ns)

# PATH TO AZ
# As OpenSTA wrote it for the routed block at the slow corner, less the middle points.
AZ_FALL = """{"checks": [
{
  "type": "output_delay",
  "path_group": "vclk",
  "path_type": "max",
  "startpoint": "tx",
  "endpoint": "az",
  "source_path": [
    {"instance": "", "cell": "nilecho_ctrl", "pin": "tx", "arrival": 2.000e-09, "slew": 4.207e-11},
    {"instance": "_6_", "cell": "sky130_fd_sc_hd__nand2b_2", "pin": "_6_/Y", "net": "az", "arrival": 2.734e-09},
    {"instance": "", "cell": "nilecho_ctrl", "pin": "az", "arrival": 2.736e-09, "slew": 4.765e-10}
  ],
  "data_arrival_time": 2.736e-09,
  "required_time": 8.000e-09,
  "slack": 5.264e-09
}
]
}
"""

VIOLATORS = """max slew

Pin                                    Limit    Slew   Slack
------------------------------------------------------------
_4_/Y                                   1.50    3.20   -1.70 (VIOLATED)

max capacitance

Pin                                    Limit     Cap   Slack
------------------------------------------------------------
_4_/Y                                   0.08    0.18   -0.10 (VIOLATED)
_3_/X                                   0.20    0.17    0.03 (MET)
"""

DRC_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>nilecho_ctrl</top-cell>
 <items>
  {items}
 </items>
</report-database>
"""

DRC_ITEM = "<item><category>'m1.2'</category><cell>nilecho_ctrl</cell><values><value>box</value></values></item>"

FLOW_LOG = """read_liberty -corner slow /pdk/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /pdk/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db 6_1_fill.odb
"""


def slack_report(slacks):
    return json.dumps({"checks": [{"endpoint": name, "slack": slack} for name, slack in slacks]})


# SLACK
def test_worst_slack_in_ns_in_either_order():
    slacks = [(name, 5.0e-9) for name in OUTPUTS]
    slacks[2] = ("ga", 4.138e-9)
    assert worst_slack_ns(slack_report(slacks)) == pytest.approx(4.138)
    assert worst_slack_ns(slack_report(slacks[::-1])) == pytest.approx(4.138)


def test_negative_slack_is_the_worst():
    slacks = [(name, 1.0e-9) for name in OUTPUTS] + [("az", -0.25e-9)]
    assert worst_slack_ns(slack_report(slacks)) == pytest.approx(-0.25)


def test_untimed_output_fails():
    with pytest.raises(SystemExit):
        worst_slack_ns(slack_report([(name, 5.0e-9) for name in OUTPUTS if name != "pdb"]))


@pytest.mark.parametrize("report", ["", "{\"checks\": []}", "{\"checks\": [{\"endpoint\": \"az\"", "Startpoint: tx"])
def test_garbled_slack_report_fails(report):
    with pytest.raises(SystemExit):
        worst_slack_ns(report)


def test_missing_slack_fails():
    report = json.dumps({"checks": [{"endpoint": name} for name in OUTPUTS]})
    with pytest.raises(SystemExit):
        worst_slack_ns(report)


# ARRIVALS AFTER TX FALLS
def test_arrival_counts_from_the_input_edge():
    assert arrival_after_start_ns(AZ_FALL, "tx", "az") == pytest.approx(0.736)


def test_arrival_of_another_output_fails():
    with pytest.raises(SystemExit):
        arrival_after_start_ns(AZ_FALL, "tx", "azb")
    with pytest.raises(SystemExit):
        arrival_after_start_ns(AZ_FALL, "en", "az")


def test_two_paths_fail():
    report = json.loads(AZ_FALL)
    report["checks"] *= 2
    with pytest.raises(SystemExit):
        arrival_after_start_ns(json.dumps(report), "tx", "az")


def test_skew_is_the_worst_corner_either_way_round():
    azb_first = {"slow": (0.736, 0.726), "fast": (0.90, 0.50)}
    az_first = {"slow": (0.50, 0.90), "fast": (0.230, 0.261)}
    assert release_skew_ns(azb_first) == pytest.approx(0.40)
    assert release_skew_ns(dict(reversed(list(azb_first.items())))) == pytest.approx(0.40)
    assert release_skew_ns(az_first) == pytest.approx(0.40)
    assert release_skew_ns({"slow": (0.736, 0.726), "fast": (0.230, 0.261)}) == pytest.approx(0.031)


def test_skew_without_corners_fails():
    with pytest.raises(SystemExit):
        release_skew_ns({})


# DESIGN RULES
def test_violators_are_counted():
    assert design_rule_violations(VIOLATORS) == 2
    assert design_rule_violations("") == 0


def test_garbled_design_rule_report_fails():
    with pytest.raises(SystemExit):
        design_rule_violations(VIOLATORS.replace("-0.10 (VIOLATED)", "-0.10"))
    with pytest.raises(SystemExit):
        design_rule_violations("Error: no liberty\n")


def test_gds_drc_items_are_counted():
    assert drc_items(DRC_DATABASE.format(items=DRC_ITEM * 3)) == 3
    assert drc_items(DRC_DATABASE.format(items="")) == 0


@pytest.mark.parametrize("database", ["", "<report-database><items>", "<report-database></report-database>"])
def test_garbled_drc_database_fails(database):
    with pytest.raises(SystemExit):
        drc_items(database)


def test_route_metrics():
    metrics = json.dumps({"detailedroute__route__drc_errors": 3, "detailedroute__antenna__violating__nets": 1})
    assert route_violations(metrics) == (3, 1)


@pytest.mark.parametrize("metrics", [
    "",
    json.dumps({"detailedroute__route__drc_errors": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}),
    json.dumps({"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}),
])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(SystemExit):
        route_violations(metrics)


# CORNERS AND PARASITICS
def test_liberty_of_each_corner():
    found = liberty_by_corner(FLOW_LOG)
    assert found["slow"].endswith("ss_100C_1v60.lib")
    assert found["fast"].endswith("ff_n40C_1v95.lib")


def test_missing_or_repeated_corner_fails():
    with pytest.raises(SystemExit):
        liberty_by_corner(FLOW_LOG.splitlines()[0])
    with pytest.raises(SystemExit):
        liberty_by_corner(FLOW_LOG + FLOW_LOG)


def test_annotation_must_be_complete():
    check_annotation("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(SystemExit):
        check_annotation("Found 2 unannotated drivers.\nFound 0 partially unannotated drivers.\n")
    with pytest.raises(SystemExit):
        check_annotation("Found 0 unannotated drivers.\nFound 1 partially unannotated drivers.\n")
    with pytest.raises(SystemExit):
        check_annotation("")


# ROUTED AGAINST SIMULATED
ROUTED = """module nilecho_ctrl (en, gb);
  sky130_fd_sc_hd__o21ai_4 _4_ (.A1(gain1), .Y(n14));
  sky130_fd_sc_hd__buf_16 wire1 (.A(n14), .X(gb));
endmodule
"""


def test_same_cells_give_no_change():
    assert netlist_changes(ROUTED, ROUTED) == 0


def test_resized_cell_counts_in_both_orders():
    resized = ROUTED.replace("o21ai_4", "o21ai_2")
    assert netlist_changes(ROUTED, resized) == 2
    assert netlist_changes(resized, ROUTED) == 2


def test_removed_buffer_counts_once():
    assert netlist_changes(ROUTED, ROUTED.replace("  sky130_fd_sc_hd__buf_16 wire1 (.A(n14), .X(gb));\n", "")) == 1


def test_netlist_without_cells_fails():
    with pytest.raises(SystemExit):
        netlist_changes(ROUTED, "module nilecho_ctrl; endmodule\n")
