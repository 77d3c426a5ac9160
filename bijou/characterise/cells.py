"""Characterisation of one cell at one corner: its arcs, pin capacitances and leakage."""

import itertools
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bijou.characterise import logic, spice
from bijou.characterise.conditions import LOADS_PF, SLEWS_NS, loads_for, ramp_ns

SECONDS_TO_NS = 1e9
FARADS_TO_PF = 1e12
JOULES_TO_PJ = 1e12
WATTS_TO_PW = 1e12


@dataclass
class Timing:
    arc: logic.Arc
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list
    rise_power: list
    fall_power: list
    parts: list = field(default_factory=list)   # of a non_unate arc, one Timing for each side state


@dataclass
class Result:
    cell: str
    corner: object
    timings: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)       # pin: (rise, fall) in pF
    leakage: list = field(default_factory=list)           # (state, pW)
    runs: int = 0
    loads: tuple = LOADS_PF
    slews: tuple = SLEWS_NS


def tables_of(points, arc, vdd, loads=LOADS_PF, slews=SLEWS_NS):
    """Delay, transition and energy tables of one side state, from the parsed points."""
    rows, columns = range(len(slews)), range(len(loads))

    def table(index, scale=1.0, less=None):
        return [[points[row, column][index] * scale - (less(column) if less else 0) for column in columns] for row in rows]

    # figures of a point, as spice.MEASURES names them; window 1 is the input's rise
    load_energy = lambda column: loads[column] * vdd * vdd   # pF V^2 = pJ
    drawn = -vdd * JOULES_TO_PJ
    first = {"delay": table(0, SECONDS_TO_NS), "slew": table(2, SECONDS_TO_NS)}
    second = {"delay": table(1, SECONDS_TO_NS), "slew": table(3, SECONDS_TO_NS)}
    if arc.sense == "negative_unate":
        fall, rise = first, second
        fall_power, rise_power = table(6, drawn), table(7, drawn, load_energy)
    else:
        rise, fall = first, second
        rise_power, fall_power = table(6, drawn, load_energy), table(7, drawn)
    return {"cell_rise": rise["delay"], "cell_fall": fall["delay"], "rise_transition": rise["slew"],
            "fall_transition": fall["slew"], "rise_power": rise_power, "fall_power": fall_power}


def input_capacitance(points, vdd):
    """Charge over swing at the fastest slew and lightest load, (rise, fall) in pF."""
    values = points[0, 0]
    return -values[4] / vdd * FARADS_TO_PF, values[5] / vdd * FARADS_TO_PF


def combine(arc, per_side):
    """The arc's Timing: the entry-by-entry worst of its side states' tables. A non_unate arc also
    keeps each side state's own tables, for its groups with a when condition."""
    worst = {key: logic.worst([tables[key] for tables in per_side]) for key in per_side[0]}
    parts = []
    if arc.sense == "non_unate":
        parts = [Timing(part, **tables) for part, tables in zip(arc.parts(), per_side)]
    return Timing(arc, **worst, parts=parts)


def characterise_arc(cell, netlist, corner, arc, folder, loads=LOADS_PF, settle_ns_per_pf=spice.SETTLE_NS_PER_PF,
                     slews=SLEWS_NS):
    """Worst over the arc's side states, each simulated in its own run; returns (Timing, capacitance, runs)."""
    # each side state with the sense it has, which differs between the sides of a non_unate arc
    jobs = [(part, side) for part in arc.parts() for side in part.sides]

    def side_run(index, job):
        part, side = job
        name = f"{arc.input}_{arc.output}_{index}"
        deck = spice.arc_deck(cell.name, netlist, corner, part, side, loads, slews, settle_ns_per_pf=settle_ns_per_pf)
        output = spice.run(deck, Path(folder) / name, name)
        return spice.parse_points(output, corner.vdd, f"{cell.name} {name} at {corner.name}", slews, loads)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        every = list(pool.map(side_run, range(len(jobs)), jobs))
    per_side = [tables_of(points, part, corner.vdd, loads, slews) for points, (part, _) in zip(every, jobs)]
    capacitances = [input_capacitance(points, corner.vdd) for points in every]
    rise = max(value[0] for value in capacitances)
    fall = max(value[1] for value in capacitances)
    return combine(arc, per_side), (rise, fall), len(jobs)


