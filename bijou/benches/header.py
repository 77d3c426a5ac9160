"""The header bench: a header switch on its extracted netlist, with the row's own cells around it."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bijou import ROOT, FolderError, check_folder
from bijou.benches.drive import BenchError, from_environment
from bijou.cells import cell as table_entry
from bijou.characterise import logic, spice
from bijou.characterise.conditions import ConditionsError, corner as spec_corner, ramp_ns
from bijou.kit import command
from bijou.kit_compare import (FANOUT, SLEW_NS, CompareError, attribute, label as arc_label, library_cell, name_of,
                               number, read_library)

HEADER = "bijou_hdrsw_8"
IDLE = "bijou_inv_1"
GATED = "bijou_aoai211_1"
EXTRACTED = ROOT / "build" / "extracted"
LIBERTY = ROOT / "lib" / "bijou_{corner}.lib"
WORK = ROOT / "build" / "header"

# conditions of the locked rows
IDLE_COUNT = 48
VDDV_LOAD_FF = 200.0
ON_DROP_V = 0.05
COLLAPSE_SHARE = 0.1
WAKE_SHARE = 0.9
SWEEP = (1, 2, 4, 8)

# Times of the transients, in ns. A level still not reached at the end of its window gives the
# window as the figure, a lower bound that fails its row, so that a dead switch is measured.
EDGE_NS = 1.0
COLLAPSE_WINDOW_NS = 500.0
WAKE_WINDOW_NS = 20.0
DELAY_WINDOW_NS = 5.0
SETTLED = spice.SETTLED

OPTIONS = spice.OPTIONS
A_TO_NA = 1e9
A_TO_UA = 1e6
S_TO_NS = 1e9


class HeaderError(Exception):
    """The bench cannot be set up, or a simulation did not give its figures."""


@dataclass(frozen=True)
class Netlists:
    header: Path
    idle: Path
    gated: Path


@dataclass(frozen=True)
class Setup:
    corner: object
    lines: tuple       # models, temperature and vdd, or signoff's header file
    netlists: Netlists
    folder: Path
    header_cell: str = HEADER


# figures from currents and waveforms
def on_resistance(current_a, drop_v=ON_DROP_V):
    """Ohm of the switch that passes current_a with drop_v across it."""
    if not current_a > 0:
        raise HeaderError(f"the header passes {current_a:g} A with SLEEP low and {drop_v:g} V across it; "
                          "an on switch passes a positive current")
    return drop_v / current_a


def off_current(current_a):
    """nA drawn from VDD with SLEEP high; a negative current means VDD sinks it."""
    if not math.isfinite(current_a):
        raise HeaderError(f"the off current {current_a!r} is not a number")
    return current_a * A_TO_NA


def reach(times, values, level, rising, start, stop=None):
    """First time in [start, stop] at which the values are at or past the level (above it when
    rising), linearly interpolated between samples; None when they never are."""
    stop = times[-1] if stop is None else stop
    past = (lambda value: value >= level) if rising else (lambda value: value <= level)
    previous = None
    for time, value in zip(times, values):
        if time < start:
            previous = (time, value)
            continue
        if previous is not None and previous[0] < start:
            (t0, v0), (t1, v1) = previous, (time, value)
            previous = (start, v0 + (v1 - v0) * (start - t0) / (t1 - t0))
        if previous is not None and past(previous[1]):
            return previous[0]
        if past(value):
            if previous is None:
                found = time
            else:
                t0, v0 = previous
                found = t0 + (level - v0) * (time - t0) / (value - v0)
            return found if found <= stop else None
        if time >= stop:
            return None
        previous = (time, value)
    return None


def crossing(times, values, level, rising, start=0.0):
    """Time after start at which the values pass through the level in the given direction, from
    strictly one side to the other, linearly interpolated."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= start:
            continue
        passes = v0 < level <= v1 if rising else v0 > level >= v1
        if passes:
            found = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if found >= start:
                return found
    raise HeaderError(f"the waveform never {'rises' if rising else 'falls'} through {level:g} V")


