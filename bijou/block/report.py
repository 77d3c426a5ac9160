"""Writes reports/block.txt for the routed matcher: cells, utilisation, tap gaps, antennas, worst paths, flow time."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bijou import ROOT, FolderError, make_folder, write_file
from bijou.benches import block as block_netlist, block_penalty, leakage
from bijou.block.database import DatabaseError, read
from bijou.block.supply import SupplyError, figure
from bijou.cells import cell_table
from bijou.characterise import spice
from bijou.characterise.conditions import ConditionsError, corner as spec_corner
from bijou.kit import Kit, KitError, command
from bijou.template import TAP_SITES, default

WORK = ROOT / "build" / "block"
RESULTS = "results/ihp-sg13g2/matcher/base"
REPORT = ROOT / "reports" / "block.txt"
EXTRACTED = ROOT / "build" / "extracted" / "matcher.spice"
TAP = "bijou_tap"
WELLBREAK = "bijou_wellbreak"
FILLS = ("bijou_fill_1", "bijou_fill_2")
CORNERS = {"typ_1p20V_25C": ROOT / "lib" / "bijou_typ_1p20V_25C.lib",
           "slow_1p08V_125C": ROOT / "lib" / "bijou_slow_1p08V_125C.lib"}


class BlockError(Exception):
    """A figure of the block cannot be measured, or the block breaks the tap pitch."""


def cell_areas(content):
    """{cell: (count, area in um2)} over every instance."""
    dbu = content["dbu"]
    counts = Counter()
    areas = Counter()
    for instance in content["instances"]:
        counts[instance["master"]] += 1
        areas[instance["master"]] += instance["width"] * instance["height"] / dbu / dbu
    if not counts:
        raise BlockError(f"{content['design']} has no instances")
    return {name: (counts[name], areas[name]) for name in sorted(counts)}


def utilisation(content):
    """Cells, taps and the always-on column over the core, in percent; fill is left out."""
    dbu = content["dbu"]
    x1, y1, x2, y2 = content["core"]
    core = (x2 - x1) * (y2 - y1) / dbu / dbu
    if core <= 0:
        raise BlockError(f"{content['design']} has an empty core")
    used = sum(instance["width"] * instance["height"] for instance in content["instances"]
               if instance["master"] not in FILLS) / dbu / dbu
    return 100 * used / core


def tap_gaps(content, tap=TAP, tap_sites=TAP_SITES):
    """Largest step in sites from one tap's left edge to the next one's in the same row, and its row.

    Every row must start and end with a tap, as the platform's tapcell script places them. In a row
    with an always-on column the gated part starts right of the column's well break.
    """
    rows = content["rows"]
    if not rows:
        raise BlockError(f"{content['design']} has no rows")
    taps = [instance for instance in content["instances"] if instance["master"] == tap]
    breaks = [instance for instance in content["instances"] if instance["master"] == WELLBREAK]
    largest = None
    for row in rows:
        width = row["site_width"]
        if width <= 0:
            raise BlockError(f"row {row['name']} has a site of width {width}")
        places = []
        for instance in taps:
            if instance["y"] != row["y"] or not row["x"] <= instance["x"] < row["x"] + row["sites"] * width:
                continue
            offset = instance["x"] - row["x"]
            if offset % width:
                raise BlockError(f"tap {instance['name']} is off the sites of row {row['name']}")
            places.append(offset // width)
        places.sort()
        start = 0
        for instance in breaks:
            if in_row(instance, row):
                start = max(start, (instance["x"] + instance["width"] - row["x"]) // width)
        if not places or places[0] != start:
            raise BlockError(f"row {row['name']} does not start with a tap")
        if places[-1] + tap_sites != row["sites"]:
            raise BlockError(f"row {row['name']} does not end with a tap")
        for left, right in zip(places, places[1:]):
            if largest is None or right - left > largest[0]:
                largest = (right - left, row["name"])
    if largest is None:
        raise BlockError(f"{content['design']} has no row with two taps")
    return largest


def in_row(instance, row):
    return instance["y"] == row["y"] and row["x"] <= instance["x"] < row["x"] + row["sites"] * row["site_width"]


def always_on_column(content):
    """Headers, well breaks and size of the always-on column, or None for a block without one.

    The column runs from each row's start to the right edge of its well break, which every row
    must have at the same place; headers stand inside it and taps outside.
    """
    rows = content["rows"]
    instances = content["instances"]
    switches = {cell.name for cell in cell_table() if cell.switch}
    breaks = [instance for instance in instances if instance["master"] == WELLBREAK]
    if not breaks:
        if any(instance["master"] in switches for instance in instances):
            raise BlockError(f"{content['design']} has headers but no well break")
        return None
    if not rows:
        raise BlockError(f"{content['design']} has no rows")

    widths = set()
    for row in rows:
        found = [instance for instance in breaks if in_row(instance, row)]
        if len(found) != 1:
            raise BlockError(f"row {row['name']} has {len(found)} well breaks, not one")
        widths.add((row["x"], found[0]["x"] + found[0]["width"] - row["x"]))
    if len(widths) != 1:
        raise BlockError("the well breaks do not line up from row to row")
    (left, width), = widths
    break_width = breaks[0]["width"]

    headers = {}
    for instance in instances:
        inside = left <= instance["x"] < left + width
        if instance["master"] in switches:
            if not inside or instance["x"] + instance["width"] > left + width - break_width:
                raise BlockError(f"header {instance['name']} stands outside the always-on column")
            headers[instance["master"]] = headers.get(instance["master"], 0) + 1
        elif inside and instance["master"] != WELLBREAK:
            raise BlockError(f"{instance['master']} {instance['name']} stands in the always-on column")
    height = sum(row.get("site_height", 0) for row in rows)
    if height <= 0:
        raise BlockError(f"{content['design']}'s rows have no height")
    dbu = content["dbu"]
    return {"headers": headers, "breaks": len(breaks), "width_um": width / dbu, "height_um": height / dbu,
            "area_um2": width * height / dbu / dbu}


def header_list(headers):
    """'1 bijou_hdrsw_4 and 2 bijou_hdrsw_8' from {cell: count}."""
    if not headers:
        return "no header"
    return " and ".join(f"{count} {name}" for name, count in sorted(headers.items()))


def check_tap_gap(gap, pitch_sites):
    if gap > pitch_sites:
        raise BlockError(f"a tap gap of {gap} sites is beyond the template's tap pitch of {pitch_sites} sites")


STA_SCRIPT = """\
define_corners {corners}
{libraries}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
if {{ [catch {{ read_spef {spef} }} problem] }} {{
  puts "failed: $problem"
  exit 1
}}
foreach corner {{{corners}}} {{
  set end [lindex [find_timing_paths -corner $corner -path_delay max -group_path_count 1] 0]
  set points [get_property $end points]
  set launched [get_property [lindex $points 0] arrival]
  set arrival [get_property [lindex $points end] arrival]
  puts "worst $corner [get_full_name [get_property $end startpoint]] [get_full_name [get_property $end endpoint]] $launched $arrival [get_property $end slack]"
}}
"""


def parse_worst(text, corners):
    """{corner: (start, end, delay ns, slack ns)} from the STA script's worst lines."""
    paths = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "worst":
            continue
        if len(fields) != 7:
            raise BlockError(f"STA printed a worst path that cannot be read: {line}")
        try:
            paths[fields[1]] = (fields[2], fields[3], float(fields[5]) - float(fields[4]), float(fields[6]))
        except ValueError:
            raise BlockError(f"STA printed a worst path that cannot be read: {line}") from None
    missing = [corner for corner in corners if corner not in paths]
    if missing:
        raise BlockError(f"STA gave no worst path at {', '.join(missing)}")
    return paths


