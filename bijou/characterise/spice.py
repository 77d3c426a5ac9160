"""ngspice decks for one arc of one cell at one corner, and their runs."""

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from bijou.characterise.conditions import (DELAY_THRESHOLD, LOADS_PF, SLEW_LOWER, SLEW_UPPER, SLEWS_NS,
                                           ramp_ns)

KIT = "ihp-sg13g2"
START_NS = 0.1
SETTLED = 0.01   # share of the supply an output may still be from its rail at the end of a window
OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-14 chgtol=1e-16"

# The arc decks take trapezoidal integration, so that the measured integrals of the supply and
# input currents are the charges that the solver moved. The truncation error sets the step at an
# edge, with trtol tightened from 7 to 0.01 because a slow ramp into a multi-stage cell otherwise
# steps over the fast output edge. The step is capped at a quarter of the slower of the input
# ramp's quarter and the load's time scale.
ARC_OPTIONS = ".option method=trap reltol=1e-3 abstol=1e-14 chgtol=1e-16 trtol=0.01"
STEPS_PER_EDGE = 4
LEAST_STEP_NS = 1e-4
SETTLE_NS_PER_PF = 25.0   # window after an edge, beyond 1 ns and the ramp

# figures of a table point as parse_points gives them: delays, slews, input charges, supply
# charges, and the output at the end of each window; 1 is the input's rise, 2 its fall
MEASURES = ("delay1", "delay2", "slew1", "slew2", "charge1", "charge2", "energy1", "energy2", "level1", "level2")


# ngspice runs at once, each one thread; set by the command's --jobs
lanes = threading.BoundedSemaphore(1)


def set_jobs(count):
    global lanes
    if count < 1:
        raise ValueError("the job count is one or more")
    lanes = threading.BoundedSemaphore(count)


class SpiceError(Exception):
    """A deck cannot be written, or ngspice did not give every figure."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise SpiceError(f"the kit's ngspice models are missing under {folder}")
    return folder


def models(corner):
    return [f".lib {kit_folder() / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"netlist {netlist} is missing")
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise SpiceError(f"netlist {netlist} has no subcircuit {cell}")


def node(port):
    return port.lower()


# the cell's supply node behind a header switch
VIRTUAL = "vddv"


def instance(cell, netlist, supply="vdd"):
    """The cell with its VDD port on node `supply`, and the supply sources."""
    nodes = [supply if port == "VDD" else node(port) for port in ports(netlist, cell)]
    return [f".include {Path(netlist).resolve()}", f"xdut {' '.join(nodes)} {cell}",
            "vvdd vdd 0 {vdd}", "vvss vss 0 0"]


def timing(slew, load, settle_ns_per_pf=SETTLE_NS_PER_PF):
    """Edge times of one table point, in ns: ramp, first edge, second edge, end, longest step.

    The arc deck runs each edge alone, from the first edge to the second; the studies' decks, with
    both edges in one transient, run to the end.
    """
    ramp = ramp_ns(slew)
    settle = 1.0 + ramp + settle_ns_per_pf * load
    second = START_NS + ramp + settle
    end = second + ramp + settle
    step = max(LEAST_STEP_NS, max(ramp / 4, 0.005 + load) / STEPS_PER_EDGE)
    return ramp, START_NS, second, end, step


def arc_deck(cell, netlist, corner, arc, side, loads=LOADS_PF, slews=SLEWS_NS, header=None,
             settle_ns_per_pf=SETTLE_NS_PER_PF, switch=None):
    """One ngspice deck that sweeps every slew and load of the table for one arc and side state.

    Each point takes two transients, one for the input's rise and one for its fall, and each
    starts from the operating point with the input at its level before the edge. A header file,
    where given, stands in for the corner's model lines. A switch, where given, is the deck lines
    of a header switch from vdd to VIRTUAL, and the cell's VDD is then on VIRTUAL.
    """
    vdd = corner.vdd
    first_out, second_out = ("fall", "rise") if arc.sense == "negative_unate" else ("rise", "fall")
    pin, out = node(arc.input), node(arc.output)
    setup = [f".include {Path(header).resolve()}"] if header else models(corner)
    lines = [f"bijou {cell} {arc.input} to {arc.output} at {corner.name}", *setup,
             *instance(cell, netlist, VIRTUAL if switch else "vdd"), *(switch or [])]
    lines += [f"v{node(name)} {node(name)} 0 {level * vdd:g}" for name, level in side]
    lines += [".param ramp=1n edge=1n before=0 after=1",
              f"vin {pin} 0 pwl(0 {{before}} {{edge}} {{before}} {{edge+ramp}} {{after}})",
              f"cload {out} 0 1f",
              ARC_OPTIONS,
              ".control", "set num_threads=1"]
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOWER * vdd, SLEW_UPPER * vdd

    # ngspice keeps each result as a vector of the plot, where it hides a node of the same name
    clash = sorted(set(MEASURES) & {node(port) for port in ports(netlist, cell)})
    if clash:
        raise SpiceError(f"{cell} has a port named as a measurement of the deck: {', '.join(clash)}")

    # the input's rise is window 1, its fall window 2
    windows = ((1, 0, vdd, "rise", first_out), (2, vdd, 0, "fall", second_out))
    for row, slew_ns in enumerate(slews):
        for column, load_pf in enumerate(loads):
            ramp, edge, stop, _, step = timing(slew_ns, load_pf, settle_ns_per_pf)
            for window, before, after, input_edge, output_edge in windows:
                delay, slew, charge, energy, level = (f"{name}{window}" for name in ("delay", "slew", "charge", "energy", "level"))
                start, finish = (low, high) if output_edge == "rise" else (high, low)
                lines += [f"alterparam ramp={ramp:.6g}n", f"alterparam edge={edge:.6g}n",
                          f"alterparam before={before:g}", f"alterparam after={after:g}",
                          "reset", f"alter cload {load_pf:.6g}p",
                          f"tran {step / 10:.6g}n {stop:.6g}n 0 {step:.6g}n",
                          f"meas tran {delay} trig v({pin}) val={half:g} {input_edge}=1 targ v({out}) val={half:g} {output_edge}=1",
                          f"meas tran {slew} trig v({out}) val={start:g} {output_edge}=1 targ v({out}) val={finish:g} {output_edge}=1",
                          f"meas tran {charge} integ i(vin) from={edge:.6g}n to={stop:.6g}n",
                          f"meas tran {energy} integ i(vvdd) from={edge:.6g}n to={stop:.6g}n",
                          f"meas tran {level} find v({out}) at={stop - step:.6g}n",
                          f"echo point {row} {column} {window} $&{delay} $&{slew} $&{charge} $&{energy} $&{level}",
                          "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, netlist, corner, inputs, states):
    """One deck with an operating point for each input state."""
    lines = [f"bijou {cell} leakage at {corner.name}", *models(corner), *instance(cell, netlist)]
    lines += [f".param level_{node(pin)}=0" for pin in inputs]
    lines += [f"v{node(pin)} {node(pin)} 0 {{level_{node(pin)}}}" for pin in inputs]
    lines += [".control", "set num_threads=1"]
    for index, state in enumerate(states):
        lines += [f"alterparam level_{node(pin)}={level * corner.vdd:g}" for pin, level in state]
        currents = " ".join(f"$&i(v{node(pin)})" for pin in inputs)
        lines += ["reset", "op", f"echo state {index} $&i(vvdd) {currents}".rstrip(), "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, name):
    """Runs ngspice on the deck in its own folder and returns its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_folder() / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"{spiceinit} is missing")
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with lanes:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}); see {name}.log")
    return output


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"{where}: {text!r} is not finite")
    return value