def switching(times, sleep, vddv, vdd):
    """(collapse ns, wake ns, notes) from SLEEP and VDDV over the collapse and wake windows.

    Collapse runs from SLEEP rising through half of VDD to VDDV below 10% of VDD, wake from SLEEP
    falling through half of VDD to VDDV above 90%. A level not reached in its window gives the
    window's length, with a note.
    """
    notes = []
    half = vdd / 2
    asleep = crossing(times, sleep, half, True)
    awake = crossing(times, sleep, half, False, asleep)
    low = reach(times, vddv, COLLAPSE_SHARE * vdd, False, asleep, awake)
    if low is None:
        low = awake
        notes.append(f"VDDV stayed above {COLLAPSE_SHARE:.0%} of VDD for the {(awake - asleep) * S_TO_NS:g} ns "
                     "of the collapse window, so its figure is that window")
    high = reach(times, vddv, WAKE_SHARE * vdd, True, awake)
    if high is None:
        high = times[-1]
        notes.append(f"VDDV stayed below {WAKE_SHARE:.0%} of VDD for the {(high - awake) * S_TO_NS:g} ns "
                     "of the wake window, so its figure is that window")
    return (low - asleep) * S_TO_NS, (high - awake) * S_TO_NS, notes


def rise_delay(times, falling_input, output, vdd):
    """(ns, reached) from the input falling through half of VDD to the output rising through it.
    An output still below at the end gives the time to the end, and reached False."""
    half = vdd / 2
    start = crossing(times, falling_input, half, False)
    end = reach(times, output, half, True, start)
    if end is None:
        return (times[-1] - start) * S_TO_NS, False
    return (end - start) * S_TO_NS, True


def penalty(gated, supplied):
    """(percent, arc): the rise delay of the arc that is slowest behind the header, against the
    same arc's on VDD."""
    if not gated or set(gated) != set(supplied):
        raise HeaderError(f"the arcs behind the header {sorted(gated)} and on VDD {sorted(supplied)} differ")
    for name, value in list(gated.items()) + list(supplied.items()):
        if not value > 0:
            raise HeaderError(f"arc {name} has a rise delay of {value:g} ns")
    worst = max(sorted(gated), key=lambda name: gated[name])
    return (gated[worst] / supplied[worst] - 1) * 100, worst


def fo4_load(library, path, cell=GATED):
    """pF: four times the cell's largest input capacitance in a Liberty."""
    where = f"Liberty {path} cell {cell}"
    try:
        found = library_cell(library, cell, path)
    except CompareError as problem:
        raise HeaderError(str(problem)) from None
    capacitances = []
    for pin in found.get_groups("pin"):
        name = name_of(pin.args[0])
        try:
            direction = attribute(pin, "direction", f"{where} pin {name}")
            if name_of(direction) != "input":
                continue
            value = attribute(pin, "capacitance", f"{where} pin {name}")
            if value is None:
                raise HeaderError(f"{where} pin {name} has no capacitance")
            capacitances.append(number(value, f"{where} pin {name} capacitance"))
        except CompareError as problem:
            raise HeaderError(str(problem)) from None
    if not capacitances or min(capacitances) <= 0:
        raise HeaderError(f"{where} has no input with a positive capacitance")
    return FANOUT * max(capacitances)


# netlists and decks
def read_ports(netlist, cell):
    try:
        return spice.ports(netlist, cell)
    except spice.SpiceError as problem:
        raise HeaderError(str(problem)) from None


