import argparse
import glob
import hashlib
import os
import re
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "crossed/nilecho_crossed.toml"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
SEPARATOR = "|---|---|---|---|---|---|---|---|"
COLUMNS = 8
FOLDER_LINE = re.compile(r"runs in (\S+)\s*$")
INPUTS = ["cells/*", "benches/*", "build/ctrl/*.sp", "build/layout/*.gds"]  # read by the runs, besides the configuration


class TableError(Exception):
    pass


@dataclass
class Run:
    bench: str
    crossing: str
    rows: list = field(default_factory=list)  # table.md lines as signoff wrote them
    figures: list = field(default_factory=list)  # figure lines as signoff printed them
    notes: dict = field(default_factory=dict)  # row name to signoff's printed row line
    failure: str = ""
    seconds: float = 0.0


# CONFIGURATION
def read_tables(path, root=ROOT):
    """Return the configuration and every file it includes, outermost first."""
    with open(os.path.join(root, path), "rb") as handle:
        table = tomllib.load(handle)
    tables = [table]
    for name in included(table):
        tables += read_tables(name, root)
    return tables


def included(table):
    names = table.get("include", [])
    return [names] if isinstance(names, str) else names


def bench_names(tables, cornerless=False):
    """Benches that a corner bears on, or with cornerless those that say no_corners."""
    return [bench["name"] for table in tables for bench in table.get("bench", [])
            if ("no_corners" in bench) == cornerless]


def row_titles(tables):
    """Map each row's title in table.md (its about, else its name) to its name."""
    return {spec.get("about", spec["name"]): spec["name"] for table in tables for spec in table.get("spec", [])}


def crossings(tables):
    """Corners of the outermost file only; the locked corners come from includes."""
    return tables[0].get("corner", [])


def describe(corner):
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    passives = f"res and cap {res}" if res == cap else f"res {res}, cap {cap}"
    return f"Process {corner['process']}, {corner['temp']} C, {corner['vdd']} V, {passives}"


# INPUTS
def snapshot(patterns, root=ROOT):
    digests = {}
    for pattern in patterns:
        for path in sorted(glob.glob(os.path.join(root, pattern))):
            if os.path.isfile(path):
                with open(path, "rb") as handle:
                    digests[os.path.relpath(path, root)] = hashlib.sha256(handle.read()).hexdigest()
    return digests


def changed(before, after):
    return sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))


# READING ONE RUN
def run_folder(output):
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines:
        return None
    match = FOLDER_LINE.search(lines[-1])
    return match.group(1) if match else None


def figure_lines(output, bench, crossing):
    prefix = f"{bench} {crossing}"
    return [line for line in output.splitlines()
            if line.startswith(prefix) and line[len(prefix):len(prefix) + 1] in (":", " ")]


def row_lines(output):
    notes = {}
    for line in output.splitlines():
        if line.startswith("row ") and "," in line:
            notes[line[4:].split(",", 1)[0]] = line
    return notes