def worst_paths(results, design="matcher", corners=None):
    corners = corners or CORNERS
    sta = shutil.which("sta")
    if sta is None:
        raise BlockError("sta is not installed")
    files = {name: Path(results).resolve() / f"6_final.{name}" for name in ("v", "sdc", "spef")}
    files.update({f"lib {corner}": Path(path).resolve() for corner, path in corners.items()})
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise BlockError(f"missing for STA: {', '.join(missing)}")
    libraries = "\n".join(f"read_liberty -corner {corner} {files[f'lib {corner}']}" for corner in corners)
    script = STA_SCRIPT.format(corners=" ".join(corners), libraries=libraries, design=design,
                               netlist=files["v"], sdc=files["sdc"], spef=files["spef"])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "worst.tcl"
        path.write_text(script)
        result = subprocess.run([sta, "-no_splash", "-exit", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0:
        raise BlockError(f"STA failed: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    return parse_worst(result.stdout, corners)


# Each data input toggles with a density of 0.1 per period of the SDC's clock; load and sleep are
# held. OpenSTA 3.1.0 reports zeros for every corner after the first in one process, so each
# corner gets its own.
ACTIVITY = 0.1
HELD = ("load", "sleep")
POWER_SCRIPT = """\
read_liberty {library}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
if {{ [catch {{ read_spef {spef} }} problem] }} {{
  puts "failed: $problem"
  exit 1
}}
set_power_activity -input -activity {activity} -duty 0.5
set held {{}}
foreach name {{{held}}} {{
  set found [get_ports -quiet $name]
  if {{ [llength $found] }} {{
    lappend held $found
  }}
}}
if {{ [llength $held] }} {{
  set_power_activity -input_ports $held -activity 0 -duty 0
}}
report_power -digits 4
"""


def parse_power(text):
    """(internal, switching, leakage, total) in W from report_power's Total line."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(found) != 1 or len(found[0]) < 5:
        raise BlockError("report_power printed no Total line that can be read")
    try:
        values = tuple(float(word) for word in found[0][1:5])
    except ValueError:
        raise BlockError(f"report_power printed a Total line that cannot be read: {' '.join(found[0])}") from None
    if values[3] <= 0 or any(value < 0 for value in values):
        raise BlockError(f"report_power gave no power: {' '.join(found[0])}")
    return values


def power(results, design="matcher", corners=None, activity=ACTIVITY):
    """{corner: (internal, switching, leakage, total) in W}, each corner in its own OpenSTA."""
    corners = corners or CORNERS
    sta = shutil.which("sta")
    if sta is None:
        raise BlockError("sta is not installed")
    files = {name: Path(results).resolve() / f"6_final.{name}" for name in ("v", "sdc", "spef")}
    missing = [str(path) for path in [*files.values(), *map(Path, corners.values())] if not Path(path).is_file()]
    if missing:
        raise BlockError(f"missing for report_power: {', '.join(missing)}")
    found = {}
    with tempfile.TemporaryDirectory() as folder:
        for corner, library in corners.items():
            path = Path(folder) / f"power_{corner}.tcl"
            path.write_text(POWER_SCRIPT.format(library=Path(library).resolve(), netlist=files["v"], design=design,
                                                sdc=files["sdc"], spef=files["spef"], activity=activity,
                                                held=" ".join(HELD)))
            result = subprocess.run([sta, "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                                    cwd=folder)
            if result.returncode != 0:
                raise BlockError(f"report_power failed at {corner}: {(result.stdout + result.stderr).strip()[-200:]}")
            found[corner] = parse_power(result.stdout)
    return found


def sleep_figures(netlist, folder, corners=None):
    """{corner: (leakage figures, penalty figures)} of the extracted block, from the two benches."""
    corners = corners or CORNERS
    try:
        block = block_netlist.read(netlist)
        chosen = {name: spec_corner(name) for name in corners}
    except (block_netlist.BlockError, ConditionsError) as problem:
        raise BlockError(f"sleep figures: {problem}") from None
    spice.set_jobs(2 * len(corners))

    def one(job):
        bench, name = job
        corner = chosen[name]
        try:
            if bench == "leakage":
                return leakage.measure(block, spice.models(corner), corner, Path(folder) / "leakage" / name)[0]
            return block_penalty.measure(block, spice.models(corner), corner, Path(folder) / "penalty" / name)[0]
        except (leakage.LeakageError, block_penalty.PenaltyError, block_netlist.BlockError) as problem:
            raise BlockError(f"{bench} at {name}: {problem}") from None

    jobs = [(bench, name) for name in corners for bench in ("leakage", "penalty")]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    return {name: (results[("leakage", name)], results[("penalty", name)]) for name in corners}


ANTENNA_SCRIPT = """\
read_db {database}
check_antennas -report_file {listing}
"""


def parse_antennas(log, listing):
    """(violating nets, violating pins, net names) from check_antennas' log and its report file."""
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"Found (\d+) {kind} violations\.", log)
        if len(found) != 1:
            raise BlockError(f"check_antennas printed no count of {kind} violations that can be read")
        counts[kind] = int(found[0])
    nets = re.findall(r"^Net: (\S+)", listing, re.M)
    if len(nets) != counts["net"]:
        raise BlockError(f"check_antennas counted {counts['net']} violating nets but its report lists {len(nets)}")
    return counts["net"], counts["pin"], nets


def antennas(database):
    """check_antennas on a routed database, by the antenna rules of the technology LEF in it."""
    openroad = shutil.which("openroad")
    if openroad is None:
        raise BlockError("openroad is not installed")
    database = Path(database).resolve()
    if not database.is_file():
        raise BlockError(f"missing for check_antennas: {database}")
    with tempfile.TemporaryDirectory() as folder:
        listing = Path(folder) / "antennas.txt"
        script = Path(folder) / "antennas.tcl"
        script.write_text(ANTENNA_SCRIPT.format(database=database, listing=listing))
        result = subprocess.run([openroad, "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                                cwd=folder)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise BlockError(f"check_antennas failed: {log.strip().splitlines()[-1:]}")
        if not listing.is_file():
            raise BlockError(f"check_antennas wrote no report for {database}")
        return parse_antennas(log, listing.read_text())


def read_flow_time(path):
    """{'seconds', 'cores', 'date'} of the flow run, as make block records them."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"flow time {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(seconds|cores|date) (\S+)", line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    if set(values) != {"seconds", "cores", "date"}:
        raise BlockError(f"flow time {path} lacks seconds, cores or date")
    if not values["seconds"].isdigit() or not values["cores"].isdigit():
        raise BlockError(f"flow time {path} cannot be read")
    if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", values["date"]):
        raise BlockError(f"flow time {path} has no date")
    return {"seconds": int(values["seconds"]), "cores": int(values["cores"]), "date": values["date"]}


def report(work=WORK, template=None, extracted=EXTRACTED):
    template = template or default()
    work = Path(work)
    results = work / RESULTS
    content = read(results / "6_final.odb")
    areas = cell_areas(content)
    used = utilisation(content)
    gap, gap_row = tap_gaps(content)
    check_tap_gap(gap, template.tap_pitch_sites)
    violating, _, _ = antennas(results / "6_final.odb")
    column = always_on_column(content)
    if column:
        try:
            supply = figure(content, given=Kit().resistances)
        except (SupplyError, KitError) as problem:
            raise BlockError(f"VDDV resistance: {problem}") from None
    paths = worst_paths(results, content["design"])
    powers = power(results, content["design"])
    asleep = sleep_figures(extracted, work / "sleep") if column else None
    flow = read_flow_time(work / "flow_time.txt")

    dbu = content["dbu"]
    x1, y1, x2, y2 = content["core"]
    die = content["die"]
    lines = [f"Generated by bijou/block/report.py from the make block run of {flow['date']}; do not edit.", "",
             f"die {(die[2] - die[0]) / dbu:g} x {(die[3] - die[1]) / dbu:g} um, "
             f"core {(x2 - x1) / dbu:g} x {(y2 - y1) / dbu:g} um in {len(content['rows'])} rows", "",
             f"{'cell':<18}{'count':>6}{'area (um2)':>12}"]
    for name, (count, area) in areas.items():
        lines.append(f"{name:<18}{count:>6}{area:>12.2f}")
    lines.append(f"{'all':<18}{sum(count for count, _ in areas.values()):>6}"
                 f"{sum(area for _, area in areas.values()):>12.2f}")
    if column:
        core = (x2 - x1) * (y2 - y1) / dbu / dbu
        lines += ["", f"always-on column: {header_list(column['headers'])} and {column['breaks']} bijou_wellbreak, "
                  f"{column['width_um']:g} x {column['height_um']:g} um = {column['area_um2']:.2f} um2, "
                  f"{100 * column['area_um2'] / core:.1f}% of the core",
                  f"VDDV resistance, farthest cell to the {'header' if supply.headers == 1 else f'{supply.headers} headers'}: "
                  f"{supply.resistance:.2f} ohm "
                  f"({supply.instance}), with the technology LEF's sheet and via resistances"]
    lines += ["", f"core utilisation, cells, taps and column without fill: {used:.1f}%",
              f"largest tap gap, left edge to left edge: {gap} sites ({gap_row}), "
              f"template tap pitch {template.tap_pitch_sites} sites",
              f"antenna: {violating} violating nets by check_antennas on the routed block", "",
              "worst path by OpenSTA with lib/ and the flow's SPEF and SDC",
              f"{'corner':<18}{'from':<16}{'to':<8}{'delay (ns)':>11}{'slack (ns)':>12}"]
    for corner, (start, end, delay, slack) in paths.items():
        lines.append(f"{corner:<18}{start:<16}{end:<8}{delay:>11.3f}{slack:>12.3f}")
    lines += ["", f"active power by OpenSTA's report_power with the flow's SPEF, awake; every data input toggles "
              f"{ACTIVITY:g} times a period of the SDC's clock, {', '.join(HELD)} held",
              f"{'corner':<18}{'internal uW':>12}{'switching uW':>13}{'leakage nW':>11}{'total uW':>10}"]
    for corner, (internal, switching, leaking, total) in powers.items():
        lines.append(f"{corner:<18}{internal * 1e6:>12.3f}{switching * 1e6:>13.3f}{leaking * 1e9:>11.3f}"
                     f"{total * 1e6:>10.3f}")
    if asleep:
        lines += ["", "sleep by the leakage and block_penalty benches on the extracted block (signoff extract), "
                  "the worse code pattern",
                  f"{'corner':<18}{'asleep nA':>10}{'ungated nA':>11}{'ratio':>7}{'header nA':>10}"
                  f"{'rise %':>8}{'fall %':>8}"]
        for corner, (leaking, delays) in asleep.items():
            lines.append(f"{corner:<18}{leaking['sleep_na']:>10.3f}{leaking['ungated_na']:>11.3f}"
                         f"{leaking['ungated_over_gated']:>7.1f}{leaking['header_na']:>10.3f}"
                         f"{delays['rise_penalty_pct']:>8.1f}{delays['fall_penalty_pct']:>8.1f}")
    lines += ["", f"flow wall time: {flow['seconds']} s on {flow['cores']} cores (make block, {flow['date']})"]
    return "\n".join(lines) + "\n"


@command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK, help="the flow's WORK_HOME")
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="the block's netlist from signoff extract")
    args = parser.parse_args(argv)
    try:
        make_folder(args.out.parent)
        text = report(args.work, extracted=args.extracted)
        write_file(args.out, text)
    except (BlockError, DatabaseError, FolderError) as problem:
        print(f"block: {problem}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
