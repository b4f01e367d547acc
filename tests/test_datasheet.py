import pytest

from datasheet import (CONFIGS, electrical_table, read_curve, read_pending, read_table, read_values, replace_block,
                       results_table, row_names, status_note, typical)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Mid-band gain | at least 22.5, at most 25.5 | 23.68 | dB | ff_hot | 23.68 | 23.74 | met on the schematic |
| Input noise | at most 12 | 10.2 | uV | ff_hot | 8.5 | 10.2 | met on the schematic |
"""

VALUES = """row,where,value,unit,netlist
droop,tt temp=85.0 vdd=1.62,7.5,mV,schematic
droop,tt temp=85.0 vdd=1.98,9.25,mV,schematic
gain,ss_hot,23.9,dB,schematic
gain,tt,23.74,dB,schematic
gain,ff_hot,23.68,dB,schematic
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_table_rows_keep_their_cells(tmp_path):
    rows = read_table(write(tmp_path, "table.md", TABLE))
    assert [row["Worst"] for row in rows] == ["23.68", "10.2"]
    assert rows[1]["Status"] == "met on the schematic"


def test_table_without_header_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_table(write(tmp_path, "table.md", TABLE.split("\n", 2)[2]))


def test_table_with_a_short_row_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_table(write(tmp_path, "table.md", TABLE + "| Droop | at most 50 | 10 |\n"))


def test_values_keep_each_run(tmp_path):
    values = read_values(write(tmp_path, "values.csv", VALUES))
    assert [value for _, value, _ in values["gain"]] == [23.9, 23.74, 23.68]
    assert values["droop"][1] == ("tt temp=85.0 vdd=1.98", 9.25, "mV")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_values(write(tmp_path, "values.csv", VALUES.replace("9.25", "9.2x")))


def test_values_without_columns_fail(tmp_path):
    with pytest.raises(SystemExit):
        read_values(write(tmp_path, "values.csv", "name,figure\ngain,23\n"))


def test_typical_is_the_single_tt_run(tmp_path):
    values = read_values(write(tmp_path, "values.csv", VALUES))
    assert typical(values["gain"]) == 23.74
    assert typical(list(reversed(values["gain"]))) == 23.74
    assert typical(values["droop"]) is None


def test_rows_are_named_from_their_wording(tmp_path):
    table = read_table(write(tmp_path, "table.md", TABLE))
    rows = {"noise": {"about": "Input noise"}, "gain": {"about": "Mid-band gain"}}
    assert row_names(rows, table) == ["gain", "noise"]


def test_unknown_wording_fails(tmp_path):
    table = read_table(write(tmp_path, "table.md", TABLE))
    with pytest.raises(SystemExit):
        row_names({"gain": {"about": "Mid-band gain"}}, table)


def test_results_table_lists_every_row(tmp_path):
    table = read_table(write(tmp_path, "table.md", TABLE))
    run = {"table": table, "names": ["gain", "noise"]}
    empty = {"table": [], "names": []}
    text = results_table({config: run if config == "nilecho" else empty for config in CONFIGS})
    assert "| nilecho | noise | at most 12 uV | 10.2 uV | ff_hot | met on the schematic |" in text
    assert len(text.splitlines()) == 4


def test_pending_keys_are_first_words(tmp_path):
    path = write(tmp_path, "pending", "# note\nnilecho:spec:droop   counted from tx falling\n\nwell_junctions  reason\n")
    assert read_pending(path) == {"nilecho:spec:droop", "well_junctions"}


def test_missed_row_says_where_it_stands():
    assert status_note("met on the schematic", "nilecho:spec:gain", set()) == ""
    assert "signoff/pending" in status_note("missed on the schematic", "nilecho:spec:droop", {"nilecho:spec:droop"})
    assert status_note("missed on the schematic", "nilecho:spec:droop", set()) == ". Not met: outside the limit"


def test_electrical_row_carries_the_note(tmp_path, monkeypatch):
    table = read_table(write(tmp_path, "table.md", TABLE.replace("10.2 | met", "10.2 | missed")))
    values = read_values(write(tmp_path, "values.csv", VALUES))
    runs = {"nilecho": {"table": table, "names": ["gain", "noise"], "values": values}}
    rows = {"nilecho": {"gain": {"min": 22.5, "unit": "dB"}, "noise": {"max": 12, "unit": "uV"}}}
    monkeypatch.setattr("datasheet.ELECTRICAL", [("Noise", "open source", "nilecho", "noise", "extracted"),
                                                 ("Gain", "5 MHz", "nilecho", "gain", "extracted")])
    text = electrical_table(runs, rows, {"nilecho:spec:noise"})
    assert "open source. Not met: outside the limit, and the row stands in signoff/pending" in text
    assert "     - 5 MHz\n" in text


def test_block_is_replaced_between_markers():
    from datasheet import README_END, README_START

    text = f"intro\n{README_START}\nold\n{README_END}\nrest\n"
    replaced = replace_block(text, "new\n")
    assert "old" not in replaced and "new" in replaced and replaced.endswith(f"{README_END}\nrest\n")


def test_missing_markers_fail():
    with pytest.raises(SystemExit):
        replace_block("no markers here\n", "new\n")


def test_curve_reads_two_columns(tmp_path):
    frequency, value = read_curve(write(tmp_path, "curve.txt", "# f g\n1e5 23.9 179\n2e5 23.5 178\n"))
    assert frequency == [1e5, 2e5] and value == [23.9, 23.5]


def test_garbled_curve_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_curve(write(tmp_path, "curve.txt", "1e5 23.9\n2e5 abc\n"))
    with pytest.raises(SystemExit):
        read_curve(str(tmp_path / "missing.txt"))