def parse_points(output, vdd, where="ngspice", slews=SLEWS_NS, loads=LOADS_PF):
    """{(row, column): the ten figures of a point, in the order of MEASURES}, every window of every
    point of the table present and settled."""
    windows = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        if len(words) != 9:
            raise SpiceError(f"{where}: a table point lacks figures: {line.strip()!r}")
        if not all(word.isdigit() for word in words[1:4]):
            raise SpiceError(f"{where}: a table point has no row, column and window: {line.strip()!r}")
        row, column, window = (int(word) for word in words[1:4])
        if row >= len(slews) or column >= len(loads) or window not in (1, 2):
            raise SpiceError(f"{where}: point {row} {column} window {window} lies outside the table")
        if (row, column, window) in windows:
            raise SpiceError(f"{where}: point {row} {column} window {window} appears twice")
        windows[row, column, window] = [number(word, where) for word in words[4:]]
    missing = [(row, column, window) for row in range(len(slews)) for column in range(len(loads))
               for window in (1, 2) if (row, column, window) not in windows]
    if missing:
        row, column, window = missing[0]
        raise SpiceError(f"{where}: {len(missing)} table windows are missing, the first at slew {row} load {column} window {window}")

    # the two windows' figures interleaved, delay1 delay2 slew1 slew2 and so on
    points = {}
    for row in range(len(slews)):
        for column in range(len(loads)):
            values = [value for pair in zip(windows[row, column, 1], windows[row, column, 2]) for value in pair]
            first, second = values[8], values[9]
            if min(abs(first), abs(first - vdd)) > SETTLED * vdd or min(abs(second), abs(second - vdd)) > SETTLED * vdd:
                raise SpiceError(f"{where}: the output had not settled at slew {row} load {column}")
            points[row, column] = values
    return points


def parse_states(output, count, sources, where="ngspice"):
    """Currents of each leakage state, in A (negative: delivered by the source), one per source."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["state"]:
            if len(words) != 2 + sources:
                raise SpiceError(f"{where}: a leakage state lacks its currents: {line.strip()!r}")
            found[int(words[1])] = [number(word, where) for word in words[2:]]
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise SpiceError(f"{where}: leakage states {missing} are missing")
    return [found[index] for index in range(count)]
