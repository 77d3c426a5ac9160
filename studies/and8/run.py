"""The 8-input AND of Advances in CMOS Circuits, Fig. 11, in its three shapes at both corners."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bijou.cells import INVERTER, NAND2, NMOS, NOR2, PMOS, network_widths  # noqa: E402
from bijou.cells import cell as cell_entry  # noqa: E402
from bijou.characterise import spice  # noqa: E402
from bijou.characterise.conditions import DELAY_THRESHOLD, corner  # noqa: E402

WORK = ROOT / "build" / "studies" / "and8"
EXTRACTED = ROOT / "build" / "extracted"
RESULTS = Path(__file__).resolve().parent / "results.txt"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW_NS = 0.3294        # the drive benches' slew, 20 to 80%
LOAD_PF = 0.0135        # four bijou_inv_1 inputs
INPUTS = tuple(f"i{index}" for index in range(8))
CELLS = ("bijou_inv_1", "bijou_nand2_1", "bijou_nor2_1")
SHAPES = ("a", "b", "c", "a schematic", "b schematic", "c schematic", "c method")
MODES = ("ideal", "driven")


def nand(count):
    """NAND of `count` inputs sized by the method, input 0 next to Y and the last next to VSS."""
    names = [chr(ord("A") + index) for index in range(count)]
    widths = network_widths(" ".join(names), " + ".join(names))
    ports = [f"I{index}" for index in range(count)]
    lines = [f".subckt nand{count} {' '.join(ports)} Y VDD VSS"]
    for index, (name, port) in enumerate(zip(names, ports)):
        drain = "Y" if index == 0 else f"stack{index}"
        source = "VSS" if index == count - 1 else f"stack{index + 1}"
        lines.append(f"XN{name} {drain} {port} {source} VSS {NMOS} w={widths['N' + name] / 1000:g}u l=0.13u")
        lines.append(f"XP{name} Y {port} VDD VDD {PMOS} w={widths['P' + name] / 1000:g}u l=0.13u")
    lines += [f".ends nand{count}", ""]
    return "\n".join(lines), widths


# the method's widths of the drawn two-input gates, whose series devices were drawn narrower
METHOD = {"bijou_nand2_1": NAND2, "bijou_nor2_1": NOR2, "bijou_inv_1": INVERTER}


def library_schematics():
    """The library cells of the study as schematics with the extracted cells' ports: NAME_schematic
    with the cell table's device sizes, NAME_method with the method's."""
    lines = []
    for variant in ("schematic", "method"):
        for name in CELLS:
            ports = spice.ports(EXTRACTED / f"{name}.spice", name)
            lines.append(f".subckt {name}_{variant} {' '.join(ports)}")
            for device, drain, gate, source, body, model, width in cell_entry(name).devices:
                if variant == "method":
                    width = METHOD[name][("N" if model == NMOS else "P") + "A"]
                lines.append(f"X{device} {drain} {gate} {source} {body} {model} w={width / 1000:g}u l=0.13u")
            lines += [f".ends {name}_{variant}", ""]
    return "\n".join(lines)


def cell(name, instance, pins, variant=""):
    """An instance of a library cell, extracted or a schematic variant, its pins given by port name."""
    nodes = {"VDD": "vdd", "VSS": "vss", **pins}
    ports = spice.ports(EXTRACTED / f"{name}.spice", name)
    return f"x{instance} {' '.join(nodes[port] for port in ports)} {name}{'_' + variant if variant else ''}"


def shape(label):
    """Instance lines of one shape from inputs i0 to i7 to output y."""
    variant = label.partition(" ")[2]
    label = label[0]
    if label == "a":
        return [f"xnand8 {' '.join(INPUTS)} q vdd vss nand8",
                cell("bijou_inv_1", "inverter", {"A": "q", "Y": "y"}, variant)]
    if label == "b":
        return [f"xnand4_0 {' '.join(INPUTS[:4])} q0 vdd vss nand4",
                f"xnand4_1 {' '.join(INPUTS[4:])} q1 vdd vss nand4",
                cell("bijou_nor2_1", "nor", {"A": "q0", "B": "q1", "Y": "y"}, variant)]
    lines = [cell("bijou_nand2_1", f"nand_{index}", {"A": INPUTS[2 * index], "B": INPUTS[2 * index + 1],
                                                     "Y": f"q{index}"}, variant) for index in range(4)]
    lines += [cell("bijou_nor2_1", f"nor_{index}", {"A": f"q{2 * index}", "B": f"q{2 * index + 1}",
                                                   "Y": f"r{index}"}, variant) for index in range(2)]
    lines += [cell("bijou_nand2_1", "nand_last", {"A": "r0", "B": "r1", "Y": "s"}, variant),
              cell("bijou_inv_1", "inverter", {"A": "s", "Y": "y"}, variant)]
    return lines


def deck(label, conditions, switching, mode):
    """The switching input rises and falls with the others high. Driven, every input comes from
    its own bijou_inv_1, whose input takes the ramp inverted."""
    vdd = conditions.vdd
    ramp, first, second, end, step = spice.timing(SLEW_NS, LOAD_PF)
    half = DELAY_THRESHOLD * vdd
    lines = [f"and8 study shape {label} {switching} {mode}", *spice.models(conditions),
             ".include ../nand8.spice", ".include ../nand4.spice", ".include ../library.spice",
             *[f".include {EXTRACTED / name}.spice" for name in CELLS],
             "vvdd vdd 0 {vdd}", "vvss vss 0 0", *shape(label), f"cload y 0 {LOAD_PF:g}p"]
    driven = mode == "driven"
    for pin in INPUTS:
        source = f"s{pin[1:]}" if driven else pin
        if driven:
            lines.append(cell("bijou_inv_1", f"driver{pin[1:]}", {"A": source, "Y": pin}))
        low, high = (vdd, 0) if driven else (0, vdd)
        if pin == switching:
            lines.append(f"v{source} {source} 0 pwl(0 {low:g} {first:.6g}n {low:g} {first + ramp:.6g}n {high:g} "
                         f"{second:.6g}n {high:g} {second + ramp:.6g}n {low:g})")
        else:
            lines.append(f"v{source} {source} 0 {high:g}")
    start = f"s{switching[1:]}" if driven else switching
    rise, fall = ("fall", "rise") if driven else ("rise", "fall")
    lines += [spice.ARC_OPTIONS, ".control", "set num_threads=1",
              f"tran {step / 10:.6g}n {end:.6g}n 0 {step:.6g}n",
              f"meas tran delay1 trig v({start}) val={half:g} {rise}=1 targ v(y) val={half:g} rise=1",
              f"meas tran delay2 trig v({start}) val={half:g} {fall}=1 targ v(y) val={half:g} fall=1",
              f"meas tran charge1 integ i(v{start}) from={first:.6g}n to={second:.6g}n",
              f"meas tran level1 find v(y) at={second - step:.6g}n",
              f"meas tran level2 find v(y) at={end - step:.6g}n",
              f"meas tran crossing3 when v(y)={half:g} cross=3",
              "echo edge $&delay1 $&delay2 $&charge1 $&level1 $&level2",
              "echo crossing $&crossing3",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_edge(task):
    label, conditions, switching, mode = task
    folder = WORK / conditions.name / mode / label.replace(" ", "_")

    # Every run has a folder of its own, because spice.run() copies the kit's .spiceinit into the
    # folder, and a run that reads it while another writes it loses the OSDI models.
    output = spice.run(deck(label, conditions, switching, mode), folder / switching, switching)
    rows = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == ["edge"]]
    if len(rows) != 1 or len(rows[0]) != 5:
        raise SystemExit(f"{folder / switching}: the delays are missing; see its log")
    delay1, delay2, charge, high, low = (spice.number(word, folder / switching) for word in rows[0])

    # ngspice echoes the bare word where the third crossing is not found
    if [line.split() for line in output.splitlines() if line.split()[:1] == ["crossing"]] != [["crossing"]]:
        raise SystemExit(f"{folder / switching}: the output crosses half the supply more than twice")
    if high < 0.9 * conditions.vdd or low > 0.1 * conditions.vdd:
        raise SystemExit(f"{folder / switching}: the output did not settle to the AND of the inputs")
    return {"rise": delay1, "fall": delay2, "capacitance": abs(charge) / conditions.vdd}


def setup(conditions):
    for mode in MODES:
        for label in SHAPES:
            folder = WORK / conditions.name / mode / label.replace(" ", "_")
            folder.mkdir(parents=True, exist_ok=True)
            for count in (8, 4):
                (folder / f"nand{count}.spice").write_text(nand(count)[0])
            (folder / "library.spice").write_text(library_schematics())


def report(results, seconds):
    lines = ["Generated by studies/and8/run.py; do not edit.", "",
             f"date {date.today().isoformat()}, ngspice one thread a run, input slew {SLEW_NS} ns (20-80%), "
             f"load {LOAD_PF * 1000:g} fF, wall time {seconds:.0f} s", ""]
    for count in (8, 4):
        widths = nand(count)[1]
        lines.append(f"nand{count} schematic: NMOS {widths['NA']} nm in series, PMOS {widths['PA']} nm in parallel, "
                     f"L 130 nm")
    lines += ["", "Worst over the eight inputs, each switching with the others high. Ideal: the inputs are ramps.",
              "Driven: each input comes from its own bijou_inv_1, and the delay includes that inverter.",
              "Schematic: the library cells as schematics with the cell table's sizes. c method: shape c from",
              "schematics with the method's widths for the two-input gates.", "",
              "mode    shape       corner           rise ps (input)  fall ps (input)  worst ps  Cin fF"]
    for mode in MODES:
        for corner_name in CORNERS:
            for label in SHAPES:
                edges = results[corner_name, mode, label]
                rise = max(edges, key=lambda pin: edges[pin]["rise"])
                fall = max(edges, key=lambda pin: edges[pin]["fall"])
                worst = max(edges[rise]["rise"], edges[fall]["fall"])
                capacitance = max(edge["capacitance"] for edge in edges.values())
                cin = f"{capacitance * 1e15:6.2f}" if mode == "ideal" else "     -"
                lines.append(f"{mode:7s} {label:11s} {corner_name:16s} {edges[rise]['rise'] * 1e12:7.1f} ({rise})    "
                             f"{edges[fall]['fall'] * 1e12:7.1f} ({fall})    {worst * 1e12:8.1f}  {cin}")
    lines += ["", "Every edge, ps (rise/fall):", ""]
    for mode in MODES:
        for corner_name in CORNERS:
            for label in SHAPES:
                edges = results[corner_name, mode, label]
                lines.append(f"{mode:7s} {label:11s} {corner_name:16s} " + " ".join(
                    f"{pin}:{edges[pin]['rise'] * 1e12:.1f}/{edges[pin]['fall'] * 1e12:.1f}" for pin in INPUTS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    missing = [name for name in CELLS if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        raise SystemExit(f"no extracted {', '.join(missing)}; run make library liberty")

    start = time.monotonic()
    spice.set_jobs(args.jobs)
    tasks = []
    for corner_name in CORNERS:
        conditions = corner(corner_name)
        setup(conditions)
        tasks += [(label, conditions, pin, mode) for mode in MODES for label in SHAPES for pin in INPUTS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        edges = list(pool.map(run_edge, tasks))
    results = {}
    for (label, conditions, pin, mode), edge in zip(tasks, edges):
        results.setdefault((conditions.name, mode, label), {})[pin] = edge
    text = report(results, time.monotonic() - start)
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