def instance(name, cell, netlist, nodes):
    """An instance line with the ports in the netlist's order, each on its node."""
    ports = read_ports(netlist, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise HeaderError(f"subcircuit {cell} in {netlist} has ports {', '.join(missing)} that the bench does not join")
    unknown = [port for port in nodes if port not in ports]
    if unknown:
        raise HeaderError(f"subcircuit {cell} in {netlist} has no port {', '.join(unknown)}")
    return f"x{name} {' '.join(nodes[port] for port in ports)} {cell}"


def includes(setup, *netlists):
    return [*setup.lines, *(f".include {Path(netlist).resolve()}" for netlist in netlists)]


def header_at(name, setup, sleep, vdd, vddv, vss="vss"):
    return instance(name, setup.header_cell, setup.netlists.header, {"SLEEP": sleep, "VDD": vdd, "VDDV": vddv, "VSS": vss})


def idle_cells(setup, vddv, count=IDLE_COUNT):
    """Inverters with their inputs held at VSS, as a collapsed row leaves them."""
    return [instance(f"idle{index}", IDLE, setup.netlists.idle, {"A": "vss", "Y": f"idle{index}", "VDD": vddv, "VSS": "vss"})
            for index in range(count)]


def static_deck(setup):
    """Operating points of the on, off and sleep conditions, and a sweep of SLEEP for the overlap current."""
    vdd = setup.corner.vdd
    lines = [f"bijou {setup.header_cell} operating points at {setup.corner.name}",
             *includes(setup, setup.netlists.header, setup.netlists.idle), "vvss vss 0 0",
             "* on: SLEEP low, VDDV held 50 mV below VDD",
             header_at("on", setup, "sleep_on", "vdd_on", "vddv_on"),
             "vvdd_on vdd_on 0 {vdd}", "vsleep_on sleep_on 0 0", f"vvddv_on vddv_on 0 {{vdd-{ON_DROP_V:g}}}",
             "* off: SLEEP high, VDDV held at VSS",
             header_at("off", setup, "sleep_off", "vdd_off", "vddv_off"),
             "vvdd_off vdd_off 0 {vdd}", "vsleep_off sleep_off 0 {vdd}", "vvddv_off vddv_off 0 0",
             "* sleep: SLEEP high, idle inverters on VDDV",
             header_at("sleep", setup, "sleep_s", "vdd_s", "vddv_s"),
             "vvdd_s vdd_s 0 {vdd}", "vsleep_s sleep_s 0 {vdd}",
             *idle_cells(setup, "vddv_s"),
             "* overlap: SLEEP swept with VDDV open",
             header_at("overlap", setup, "sleep_o", "vdd_o", "vddv_o"),
             "vvdd_o vdd_o 0 {vdd}", "vsleep_o sleep_o 0 0",
             ".control", "set num_threads=1", "set wr_singlescale",
             "op", "echo static $&i(vvdd_on) $&i(vvdd_off) $&v(vddv_s)",
             f"dc vsleep_o 0 {vdd:g} {vdd / 200:g}", "wrdata overlap.txt i(vvdd_o)",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def switching_deck(setup):
    """SLEEP rises, VDDV collapses, SLEEP falls and VDDV wakes, with the idle row and 200 fF on VDDV."""
    vdd = setup.corner.vdd
    ramp = ramp_ns(SLEW_NS)
    fall = EDGE_NS + COLLAPSE_WINDOW_NS
    end = fall + WAKE_WINDOW_NS
    lines = [f"bijou {setup.header_cell} collapse and wake at {setup.corner.name}",
             *includes(setup, setup.netlists.header, setup.netlists.idle),
             "vvss vss 0 0", "vvdd vdd 0 {vdd}",
             header_at("header", setup, "sleep", "vdd", "vddv"),
             *idle_cells(setup, "vddv"),
             f"cvddv vddv 0 {VDDV_LOAD_FF:g}f",
             f"vsleep sleep 0 pwl(0 0 {EDGE_NS:g}n 0 {EDGE_NS + ramp:.6g}n {vdd:g} {fall:g}n {vdd:g} {fall + ramp:.6g}n 0)",
             OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 0.01n {end:g}n 0 0.5n", "wrdata switching.txt v(sleep) v(vddv)",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def delay_deck(setup, arc, side, load_pf, shared=1):
    """The gated cell on VDD and `shared` copies behind one header, the input falling."""
    vdd = setup.corner.vdd
    ramp = ramp_ns(SLEW_NS)
    pin = arc.input.lower()
    entry = table_entry(GATED)
    output = arc.output

    def nodes(y, supply):
        found = {name: name.lower() for name in entry.inputs}
        found.update({output: y, "VDD": supply, "VSS": "vss"})
        return found

    lines = [f"bijou {GATED} {arc.input} to {output} behind {setup.header_cell} at {setup.corner.name}",
             *includes(setup, setup.netlists.header, setup.netlists.gated),
             "vvss vss 0 0", "vvdd vdd 0 {vdd}",
             instance("supplied", GATED, setup.netlists.gated, nodes("y_vdd", "vdd")),
             f"cload_vdd y_vdd 0 {load_pf:.6g}p",
             header_at("header", setup, "sleep", "vdd", "vddv"), "vsleep sleep 0 0"]
    for index in range(shared):
        lines += [instance(f"gated{index}", GATED, setup.netlists.gated, nodes(f"y_gated{index}", "vddv")),
                  f"cload_gated{index} y_gated{index} 0 {load_pf:.6g}p"]
    lines += [f"v{name.lower()} {name.lower()} 0 {level * vdd:g}" for name, level in side]
    lines += [f"v{pin} {pin} 0 pwl(0 {vdd:g} {EDGE_NS:g}n {vdd:g} {EDGE_NS + ramp:.6g}n 0)",
              OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 0.001n {EDGE_NS + DELAY_WINDOW_NS:g}n 0 0.002n", f"wrdata delay.txt v({pin}) v(y_vdd) v(y_gated0)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# runs
def run(deck, folder, name):
    try:
        output = spice.run(deck, folder, name)
    except spice.SpiceError as problem:
        raise HeaderError(str(problem)) from None
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise HeaderError(f"ngspice reported '{errors[0].strip()}' on {Path(folder) / name}.sp")
    return output


def read_columns(path, count):
    """Rows of `count` numbers that wrdata wrote, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise HeaderError(f"ngspice wrote no {path}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != count:
            raise HeaderError(f"{path}: a row has {len(words)} columns, not {count}: {line.strip()!r}")
        try:
            rows.append([spice.number(word, str(path)) for word in words])
        except spice.SpiceError as problem:
            raise HeaderError(str(problem)) from None
    if len(rows) < 2:
        raise HeaderError(f"{path} holds {len(rows)} rows")
    if any(later[0] < earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise HeaderError(f"{path}: the scale does not rise")
    return [list(column) for column in zip(*rows)]


def static(setup):
    """{on_ohm, off_na, sleep_vddv_v, overlap_ua}."""
    folder = setup.folder / "static"
    output = run(static_deck(setup), folder, "static")
    found = [line.split() for line in output.splitlines() if line.split()[:1] == ["static"]]
    if len(found) != 1 or len(found[0]) != 4:
        raise HeaderError(f"{folder / 'static'}.log holds no line of the three operating points")
    try:
        drawn_on, drawn_off, vddv = (spice.number(word, f"{folder / 'static'}.log") for word in found[0][1:])
    except spice.SpiceError as problem:
        raise HeaderError(str(problem)) from None
    _, current = read_columns(folder / "overlap.txt", 2)
    # a supply that delivers current shows it negative
    return {"on_ohm": on_resistance(-drawn_on), "off_na": off_current(-drawn_off), "sleep_vddv_v": vddv,
            "overlap_ua": max(-value for value in current) * A_TO_UA}


def transient(setup):
    """{collapse_ns, wake_ns}, and notes."""
    folder = setup.folder / "switching"
    run(switching_deck(setup), folder, "switching")
    times, sleep, vddv = read_columns(folder / "switching.txt", 3)
    collapse, wake, notes = switching(times, sleep, vddv, setup.corner.vdd)
    return {"collapse_ns": collapse, "wake_ns": wake}, notes


def rise_arcs():
    """(arc, side) of every rise of the gated cell's output, each side state on its own."""
    entry = table_entry(GATED)
    try:
        found = logic.arcs(entry.inputs, entry.outputs, entry.logic)
    except ValueError as problem:
        raise HeaderError(f"{GATED}: {problem}") from None
    if any(arc.sense != "negative_unate" for arc in found):
        raise HeaderError(f"{GATED} has an arc that is not negative unate; the bench lets its input fall")
    return [(arc, side) for arc in found for side in arc.sides]


def delays(setup, load_pf, shared=1):
    """({arc: ns} behind the header, {arc: ns} on VDD, notes)."""
    jobs = rise_arcs()

    def one(job):
        arc, side = job
        label = arc_label(arc, side)
        name = f"{arc.input}_" + "".join(f"{pin}{level}" for pin, level in side)
        folder = setup.folder / f"delay_{shared}" / name
        run(delay_deck(setup, arc, side, load_pf, shared), folder, "delay")
        times, falling, supplied, gated = read_columns(folder / "delay.txt", 4)
        vdd = setup.corner.vdd
        on_vdd, reached = rise_delay(times, falling, supplied, vdd)
        if not reached or supplied[-1] < (1 - SETTLED) * vdd:
            raise HeaderError(f"{GATED} {label} on VDD did not rise to VDD in {DELAY_WINDOW_NS:g} ns; see {folder}")
        behind, reached = rise_delay(times, falling, gated, vdd)
        note = None if reached else f"{label} behind the header stayed below half of VDD to the end of its window"
        return label, behind, on_vdd, note

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(one, jobs))
    gated = {label: behind for label, behind, _, _ in results}
    supplied = {label: on_vdd for label, _, on_vdd, _ in results}
    return gated, supplied, [note for *_, note in results if note]


def read_load(corner, liberty=None):
    path = Path(liberty) if liberty else Path(str(LIBERTY).format(corner=corner.name))
    try:
        library = read_library(path)
    except CompareError as problem:
        raise HeaderError(str(problem)) from None
    return fo4_load(library, path)


def measure(setup, liberty=None):
    """The printed figures, and notes."""
    load = read_load(setup.corner, liberty)
    with ThreadPoolExecutor(max_workers=3) as pool:
        first = pool.submit(static, setup)
        second = pool.submit(transient, setup)
        third = pool.submit(delays, setup, load)
        figures = first.result()
        switched, notes = second.result()
        gated, supplied, more = third.result()
    figures.update(switched)
    percent, worst = penalty(gated, supplied)
    figures.update({"aoai211_1_penalty_pct": percent, "aoai211_1_rise_ns": gated[worst],
                    "aoai211_1_rise_on_vdd_ns": supplied[worst], "fo4_load_ff": load * 1000})
    notes = notes + more + [f"the slowest rise arc behind the header is {worst}"]
    return figures, notes


def sweep(setup, counts=SWEEP, liberty=None):
    """[(k, percent, arc)]: the penalty with k copies switching together behind one header."""
    load = read_load(setup.corner, liberty)
    rows = []
    for count in counts:
        gated, supplied, notes = delays(setup, load, count)
        if notes:
            raise HeaderError(f"with {count} copies: {notes[0]}")
        rows.append((count, *penalty(gated, supplied)))
    return rows


# signoff or stand-alone
def header_cell(name):
    """The name of a power switch of the cell table."""
    try:
        entry = table_entry(name)
    except KeyError:
        raise HeaderError(f"--header {name}: no such cell in the cell table") from None
    if not entry.switch:
        raise HeaderError(f"--header {name}: not a power switch")
    return entry.name


def setup_of(args, environment):
    """The corner, its model lines, the netlists and the work folder."""
    header = header_cell(args.header)
    netlists = lambda header: Netlists(Path(header), args.extracted / f"{IDLE}.spice", args.extracted / f"{GATED}.spice")
    if environment.get("SIGNOFF_CORNER"):
        try:
            corner, header_file = from_environment(environment)
        except BenchError as problem:
            raise HeaderError(str(problem)) from None
        if args.corner and args.corner != corner.name:
            raise HeaderError(f"--corner {args.corner} and SIGNOFF_CORNER {corner.name} differ")
        if not header_file.is_file():
            raise HeaderError(f"corner header {header_file} is missing")
        netlist = args.netlist or environment.get("SIGNOFF_NETLIST")
        folder = args.folder or environment.get("SIGNOFF_DIR")
        if not netlist or not folder:
            raise HeaderError("signoff run without SIGNOFF_NETLIST or SIGNOFF_DIR")
        return Setup(corner, (f".include {header_file.resolve()}",), netlists(netlist), Path(folder), header)
    if not args.corner:
        raise HeaderError("no corner: give --corner or set SIGNOFF_CORNER")
    corner = spec_corner(args.corner)
    netlist = args.netlist or EXTRACTED / f"{header}.spice"
    folder = args.folder or WORK / header / corner.name
    return Setup(corner, tuple(spice.models(corner)), netlists(netlist), Path(folder), header)


@command
def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="a corner of the specification, where $SIGNOFF_CORNER is not set")
    parser.add_argument("--header", default=HEADER, metavar="CELL", help=f"the header switch (default: {HEADER})")
    parser.add_argument("--netlist", type=Path, help="default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help=f"folder of the {IDLE} and {GATED} netlists")
    parser.add_argument("--liberty", type=Path, help=f"Liberty of {GATED}'s input capacitance (default: lib/ of the corner)")
    parser.add_argument("--folder", type=Path, help="default: $SIGNOFF_DIR, else build/header/CELL/CORNER")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--sweep", type=int, nargs="+", metavar="K",
                        help=f"print the penalty of K copies of {GATED} behind one header instead")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        spice.set_jobs(args.jobs)
        setup = setup_of(args, environment)
        check_folder(setup.folder)
        if args.sweep:
            if min(args.sweep) < 1:
                raise HeaderError("a copy count is one or more")
            rows = sweep(setup, args.sweep, args.liberty)
        else:
            figures, notes = measure(setup, args.liberty)
    except (HeaderError, ConditionsError, FolderError, ValueError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    if args.sweep:
        print(f"{GATED} behind one {setup.header_cell} at {setup.corner.name}, slowest rise arc")
        for count, percent, arc in rows:
            print(f"k {count}: penalty {percent:.2f}% on {arc}")
        return 0
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