def characterise(cell, netlist, corner, folder, settle_ns_per_pf=spice.SETTLE_NS_PER_PF, loads=None, slews=SLEWS_NS):
    """The cell's arcs, capacitances and leakage at one corner, by default on its drive's load axis."""
    result = Result(cell.name, corner, loads=tuple(loads or loads_for(cell.drive)), slews=tuple(slews))
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"netlist {netlist} is missing")
    arcs = logic.arcs(cell.inputs, cell.outputs, cell.logic)
    with ThreadPoolExecutor(max_workers=max(1, len(arcs))) as pool:
        done = list(pool.map(lambda arc: characterise_arc(cell, netlist, corner, arc, folder, result.loads,
                                                          settle_ns_per_pf, result.slews), arcs))
    for timing, capacitance, runs in done:
        arc = timing.arc
        result.timings.append(timing)
        result.runs += runs
        old = result.capacitance.get(arc.input, (0.0, 0.0))
        result.capacitance[arc.input] = (max(old[0], capacitance[0]), max(old[1], capacitance[1]))
    result.leakage = leakage(cell, netlist, corner, folder)
    result.runs += 1
    return result


def leakage(cell, netlist, corner, folder):
    """[(state, pW)] for every input state, one operating point each in one run."""
    states = [tuple(zip(cell.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(cell.inputs))]
    output = spice.run(spice.leakage_deck(cell.name, netlist, corner, cell.inputs, states), Path(folder) / "leakage", "leakage")
    currents = spice.parse_states(output, len(states), 1 + len(cell.inputs), f"{cell.name} leakage at {corner.name}")

    # power delivered by every source: the supply and each input held high
    found = []
    for state, (supply, *inputs) in zip(states, currents):
        delivered = -supply * corner.vdd - sum(current * level * corner.vdd for current, (_, level) in zip(inputs, state))
        found.append((state, delivered * WATTS_TO_PW))
    return found


def switch_deck(cell, netlist, corner, slew=SLEWS_NS[0]):
    """The switch input rising and then falling, with the switched supply held at VDD as a row's
    capacitance holds it through an edge; the input's charge over each edge."""
    vdd = corner.vdd
    ramp = ramp_ns(slew)
    first = spice.START_NS
    second = first + ramp + 1.0
    end = second + ramp + 1.0
    pin = spice.node(cell.switch)
    lines = [f"bijou {cell.name} {cell.switch} charge at {corner.name}", *spice.models(corner),
             *spice.instance(cell.name, netlist), f"v{spice.node(cell.switched)} {spice.node(cell.switched)} 0 {{vdd}}",
             f"vin {pin} 0 pwl(0 0 {first:.6g}n 0 {first + ramp:.6g}n {vdd:g} {second:.6g}n {vdd:g} {second + ramp:.6g}n 0)",
             ".option method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16", ".control", "set num_threads=1",
             f"tran {ramp / 400:.6g}n {end:.6g}n 0 {ramp / 40:.6g}n",
             f"meas tran q1 integ i(vin) from={first:.6g}n to={second:.6g}n",
             f"meas tran q2 integ i(vin) from={second:.6g}n to={end:.6g}n",
             "echo charge $&q1 $&q2", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def characterise_switch(cell, netlist, corner, folder, slew=SLEWS_NS[0]):
    """A power switch at one corner: the capacitance of its input and its leakage in each state."""
    if not cell.switch or not cell.switched:
        raise spice.SpiceError(f"{cell.name} is not a power switch in the cell table")
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"netlist {netlist} is missing")
    result = Result(cell.name, corner)
    output = spice.run(switch_deck(cell, netlist, corner, slew), Path(folder) / "charge", "charge")
    found = [line.split() for line in output.splitlines() if line.split()[:1] == ["charge"]]
    where = f"{cell.name} {cell.switch} charge at {corner.name}"
    if len(found) != 1 or len(found[0]) != 3:
        raise spice.SpiceError(f"{where}: ngspice printed no charge of both edges")
    rise, fall = (spice.number(word, where) for word in found[0][1:])
    result.capacitance[cell.switch] = (-rise / corner.vdd * FARADS_TO_PF, fall / corner.vdd * FARADS_TO_PF)
    if min(result.capacitance[cell.switch]) <= 0:
        raise spice.SpiceError(f"{where}: the input's charge gives a capacitance that is not positive")
    result.leakage = leakage(cell, netlist, corner, folder)
    result.runs = 2
    return result
