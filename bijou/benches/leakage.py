"""The leakage bench: the extracted matcher asleep behind its headers, against the same block ungated."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bijou import ROOT
from bijou.benches import block as netlist
from bijou.characterise import spice
from bijou.kit import command

EXTRACTED = netlist.EXTRACTED
WORK = ROOT / "build" / "leakage"

# The reference word that the block holds while it sleeps, bit 7 first, and load low. Each code
# pattern differs from it in four bits.
REFERENCE = "10100101"
PATTERNS = {"zeros": "00000000", "ones": "11111111"}
A_TO_NA = 1e9


class LeakageError(Exception):
    """The bench cannot be set up, or a simulation did not give its figures."""


@dataclass(frozen=True)
class Pattern:
    name: str
    sleep_na: float       # drawn from VDD by the gated block asleep
    header_na: float      # of which through the headers
    always_on_na: float   # of which through every other device on VDD
    ungated_na: float     # drawn from VDD by the block with no header and VDDV on VDD
    vddv_v: float         # the switched supply of the gated block asleep

    @property
    def ratio(self):
        return self.ungated_na / self.sleep_na


def ratio_of(sleep_na, ungated_na, name):
    for label, value in (("sleep", sleep_na), ("ungated", ungated_na)):
        if not math.isfinite(value) or value <= 0:
            raise LeakageError(f"pattern {name}: the {label} current is {value:g} nA; a leaking block draws a "
                               "positive current from VDD")
    return ungated_na / sleep_na


def worse(patterns):
    """The pattern with the lower ratio of ungated to sleep current; the first on a tie."""
    if not patterns:
        raise LeakageError("no pattern was simulated")
    for pattern in patterns:
        ratio_of(pattern.sleep_na, pattern.ungated_na, pattern.name)
    return min(patterns, key=lambda pattern: pattern.ratio)


def levels(block, code, vdd):
    """Sources of the block's inputs: code, the held reference, load low and sleep as given elsewhere."""
    if len(code) != len(REFERENCE):
        raise LeakageError(f"code pattern {code} is not {len(REFERENCE)} bits")
    sources = []
    for name, word in (("code", code), ("reference", REFERENCE)):
        bits = netlist.bus(block.ports, name)
        if len(bits) != len(word):
            raise LeakageError(f"{block.name} has {len(bits)} {name} bits, the bench {len(word)}")
        for index, port in enumerate(bits):
            level = vdd if word[len(word) - 1 - index] == "1" else 0
            sources.append(f"v_{port.replace('[', '_').replace(']', '')} {port} 0 {level:g}")
    load = netlist.port_named(block.ports, "load", block.name)
    sources.append(f"v_{load} {load} 0 0")
    return sources


def instance(name, ports, nodes, subcircuit):
    return f"x{name} {' '.join(nodes.get(port, port) for port in ports)} {subcircuit}"


def deck(block, corner_lines, corner_name, vdd, code):
    """Operating points of the gated block asleep and of the ungated block, the same inputs."""
    gated_ports = block.ports + ["vdd_header", "vdd_always_on"]
    ungated_ports = block.ports + [block.switched]
    supply, sleep = block.supply, block.sleep
    ground = netlist.port_named(block.ports, netlist.GROUND, block.name)
    asleep = {supply: "vdd_gated", ground: "0", sleep: "sleep_high", "vdd_header": "vdd_header",
              "vdd_always_on": "vdd_always_on"}
    awake = {supply: "vdd_ungated", ground: "0", sleep: "0", block.switched: "vdd_ungated"}

    # the open outputs of the two blocks must not meet
    asleep.update({port: f"gated_{port}" for port in block.ports if port in ("match",) or port.startswith("next_")})
    awake.update({port: f"ungated_{port}" for port in block.ports if port in ("match",) or port.startswith("next_")})
    lines = [f"bijou {block.name} leakage at {corner_name}, code {code}", *corner_lines,
             netlist.gated(block), netlist.ungated(block),
             instance("gated", gated_ports, asleep, "block_gated"),
             instance("ungated", ungated_ports, awake, "block_ungated"),
             "v_gated vdd_gated 0 {vdd}", "v_header vdd_header 0 {vdd}", "v_always_on vdd_always_on 0 {vdd}",
             "v_ungated vdd_ungated 0 {vdd}", "v_sleep sleep_high 0 {vdd}",
             *levels(block, code, vdd),
             ".control", "set num_threads=1", "op",
             "echo leakage $&i(v_gated) $&i(v_header) $&i(v_always_on) $&i(v_ungated) $&v(xgated." + block.switched + ")",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse(output, where):
    found = [line.split() for line in output.splitlines() if line.split()[:1] == ["leakage"]]
    if len(found) != 1 or len(found[0]) != 6:
        raise LeakageError(f"{where} holds no line of the operating point")
    try:
        values = [spice.number(word, where) for word in found[0][1:]]
    except spice.SpiceError as problem:
        raise LeakageError(str(problem)) from None
    gated, header, always_on, ungated, vddv = values
    # a supply that delivers current shows it negative
    return {"sleep_na": -(gated + header + always_on) * A_TO_NA, "header_na": -header * A_TO_NA,
            "always_on_na": -always_on * A_TO_NA, "ungated_na": -ungated * A_TO_NA, "vddv_v": vddv}


def simulate(block, corner_lines, corner, folder, name, code):
    where = Path(folder) / name
    try:
        output = spice.run(deck(block, corner_lines, corner.name, corner.vdd, code), where, "leakage")
    except spice.SpiceError as problem:
        raise LeakageError(str(problem)) from None
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise LeakageError(f"ngspice reported '{errors[0].strip()}' on {where / 'leakage.sp'}")
    figures = parse(output, f"{where / 'leakage.log'}")
    ratio_of(figures["sleep_na"], figures["ungated_na"], name)
    return Pattern(name, **figures)


def measure(block, corner_lines, corner, folder):
    with ThreadPoolExecutor(max_workers=len(PATTERNS)) as pool:
        jobs = [pool.submit(simulate, block, corner_lines, corner, folder, name, code) for name, code in PATTERNS.items()]
        patterns = [job.result() for job in jobs]
    chosen = worse(patterns)
    figures = {"ungated_over_gated": chosen.ratio, "sleep_na": chosen.sleep_na, "ungated_na": chosen.ungated_na,
               "header_na": chosen.header_na, "always_on_na": chosen.always_on_na,
               "always_on_share": (chosen.header_na + chosen.always_on_na) / chosen.ungated_na,
               "sleep_vddv_v": chosen.vddv_v}
    for pattern in patterns:
        figures[f"sleep_na_{pattern.name}"] = pattern.sleep_na
        figures[f"ungated_na_{pattern.name}"] = pattern.ungated_na
        figures[f"ratio_{pattern.name}"] = pattern.ratio
    return figures, chosen.name


@command
def main(argv=None, environment=None):
    parser = netlist.arguments(__doc__, WORK)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    environment = os.environ if environment is None else environment

    try:
        spice.set_jobs(args.jobs)
        corner, corner_lines, block, folder = netlist.bench_setup(args, environment, EXTRACTED, WORK)
        figures, chosen = measure(block, corner_lines, corner, folder)
    except (LeakageError, *netlist.SETUP_ERRORS) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"note: the worse code pattern at {corner.name} is all {chosen}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
