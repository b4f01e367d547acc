import os
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "crossed"))
import crossed

ROWS = [
    "| Mid-band gain at 5 MHz, 24 dB setting, from the input pin | at least 22.5, at most 25.5 "
    "| 23.393 | dB | sf_cold | 23.393 | 23.393 | met on the schematic |",
    "| Upper -3 dB frequency, 24 dB setting, 0.5 pF load | at least 10 |  |  |  |  |  | not measured |",
]
TABLE = "\n".join([crossed.HEADER, crossed.SEPARATOR] + ROWS) + "\n"
FOLDER = "build/signoff/nilecho_crossed.sim.ac/spec"
PRINTED = (
    "ac sf_cold: gain_db=23.393, gain6_db=5.92\n"
    "row gain, met on the schematic: 23.393 dB at sf_cold\n"
    f"Not a sign-off. Schematic of nilecho_ota; runs in {FOLDER}\n"
)
CORNER = {"name": "sf_cold", "process": "sf", "vdd": 1.62, "temp": 0}


def write_table(root, text=TABLE):
    folder = root / FOLDER
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(text)


def collect(root, printed=PRINTED, returncode=1, started=None):
    run = crossed.Run("ac", "sf_cold")
    started = time.time() - 5 if started is None else started
    return crossed.collect(run, printed, returncode, started, root=str(root))


# ONE RUN
def test_table_gives_its_rows(tmp_path):
    write_table(tmp_path)
    run = collect(tmp_path)
    assert run.failure == ""
    assert run.rows == ROWS
    assert run.figures == ["ac sf_cold: gain_db=23.393, gain6_db=5.92"]


def test_no_folder_fails(tmp_path):
    run = collect(tmp_path, printed="SIGNOFF ERROR: there is no corner sf_cold\n", returncode=2)
    assert run.rows == []
    assert "no run folder" in run.failure and "SIGNOFF ERROR" in run.failure


def test_nothing_printed_fails(tmp_path):
    run = collect(tmp_path, printed="", returncode=0)
    assert "nothing printed" in run.failure


def test_no_table_fails(tmp_path):
    (tmp_path / FOLDER).mkdir(parents=True)
    run = collect(tmp_path)
    assert run.rows == []
    assert "no table.md" in run.failure


def test_stale_table_fails(tmp_path):
    write_table(tmp_path)
    run = collect(tmp_path, started=time.time() + 60)
    assert "older than the run" in run.failure


def test_nonzero_exit_with_every_row_met_fails(tmp_path):
    write_table(tmp_path, "\n".join([crossed.HEADER, crossed.SEPARATOR, ROWS[0]]))
    run = collect(tmp_path, returncode=1)
    assert run.rows == [ROWS[0]]
    assert "exited 1" in run.failure


# GARBLED TABLES
@pytest.mark.parametrize("text", [
    "",
    crossed.HEADER + "\n",
    "| Row | Limit | Status |\n|---|---|---|\n| gain | at least 22.5 | met |\n",
    "\n".join([crossed.HEADER, crossed.SEPARATOR]),
    "\n".join([crossed.HEADER, crossed.SEPARATOR, ROWS[0], "| gain | 23.393 | met |"]),
    "\n".join([crossed.HEADER, crossed.SEPARATOR, ROWS[0][:-2]]),
    "\n".join([crossed.HEADER, crossed.SEPARATOR, "| gain | 1 | 2 | dB | tt | 2 | 2 |  |"]),
])
def test_garbled_table_is_refused(text):
    with pytest.raises(crossed.TableError):
        crossed.parse_table(text)


def test_garbled_table_fails_the_run(tmp_path):
    write_table(tmp_path, TABLE + "| gain | 23.393 |\n")
    run = collect(tmp_path)
    assert run.rows == []
    assert "refused" in run.failure


# DOCUMENT
def test_document_keeps_failures_and_misses():
    notes = {"bandwidth": "row bandwidth, not measured: at sf_cold, no line 'f3db_mhz = number' was printed"}
    good = crossed.Run("ac", "sf_cold", rows=ROWS, figures=["ac sf_cold: gain_db=23.393"], notes=notes)
    bad = crossed.Run("droop", "sf_cold", failure="timed out after 1200 s")
    titles = {"Upper -3 dB frequency, 24 dB setting, 0.5 pF load": "bandwidth"}
    text, missed = crossed.render([CORNER], [good, bad], crossed.CONFIG, titles)
    lines = text.splitlines()
    assert "make crossed" in lines[0] and "Do not edit by hand" in lines[0]
    assert "Process sf, 0 C, 1.62 V, res and cap typical." in lines
    assert f"| ac {ROWS[0]}" in lines
    assert any(line.startswith("| droop | whole run |") and "timed out" in line for line in lines)
    assert missed == [
        "sf_cold ac: Upper -3 dB frequency, 24 dB setting, 0.5 pF load, not measured. "
        f"signoff printed `{notes['bandwidth']}`",
        "sf_cold droop: failed, timed out after 1200 s",
    ]


def test_changed_inputs_are_listed(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "nilecho_ota.sp").write_text(".subckt nilecho_ota\n")
    (tmp_path / "cells" / "nilecho_aux.sp").write_text(".subckt nilecho_aux\n")
    before = crossed.snapshot(["cells/*"], root=str(tmp_path))
    (tmp_path / "cells" / "nilecho_ota.sp").write_text(".subckt nilecho_ota\nM1\n")
    (tmp_path / "cells" / "nilecho_vref.sp").write_text(".subckt nilecho_vref\n")
    moved = crossed.changed(before, crossed.snapshot(["cells/*"], root=str(tmp_path)))
    assert moved == ["cells/nilecho_ota.sp", "cells/nilecho_vref.sp"]
    text, missed = crossed.render([CORNER], [], crossed.CONFIG, {}, moved)
    assert "cells/nilecho_ota.sp, cells/nilecho_vref.sp." in text
    assert missed == ["cells/nilecho_ota.sp changed during the runs", "cells/nilecho_vref.sp changed during the runs"]


def test_printed_row_lines_by_name():
    notes = crossed.row_lines(PRINTED)
    assert notes == {"gain": "row gain, met on the schematic: 23.393 dB at sf_cold"}


def test_figure_lines_keep_only_the_bench_at_the_crossing():
    printed = ("droop sf_cold temp=85 vdd=1.62: droop_mv=30.9\n"
               "droop sf_cold: droop_mv=38.5\n"
               "droop sf_coldest: droop_mv=1\n"
               "row droop, met on the schematic: 38.5 mV\n")
    assert crossed.figure_lines(printed, "droop", "sf_cold") == [
        "droop sf_cold temp=85 vdd=1.62: droop_mv=30.9",
        "droop sf_cold: droop_mv=38.5",
    ]


def test_crossings_are_the_outer_file_corners():
    tables = crossed.read_tables(crossed.CONFIG)
    names = [corner["name"] for corner in crossed.crossings(tables)]
    assert names == ["ss_cold_hv", "ss_low_rc", "ff_hot_lv", "ff_high_rc",
                     "sf_cold", "sf_hot", "fs_cold", "fs_hot"]
    assert "ac" in crossed.bench_names(tables)
    assert "flow" not in crossed.bench_names(tables)
    assert crossed.bench_names(tables, cornerless=True) == ["logic", "flow"]
    assert crossed.row_titles(tables)["Upper -3 dB frequency, 24 dB setting, 0.5 pF load"] == "bandwidth"
