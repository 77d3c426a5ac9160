"""The block-penalty bench: the extracted matcher's code-to-match delay behind its headers, against
the same block on an ideal VDDV."""

import os
import sys
from pathlib import Path

from bijou import ROOT
from bijou.benches import block as netlist
from bijou.benches.header import HeaderError, crossing, read_columns, reach
from bijou.characterise import spice
from bijou.characterise.conditions import ramp_ns
from bijou.kit import command
from bijou.kit_compare import SLEW_NS

EXTRACTED = netlist.EXTRACTED
WORK = ROOT / "build" / "block_penalty"

# The reference held through the run, bit 7 first, and its complement: every code bit switches
# at each edge, first to the reference (match rises), then back (match falls).
REFERENCE = "10100101"
MATCH_LOAD_FF = 13.5      # four bijou_inv_1 inputs, as matcher.sdc loads the port
EDGE_NS = 1.0
WINDOW_NS = 5.0
STEP_NS = 0.01
S_TO_NS = 1e9


class PenaltyError(Exception):
    """The bench cannot be set up, or the block did not switch."""


def complement(word):
    return "".join("1" if bit == "0" else "0" for bit in word)


def penalty(gated_ns, ideal_ns):
    """Percent by which the delay behind the headers exceeds the delay on the ideal supply."""
    if not gated_ns > 0 or not ideal_ns > 0:
        raise PenaltyError(f"delays of {gated_ns:g} ns behind the headers and {ideal_ns:g} ns on the ideal "
                           "supply; both must be positive")
    return (gated_ns / ideal_ns - 1) * 100


def worst(edges):
    """(edge, percent) of the larger penalty; the first on a tie."""
    if not edges:
        raise PenaltyError("no edge was measured")
    name = max(edges, key=lambda edge: edges[edge])
    return name, edges[name]


def code_sources(block, vdd):
    """Every code bit from the complement of the reference to the reference and back, the held
    reference, and load and sleep low."""
    ramp = ramp_ns(SLEW_NS)
    back = EDGE_NS + WINDOW_NS
    start = complement(REFERENCE)
    lines = []
    for name, word in (("code", None), ("reference", REFERENCE)):
        bits = netlist.bus(block.ports, name)
        if len(bits) != len(REFERENCE):
            raise PenaltyError(f"{block.name} has {len(bits)} {name} bits, the bench {len(REFERENCE)}")
        for index, port in enumerate(bits):
            source = f"v_{port.replace('[', '_').replace(']', '')} {port} 0"
            if word is not None:
                lines.append(f"{source} {vdd if word[-1 - index] == '1' else 0:g}")
                continue
            low, high = (0, vdd) if start[-1 - index] == "0" else (vdd, 0)
            lines.append(f"{source} pwl(0 {low:g} {EDGE_NS:g}n {low:g} {EDGE_NS + ramp:.6g}n {high:g} "
                         f"{back:g}n {high:g} {back + ramp:.6g}n {low:g})")
    for name in ("load", "sleep"):
        port = netlist.port_named(block.ports, name, block.name)
        lines.append(f"v_{port} {port} 0 0")
    return lines