def split_row(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    cells = [cell.strip() for cell in text[1:-1].split("|")]
    if len(cells) != COLUMNS:
        raise TableError(f"{len(cells)} cells where {COLUMNS} are expected: {line!r}")
    return cells


def parse_table(text):
    """Return the row lines of a spec/table.md, refusing anything else."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or lines[0] != HEADER or lines[1] != SEPARATOR:
        raise TableError("header differs from signoff's spec/table.md header")
    rows = lines[2:]
    if not rows:
        raise TableError("table has no rows")
    for line in rows:
        cells = split_row(line)
        if not cells[0] or not cells[-1]:
            raise TableError(f"row without a name or a status: {line!r}")
    return rows


def status(row):
    return split_row(row)[-1]


def collect(run, output, returncode, started, root=ROOT):
    """Fill run from what one signoff sim call printed and left behind."""
    run.figures = figure_lines(output, run.bench, run.crossing)
    run.notes = row_lines(output)
    folder = run_folder(output)
    if folder is None:
        last = [line for line in output.splitlines() if line.strip()]
        said = last[-1] if last else "nothing printed"
        run.failure = f"no run folder named (exit {returncode}): {said}"
        return run

    # A table older than the call is left from an earlier run, so it is refused.
    table = os.path.join(root, folder, "table.md")
    if not os.path.isfile(table):
        run.failure = f"no table.md in {folder} (exit {returncode})"
        return run
    if os.path.getmtime(table) < started:
        run.failure = f"{folder}/table.md is older than the run (exit {returncode})"
        return run
    try:
        with open(table) as handle:
            run.rows = parse_table(handle.read())
    except TableError as error:
        run.failure = f"{folder}/table.md refused: {error}"
        return run
    if returncode != 0 and all(status(row).startswith("met") for row in run.rows):
        run.failure = f"signoff sim exited {returncode} with every row met"
    return run


# RUNNING
def simulate(config, bench, crossing, timeout, root=ROOT):
    command = ["signoff", "sim", config, bench, "--corner", crossing, "--samples", "0", "-j", "1"]
    run = Run(bench, crossing)
    started = time.time()

    # A time-out sends SIGTERM first, because signoff then ends the ngspice runs that
    # it started in their own process groups, while SIGKILL would leave them running.
    try:
        process = subprocess.Popen(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
    except OSError as error:
        run.failure = f"signoff sim did not start: {error}"
        return run
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        try:
            process.communicate(timeout=30)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
        run.failure = f"timed out after {timeout} s"
        run.seconds = time.time() - started
        return run

    run.seconds = time.time() - started
    return collect(run, output, process.returncode, started, root)


def bench_runs(config, bench, names, timeout):
    """All crossings of one bench, one after another: they share one build folder."""
    runs = []
    for crossing in names:
        run = simulate(config, bench, crossing, timeout)
        state = f"failed, {run.failure}" if run.failure else f"{len(run.rows)} rows"
        print(f"crossed: {bench} at {crossing}, {state}, {run.seconds:.0f} s", flush=True)
        runs.append(run)
    return runs


# DOCUMENT
def misses(run, titles):
    entries = [f"{run.crossing} {run.bench}: failed, {run.failure}"] if run.failure else []
    for row in run.rows:
        title = split_row(row)[0]
        if status(row).startswith("met"):
            continue
        entry = f"{run.crossing} {run.bench}: {title}, {status(row)}"
        note = run.notes.get(titles.get(title, title))
        entries.append(entry + (f". signoff printed `{note}`" if note else ""))
    return entries


def render(corners, runs, config, titles, moved=(), skipped=()):
    order = [corner["name"] for corner in corners]
    lines = [f"Generated by `make crossed` (crossed/crossed.py) from {config}. Do not edit by hand.",
             "",
             "# Nilecho crossed corners",
             "",
             "Each bench ran once at each crossing through `signoff sim` with `--samples 0`. "
             "The rows, statuses and figure lines are signoff's own, as it wrote and printed them.",
             ""]
    if skipped:
        lines += ["Benches that no corner bears on are not run here: " + ", ".join(skipped) + ".", ""]
    if moved:
        lines += ["These files changed while the runs went on, so the rows may come from more than one "
                  "revision of them: " + ", ".join(moved) + ".", ""]
    for corner in corners:
        own = [run for run in runs if run.crossing == corner["name"]]
        lines += [f"## {corner['name']}", "", describe(corner) + ".", "",
                  "| Bench " + HEADER, "|---" + SEPARATOR]
        for run in own:
            if run.failure:
                reason = run.failure.replace("|", "/")
                lines.append(f"| {run.bench} | whole run |  |  |  |  |  |  | failed: {reason} |")
            lines += [f"| {run.bench} {row}" for row in run.rows]
        figures = [line for run in own for line in run.figures]
        lines += ["", "Figure lines:", "", "```"] + (figures or ["none printed"]) + ["```", ""]

    missed = [entry for name in order for run in runs if run.crossing == name for entry in misses(run, titles)]
    missed += [f"{path} changed during the runs" for path in moved]
    lines += ["## Runs that failed or missed a row", ""]
    lines += [f"- {entry}" for entry in missed] or ["None."]
    return "\n".join(lines) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run every bench once at each crossed corner.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--timeout", type=int, default=1200, help="seconds for one signoff sim call")
    parser.add_argument("--output", default="doc/crossed_corners.md")
    args = parser.parse_args(argv)
    output = os.path.abspath(args.output)

    tables = read_tables(args.config)
    corners = crossings(tables)
    benches = bench_names(tables)
    if not corners or not benches:
        print(f"crossed: {args.config} has no crossing or no bench", file=sys.stderr)
        return 1
    names = [corner["name"] for corner in corners]

    started = time.time()
    inputs = INPUTS + [args.config] + [name for table in tables for name in included(table)]
    before = snapshot(inputs)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        batches = list(pool.map(lambda bench: bench_runs(args.config, bench, names, args.timeout), benches))
    runs = [run for batch in batches for run in batch]

    moved = changed(before, snapshot(inputs))
    text, missed = render(corners, runs, args.config, row_titles(tables), moved, bench_names(tables, cornerless=True))
    with open(output + ".part", "w") as handle:
        handle.write(text)
    os.replace(output + ".part", output)

    print(f"crossed: {len(runs)} runs in {time.time() - started:.0f} s, "
          f"{len(missed)} failed runs or missed rows, written to {args.output}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
