"""Die size of the matcher: for each row count, the narrowest core that routes with no violations."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCK = ROOT / "blocks" / "matcher"
WORK = ROOT / "build" / "studies" / "die"
PYTHON = ROOT / "build" / "venv" / "bin" / "python"

# grid in hundredths of a micron, margins in sites and rows
SITE = 48
ROW = 336
MARGIN_SITES = 6
MARGIN_ROWS = 1

# today's core, and the sites of every row that the column and the end taps take
TODAY_ROWS = 10
TODAY_SITES = 72
FIXED_SITES = 15 + 4

STAGES = (("1_", "synthesis"), ("2_", "floorplan"), ("3_", "placement"), ("4_", "cts"),
          ("5_1", "global routing"), ("5_2", "detailed routing"), ("5_3", "fill cells"), ("6_", "finishing"))
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
DESIGN_AREA = re.compile(r"Design area [\d.]+ um\^2 ([\d.]+)% utilization")
ERROR = re.compile(r"\[ERROR ([A-Z]+-\d+)\]|^Error: (.*)$", re.M)


def microns(hundredths):
    return f"{hundredths / 100:.2f}"


@dataclass
class Run:
    rows: int
    sites: int
    again: bool = False
    finished: bool = False
    stage: str = ""
    error: str = ""
    violations: int | None = None
    utilisation: float | None = None
    seconds: float = 0.0

    @property
    def label(self):
        return f"rows{self.rows:02d}_sites{self.sites:03d}" + ("_again" if self.again else "")

    @property
    def folder(self):
        return WORK / self.label

    @property
    def core(self):
        return self.sites * SITE, self.rows * ROW

    @property
    def die(self):
        width, height = self.core
        return width + 2 * MARGIN_SITES * SITE, height + 2 * MARGIN_ROWS * ROW

    @property
    def passed(self):
        return self.finished and self.violations == 0


def area(size):
    width, height = size
    return width * height / 1e4


def design(run):
    core_width, core_height = run.core
    die_width, die_height = run.die
    left, bottom = MARGIN_SITES * SITE, MARGIN_ROWS * ROW
    (run.folder / "design").mkdir(parents=True, exist_ok=True)
    (run.folder / "design" / "config.mk").write_text(
        f"include {BLOCK / 'config.mk'}\n"
        f"export DIE_AREA = 0 0 {microns(die_width)} {microns(die_height)}\n"
        f"export CORE_AREA = {microns(left)} {microns(bottom)} "
        f"{microns(left + core_width)} {microns(bottom + core_height)}\n"
        f"export ALWAYS_ON_COLUMN_CELLS = {run.rows // 2} header_0\n")


def flow(run, cores):
    environment = dict(os.environ, TMPDIR="/tmp")
    venv = str(ROOT / "build" / "venv" / "bin")
    environment["PATH"] = os.pathsep.join(part for part in environment["PATH"].split(os.pathsep) if part != venv)
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={run.folder / 'design' / 'config.mk'}", f"WORK_HOME={run.folder / 'flow'}",
               f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with open(run.folder / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=run.folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    run.seconds = time.monotonic() - start
    return result.returncode == 0


def stage(name):
    for prefix, stage_name in STAGES:
        if name.startswith(prefix):
            return stage_name
    return name


def read_logs(run):
    logs = run.folder / "flow" / "logs" / "ihp-sg13g2" / "matcher" / "base"
    reports = run.folder / "flow" / "reports" / "ihp-sg13g2" / "matcher" / "base"
    texts = [(path.stem, path.read_text(errors="replace")) for path in sorted(logs.glob("*.log"))]

    # failing step: the first log with an error, else the last one written
    if not run.finished:
        failed = next(((name, text) for name, text in texts if ERROR.search(text)), texts[-1] if texts else None)
        if failed:
            run.stage = stage(failed[0])
            found = ERROR.search(failed[1])
            if found:
                run.error = found.group(1) or found.group(2).strip()[:40]
        else:
            run.stage = "make"

    # violations after the last detailed-routing iteration
    route = dict(texts).get("5_2_route", "")
    counts = VIOLATIONS.findall(route)
    if counts:
        run.violations = int(counts[-1])
    elif (reports / "5_route_drc.rpt").exists():
        run.violations = (reports / "5_route_drc.rpt").read_text().count("violation type")

    # the flow's own figure: cell area over core area, fill and well breaks not counted
    final = logs / "6_report.json"
    if run.finished and final.exists():
        run.utilisation = 100 * json.loads(final.read_text())["finish__design__instance__utilization"]
    else:
        figures = [figure for _, text in texts for figure in DESIGN_AREA.findall(text)]
        if figures:
            run.utilisation = float(figures[-1])


def attempt(rows, sites, cores, again=False):
    run = Run(rows, sites, again)
    shutil.rmtree(run.folder, ignore_errors=True)
    design(run)
    run.finished = flow(run, cores)
    read_logs(run)
    verdict = "passed" if run.passed else f"failed ({run.stage or f'{run.violations} violations'})"
    print(f"{run.label}: {verdict} in {run.seconds:.0f} s", flush=True)
    return run


def start_sites(rows):
    """Today's free sites spread over the given rows, rounded up to an even width."""
    free = TODAY_ROWS * (TODAY_SITES - FIXED_SITES)
    sites = FIXED_SITES + -(-free // rows)
    return sites + sites % 2


def sweep(rows, cores):
    """Down by two sites from the start until a failure, then the odd width between and a rerun."""
    start = start_sites(rows)
    sites = start
    runs = [attempt(rows, sites, cores)]

    # a start that fails is widened until it passes
    while not runs[-1].passed:
        if sites >= start + 20:
            return runs
        sites += 2
        runs.append(attempt(rows, sites, cores))
    narrowest = sites

    # narrower until the first failure
    if sites == start:
        while runs[-1].passed:
            narrowest = sites
            sites -= 2
            runs.append(attempt(rows, sites, cores))

    # the odd width between the last pass and the first failure
    runs.append(attempt(rows, narrowest - 1, cores))
    if runs[-1].passed:
        narrowest -= 1

    # the narrowest again, from a clean folder
    runs.append(attempt(rows, narrowest, cores, again=True))
    return runs


def choose(runs):
    """Smallest die among sizes whose every run passed; on a tie the squarer die."""
    sizes = {}
    for run in runs:
        sizes.setdefault((run.rows, run.sites), []).append(run)
    good = [group[0] for group in sizes.values() if all(run.passed for run in group)]
    if not good:
        return None
    return min(good, key=lambda run: (area(run.die), abs(run.die[0] - run.die[1])))


def table(runs, chosen, tracks):
    lines = ["Generated by studies/die/run.py; do not edit.", "",
             f"{'rows':>4}{'sites':>6}{'die um':>15}{'die um2':>9}{'core um':>15}{'core um2':>9}"
             f"{'util %':>7}{'DRC':>5}{'time s':>7}  result"]
    for run in sorted(runs, key=lambda run: (-run.rows, -run.sites, run.again)):
        die, core = run.die, run.core
        if run.passed:
            result = "passed"
        elif run.finished:
            result = "finished with violations"
        else:
            result = f"failed in {run.stage}" + (f" ({run.error})" if run.error else "")
        if run.again:
            result += ", rerun"
        if run is chosen:
            result += ", chosen"
        violations = "-" if run.violations is None else str(run.violations)
        utilisation = "-" if run.utilisation is None else f"{run.utilisation:.1f}"
        lines.append(f"{run.rows:>4}{run.sites:>6}{microns(die[0]) + ' x ' + microns(die[1]):>15}"
                     f"{area(die):>9.1f}{microns(core[0]) + ' x ' + microns(core[1]):>15}{area(core):>9.1f}"
                     f"{utilisation:>7}{violations:>5}{run.seconds:>7.0f}  {result}")
    lines.append("")
    if chosen:
        die, core = chosen.die, chosen.core
        left, bottom = MARGIN_SITES * SITE, MARGIN_ROWS * ROW
        lines += [f"chosen: {chosen.rows} rows of {chosen.sites} sites",
                  f"export DIE_AREA = 0 0 {microns(die[0])} {microns(die[1])}",
                  f"export CORE_AREA = {microns(left)} {microns(bottom)} {microns(left + core[0])} "
                  f"{microns(bottom + core[1])}",
                  "", "tracks of the chosen 6_final.odb:", *tracks]
    else:
        lines.append("chosen: none passed")
    return "\n".join(lines) + "\n"


def check_tracks(run):
    database = run.folder / "flow" / "results" / "ihp-sg13g2" / "matcher" / "base" / "6_final.odb"
    result = subprocess.run([str(PYTHON), "-m", "bijou.block.tracks", str(database)], cwd=ROOT,
                            capture_output=True, text=True)
    lines = (result.stdout + result.stderr).strip().splitlines()
    return [line.replace(str(ROOT) + "/", "") for line in lines] + [f"exit status {result.returncode}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rows", nargs="*", type=int, help="row counts, default 5 to 10")
    parser.add_argument("--jobs", type=int, default=2, help="row counts at once")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of each flow run")
    parser.add_argument("--out", type=Path, default=Path(__file__).with_name("results.txt"))
    args = parser.parse_args(argv)
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("die: FLOW_HOME is not set")

    counts = args.rows or list(range(10, 4, -1))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = [run for group in pool.map(lambda rows: sweep(rows, args.cores), counts) for run in group]

    chosen = choose(runs)
    tracks = check_tracks(chosen) if chosen else []
    text = table(runs, chosen, tracks)
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