def deck(block, corner_lines, corner_name, vdd):
    match = netlist.port_named(block.ports, "match", block.name)
    supply = block.supply
    ground = netlist.port_named(block.ports, netlist.GROUND, block.name)
    outputs = [port for port in block.ports if port == match or port.startswith("next_reference")]

    def nodes(prefix, extra):
        found = {supply: "vdd", ground: "0", **extra}
        found.update({port: f"{prefix}_{port}" for port in outputs})
        return found

    gated = nodes("gated", {})
    ideal = nodes("ideal", {block.switched: "vdd"})
    gated_line = f"xgated {' '.join(gated.get(port, port) for port in block.ports)} {block.name}"
    ideal_ports = block.ports + [block.switched]
    ideal_line = f"xideal {' '.join(ideal.get(port, port) for port in ideal_ports)} block_ideal"
    end = EDGE_NS + 2 * WINDOW_NS
    lines = [f"bijou {block.name} code to match behind its headers and on an ideal VDDV at {corner_name}",
             *corner_lines, netlist.subcircuit(block, block.name, block.ports, block.devices),
             netlist.ungated(block, "block_ideal"), gated_line, ideal_line,
             f"c_gated gated_{match} 0 {MATCH_LOAD_FF:g}f", f"c_ideal ideal_{match} 0 {MATCH_LOAD_FF:g}f",
             "v_vdd vdd 0 {vdd}", *code_sources(block, vdd),
             f"e_probe code_probe 0 {netlist.bus(block.ports, 'code')[0]} 0 1", spice.OPTIONS,
             ".control", "set num_threads=1", "set wr_singlescale",
             f"tran {STEP_NS:g}n {end:g}n 0 {STEP_NS:g}n",
             f"wrdata penalty.txt v(code_probe) v(gated_{match}) v(ideal_{match}) v(xgated.{block.switched})",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def delay(times, code, output, vdd, rising, start, label):
    """ns from the code bit through half of VDD to the output through half of VDD, after start."""
    half = vdd / 2
    code_rising = REFERENCE[-1] == "1" if rising else REFERENCE[-1] == "0"
    try:
        begin = crossing(times, code, half, code_rising, start)
    except HeaderError as problem:
        raise PenaltyError(f"code[0] at the {'rising' if rising else 'falling'} edge of match: {problem}") from None
    end = reach(times, output, half, rising, begin)
    if end is None:
        raise PenaltyError(f"match of the block {label} never {'rose' if rising else 'fell'} through half of VDD "
                           f"in the {times[-1] * S_TO_NS - begin * S_TO_NS:.3g} ns after its code edge; "
                           "the block did not switch")
    return (end - begin) * S_TO_NS


def measure(block, corner_lines, corner, folder):
    where = Path(folder)
    try:
        output = spice.run(deck(block, corner_lines, corner.name, corner.vdd), where, "penalty")
    except spice.SpiceError as problem:
        raise PenaltyError(str(problem)) from None
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise PenaltyError(f"ngspice reported '{errors[0].strip()}' on {where / 'penalty.sp'}")
    try:
        times, code, gated, ideal, vddv = read_columns(where / "penalty.txt", 5)
    except HeaderError as problem:
        raise PenaltyError(str(problem)) from None
    vdd = corner.vdd
    half = vdd / 2
    for label, values in (("behind its headers", gated), ("on the ideal supply", ideal)):
        if reach(times, values, half, False, 0, EDGE_NS * 1e-9) is None:
            raise PenaltyError(f"match of the block {label} is not low before the first code edge; "
                               "the block does not work")
    second = (EDGE_NS + WINDOW_NS) * 1e-9
    figures = {}
    for edge, rising, start in (("rise", True, 0.0), ("fall", False, second)):
        behind = delay(times, code, gated, vdd, rising, start, "behind its headers")
        on_ideal = delay(times, code, ideal, vdd, rising, start, "on the ideal supply")
        figures[f"{edge}_ns"] = behind
        figures[f"{edge}_ideal_ns"] = on_ideal
        figures[f"{edge}_penalty_pct"] = penalty(behind, on_ideal)
    edge, percent = worst({"rise": figures["rise_penalty_pct"], "fall": figures["fall_penalty_pct"]})
    figures = {"penalty_pct": percent, **figures, "vddv_lowest_v": min(vddv[1:])}
    return figures, edge


@command
def main(argv=None, environment=None):
    parser = netlist.arguments(__doc__, WORK)
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        corner, corner_lines, block, folder = netlist.bench_setup(args, environment, EXTRACTED, WORK)
        figures, edge = measure(block, corner_lines, corner, folder)
    except (PenaltyError, *netlist.SETUP_ERRORS) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"note: the larger penalty at {corner.name} is on the {edge} of match", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
