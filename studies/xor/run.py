"""Three XORs at both corners: the transmission-gate XOR that the library draws, the notes' complete
CMOS XOR and their pass-transistor XOR, each at its own FO4 load and at 0.3 pF."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bijou.cells import INVERTER, MUX2_SIZES, NMOS, PMOS, network_widths, split, finger_widths  # noqa: E402
from bijou.characterise import spice  # noqa: E402
from bijou.characterise.conditions import DELAY_THRESHOLD, corner  # noqa: E402
from bijou.template import default  # noqa: E402

WORK = ROOT / "build" / "studies" / "xor"
RESULTS = Path(__file__).resolve().parent / "results.txt"
DRIVER = ROOT / "build" / "extracted" / "bijou_inv_1.spice"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
SLEW_NS = 0.3294        # the drive benches' slew, 20 to 80%
LIGHT_PF = 0.001        # load while the input capacitance is measured
LARGEST_PF = 0.3        # bijou's max_capacitance
INPUTS = ("A", "B")
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


def device(name, drain, gate, source, model, width_nm):
    body = "VDD" if model == PMOS else "VSS"
    return f"X{name} {drain} {gate} {source} {body} {model} w={width_nm / 1000:g}u l=0.13u"


def inverter(name, output, input_, widths):
    wn, wp = widths
    return [device(f"N{name}_inv", output, input_, "VSS", NMOS, wn),
            device(f"P{name}_inv", output, input_, "VDD", PMOS, wp)]


def gate(name, left, right, on_high, on_low, widths):
    """Transmission gate between left and right, on while on_high is high and on_low low."""
    wn, wp = widths
    return [device(f"N{name}", left, on_high, right, NMOS, wn), device(f"P{name}", left, on_low, right, PMOS, wp)]


def subcircuit(name, lines):
    return "\n".join([f".subckt {name} A B Y VDD VSS", *lines, f".ends {name}", ""])


def transmission_xor():
    """The drawn cell's schematic: the mux2 with S = A, D0 = B and D1 = Bn."""
    lines = inverter("A", "An", "A", MUX2_SIZES["select"])
    lines += inverter("B", "Bn", "B", MUX2_SIZES["data"])
    lines += inverter("Bn", "Bb", "Bn", MUX2_SIZES["data"])
    lines += gate("T0", "Bn", "p", "An", "A", MUX2_SIZES["pass"])
    lines += gate("T1", "Bb", "p", "A", "An", MUX2_SIZES["pass"])
    lines += inverter("Y", "Y", "p", MUX2_SIZES["output"])
    return subcircuit("xor_tg", lines)


# the complex gate's devices by network name: (drain, gate, source)
COMPLEX_PULL_DOWN = {"NA": ("Y", "A", "down0"), "NB": ("down0", "B", "VSS"),
                     "NAn": ("Y", "An", "down1"), "NBn": ("down1", "Bn", "VSS")}
COMPLEX_PULL_UP = {"PA": ("Y", "A", "up0"), "PBn": ("up0", "Bn", "VDD"),
                   "PAn": ("Y", "An", "up1"), "PB": ("up1", "B", "VDD")}


def complex_widths():
    return network_widths("A B + An Bn", "A Bn + An B")


def complex_xor():
    """Digital CMOS Logic Circuits, Complete XOR: two input inverters and Y = A Bn + An B."""
    widths = complex_widths()
    reference = (INVERTER["NA"], INVERTER["PA"])
    lines = inverter("A", "An", "A", reference) + inverter("B", "Bn", "B", reference)
    for name, (drain, gate_node, source) in {**COMPLEX_PULL_DOWN, **COMPLEX_PULL_UP}.items():
        lines.append(device(name, drain, gate_node, source, NMOS if name[0] == "N" else PMOS, widths[name]))
    return subcircuit("xor_cmos", lines)


def pass_widths():
    """Every path from Y to a rail is a gate and, from An, an inverter device: two in series."""
    return network_widths("G I", "G I")


def pass_xor():
    """Digital CMOS Logic Circuits, PTL Example 2: A passes while B is low, An while B is high."""
    widths = pass_widths()
    wide = (widths["NG"], widths["PG"])
    lines = inverter("A", "An", "A", (widths["NI"], widths["PI"]))
    lines += inverter("B", "Bn", "B", (INVERTER["NA"], INVERTER["PA"]))
    lines += gate("T0", "A", "Y", "Bn", "B", wide)
    lines += gate("T1", "An", "Y", "B", "Bn", wide)
    return subcircuit("xor_pass", lines)


def devices(text):
    """(drain, gate, source) of every transistor of a netlist's subcircuit body."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "XM" and len(words) > 5 and "mos" in words[5].lower():
            found.append((words[1], words[2], words[3]))
    return found


def gates_only(text, port):
    """Whether the port reaches transistor gates and no source or drain."""
    return all(port not in (drain, source) for drain, _, source in devices(text))


def sites_estimate(widths_by_input, overhead):
    """Gate columns at the template's finger widths, plus the overhead of the nearest drawn cell."""
    finger_nmos, finger_pmos = finger_widths()
    columns = 0
    for nmos, pmos in widths_by_input:
        columns += max(split(nmos, finger_nmos)[0], split(pmos, finger_pmos)[0])
    return columns, columns + overhead


# circuits of the table: label, subcircuit name, netlist text or file, schematic
def circuits(xor_netlist):
    entries = [("tg", "xor_tg", transmission_xor(), True),
               ("cmos12", "xor_cmos", complex_xor(), True),
               ("pass8", "xor_pass", pass_xor(), True)]
    if xor_netlist:
        entries.insert(1, ("tg drawn", "bijou_xor2_1", Path(xor_netlist).read_text(), False))
    return entries


def subcircuit_ports(text, name):
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise SystemExit(f"no subcircuit {name} in the netlist")


def header(name, text, conditions):
    ports = subcircuit_ports(text, name)
    expected = {"A", "B", "Y", "VDD", "VSS"}
    if set(ports) != expected:
        raise SystemExit(f"{name} has ports {' '.join(ports)}, not A B Y VDD VSS")
    return [*spice.models(conditions), f".include ../{name}.spice",
            f"xdut {' '.join(port.lower() for port in ports)} {name}",
            "vvdd vdd 0 {vdd}", "vvss vss 0 0"]


def arc_deck(name, text, conditions, pin, other_level, load_pf, driven=False):
    """The pin rises and falls with the other input held; delays, input charge, energy and levels.
    Driven, each input comes from its own bijou_inv_1, whose input takes the ramp inverted."""
    vdd = conditions.vdd
    ramp, first, second, end, step = spice.timing(SLEW_NS, load_pf)
    other = "b" if pin == "A" else "a"
    pin = pin.lower()
    half = DELAY_THRESHOLD * vdd
    lines = [f"xor study {name} {pin} with {other} at {other_level}", *header(name, text, conditions)]
    if driven:
        lines.append(f".include {DRIVER}")
        ports = spice.ports(DRIVER, "bijou_inv_1")
        for input_ in ("a", "b"):
            nodes = {"A": f"source_{input_}", "Y": input_, "VDD": "vdd", "VSS": "vss"}
            lines.append(f"xdriver_{input_} {' '.join(nodes[port] for port in ports)} bijou_inv_1")
    source, held = (f"source_{pin}", f"source_{other}") if driven else (pin, other)
    low, high = (vdd, 0) if driven else (0, vdd)
    rise, fall = ("fall", "rise") if driven else ("rise", "fall")
    lines += [f"v{source} {source} 0 pwl(0 {low:g} {first:.6g}n {low:g} {first + ramp:.6g}n {high:g} "
              f"{second:.6g}n {high:g} {second + ramp:.6g}n {low:g})",
              f"v{held} {held} 0 {(high if other_level else low):g}",
              f"cload y 0 {load_pf:g}p", spice.ARC_OPTIONS, ".control", "set num_threads=1",
              f"tran {step / 10:.6g}n {end:.6g}n 0 {step:.6g}n",
              f"let power = -(v(vdd)*i(vvdd) + v({source})*i(v{source}) + v({held})*i(v{held}))",
              f"meas tran delay1 trig v({source}) val={half:g} {rise}=1 targ v(y) val={half:g} cross=1",
              f"meas tran delay2 trig v({source}) val={half:g} {fall}=1 targ v(y) val={half:g} cross=2",
              f"meas tran charge1 integ i(v{source}) from={first:.6g}n to={second:.6g}n",
              f"meas tran charge2 integ i(v{source}) from={second:.6g}n to={end:.6g}n",
              f"meas tran energy1 integ power from={first:.6g}n to={second:.6g}n",
              f"meas tran energy2 integ power from={second:.6g}n to={end:.6g}n",
              f"meas tran level1 find v(y) at={second - step:.6g}n",
              f"meas tran level2 find v(y) at={end - step:.6g}n",
              "let gap = v(vdd) - v(y)",
              f"meas tran gap1 find gap at={second - step:.6g}n",
              f"meas tran gap2 find gap at={end - step:.6g}n",
              f"meas tran crossing3 when v(y)={half:g} cross=3",
              "echo arc $&delay1 $&delay2 $&charge1 $&charge2 $&energy1 $&energy2 $&level1 $&level2 $&gap1 $&gap2",
              "echo crossing $&crossing3",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(name, text, conditions):
    lines = [f"xor study {name} leakage", *header(name, text, conditions),
             ".param level_a=0 level_b=0", "va a 0 {level_a}", "vb b 0 {level_b}",
             ".control", "set num_threads=1"]
    for a, b in STATES:
        lines += [f"alterparam level_a={a * conditions.vdd:g}", f"alterparam level_b={b * conditions.vdd:g}",
                  "reset", "op", "let gap = v(vdd) - v(y)", "echo state $&i(vvdd) $&i(va) $&i(vb) $&v(y) $&gap",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def figures(output, tag, where, count):
    rows = [line.split()[1:] for line in output.splitlines() if line.split()[:1] == [tag]]
    if len(rows) != count or any(len(row) != len(rows[0]) for row in rows):
        raise SystemExit(f"{where}: expected {count} '{tag}' lines of figures; see its log")
    return [[spice.number(word, where) for word in row] for row in rows]


def run_arc(task):
    name, text, conditions, pin, other_level, load_pf, folder, label, driven = task
    deck = arc_deck(name, text, conditions, pin, other_level, load_pf, driven)

    # Every run has a folder of its own, because spice.run() copies the kit's .spiceinit into the
    # folder, and a run that reads it while another writes it loses the OSDI models.
    output = spice.run(deck, folder / label, label)
    (delay1, delay2, charge1, charge2, energy1, energy2, level1, level2, gap1, gap2), = figures(
        output, "arc", folder / label, 1)

    # ngspice echoes the bare word where the third crossing is not found
    if [line.split() for line in output.splitlines() if line.split()[:1] == ["crossing"]] != [["crossing"]]:
        raise SystemExit(f"{folder / label}: the output crosses half the supply more than twice")
    high, low, gap = (level1, level2, gap1) if other_level == 0 else (level2, level1, gap2)
    vdd = conditions.vdd
    if high < 0.5 * vdd or low > 0.5 * vdd:
        raise SystemExit(f"{folder / label}: the output does not follow A xor B")
    return {"delays": (delay1, delay2), "capacitance": max(abs(charge1), abs(charge2)) / vdd,
            "energy": (energy1 + energy2) / 2, "high": high, "low": low, "gap": gap}


def arcs(pool, label, name, text, conditions, load_pf, tag, driven=False):
    folder = WORK / conditions.name / label.replace(" ", "_")
    tasks = [(name, text, conditions, pin, level, load_pf, folder, f"{tag}_{pin.lower()}{level}", driven)
             for pin in INPUTS for level in (0, 1)]
    return list(pool.map(run_arc, tasks))


def study(pool, label, name, text, conditions):
    folder = WORK / conditions.name / label.replace(" ", "_")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(text)

    # input capacitance, then the circuit's own FO4 load
    light = arcs(pool, label, name, text, conditions, LIGHT_PF, "light")
    capacitance = max(arc["capacitance"] for arc in light)
    fo4 = 4 * capacitance * 1e12
    loaded = arcs(pool, label, name, text, conditions, fo4, "fo4")
    largest = arcs(pool, label, name, text, conditions, LARGEST_PF, "largest")
    driven = arcs(pool, label, name, text, conditions, fo4, "driven_fo4", True)
    driven_largest = arcs(pool, label, name, text, conditions, LARGEST_PF, "driven_largest", True)

    output = spice.run(leakage_deck(name, text, conditions), folder / "leakage", "leakage")
    states = figures(output, "state", folder / "leakage", len(STATES))
    vdd = conditions.vdd
    powers = [-(vdd * supply + vdd * a * current_a + vdd * b * current_b)
              for (a, b), (supply, current_a, current_b, *_) in zip(STATES, states)]
    levels = [(a ^ b, level, gap) for (a, b), (*_, level, gap) in zip(STATES, states)]
    return {"capacitance": capacitance, "fo4": fo4,
            "delay": max(max(arc["delays"]) for arc in loaded),
            "energy": sum(arc["energy"] for arc in loaded) / len(loaded),
            "internal": sum(arc["energy"] for arc in loaded) / len(loaded) - fo4 * 1e-12 * vdd ** 2 / 2,
            "capacitance_largest": max(arc["capacitance"] for arc in largest),
            "driven": max(max(arc["delays"]) for arc in driven),
            "driven_largest": max(max(arc["delays"]) for arc in driven_largest),
            "driven_internal": sum(arc["energy"] for arc in driven) / len(driven) - fo4 * 1e-12 * vdd ** 2 / 2,
            "delay_largest": max(max(arc["delays"]) for arc in largest),
            "low": max(arc["low"] for arc in largest), "gap": max(arc["gap"] for arc in largest),
            "dc_low": max(level for bit, level, _ in levels if not bit),
            "dc_gap": max(gap for bit, _, gap in levels if bit),
            "leakage": sum(powers) / len(powers)}


def drawn_sites():
    """(sites, how) of bijou_xor2_1 from its LEF in this tree, where there is one."""
    lef = ROOT / "cells" / "xor2" / "bijou_xor2_1.lef"
    if not lef.is_file():
        return None, "drawn, no LEF in this tree"
    for line in lef.read_text().splitlines():
        words = line.replace(";", " ").split()
        if len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            return round(float(words[1]) * 1000 / default().site_width), f"from {lef.relative_to(ROOT)}"
    return None, f"no SIZE in {lef.relative_to(ROOT)}"


def area(label, text):
    """(transistors, sites, how), the sites estimated from gate columns where not drawn."""
    count = len(devices(text))
    if label == "tg":
        return count, 10, "as bijou_mux2_1, same devices and sizes"
    if label == "tg drawn":
        return count, *drawn_sites()
    if label == "cmos12":
        widths = complex_widths()
        reference = (INVERTER["NA"], INVERTER["PA"])
        columns, sites = sites_estimate([reference, reference] + [(widths["N" + gate], widths["P" + gate])
                                                                  for gate in ("A", "B", "An", "Bn")], 3)
        return count, sites, f"{columns} gate columns + 3, as bijou_aoai211_1"
    widths = pass_widths()
    columns, sites = sites_estimate([(widths["NI"], widths["PI"]), (INVERTER["NA"], INVERTER["PA"]),
                                     (widths["NG"], widths["PG"]), (widths["NG"], widths["PG"])], 4)
    return count, sites, f"{columns} gate columns + 4, as bijou_mux2_1"


def report(results, entries, seconds):
    lines = ["Generated by studies/xor/run.py; do not edit.", "",
             f"date {date.today().isoformat()}, ngspice one thread a run, input slew {SLEW_NS} ns (20-80%), "
             f"wall time {seconds:.0f} s", "",
             "circuit   level      devices sites  gates only    sites from"]
    for label, name, text, schematic in entries:
        count, sites, how = area(label, text)
        only = ", ".join(f"{port} {'yes' if gates_only(text, port) else 'no'}" for port in INPUTS)
        lines.append(f"{label:9s} {'schematic' if schematic else 'extracted':10s} {count:7d} "
                     f"{'' if sites is None else sites:>5}  {only:12s}  {how}")
    lines += ["", "Cin: largest input capacitance at 1 fF. FO4: 4 Cin. Delay: worst 50-50 delay at FO4. Energy: mean "
              "energy from", "supply and inputs per output transition at FO4, internal without the load's C V^2 / 2. "
              "Leakage: mean over the", "four input states, supply and inputs. Low, high: highest low and lowest high "
              "at the end of each window at 0.3 pF,", "the high as its distance below VDD.", "",
              "circuit   corner           Cin fF  FO4 fF  delay ps  energy fJ  internal fJ  leakage pW  "
              "low uV  VDD-high uV"]
    for corner_name in CORNERS:
        for label, *_ in entries:
            figure = results[corner_name, label]
            lines.append(f"{label:9s} {corner_name:16s} {figure['capacitance'] * 1e15:6.2f} {figure['fo4'] * 1e3:7.2f} "
                         f"{figure['delay'] * 1e12:9.1f} {figure['energy'] * 1e15:10.2f} "
                         f"{figure['internal'] * 1e15:12.2f} {figure['leakage'] * 1e12:11.1f} "
                         f"{figure['low'] * 1e6:7.2f} {figure['gap'] * 1e6:12.2f}")
    lines += ["", "Delay and largest input capacitance with 0.3 pF on Y. Driven: at FO4 with each input from its own "
              "bijou_inv_1,", "the delay from the driver's input and the internal energy with the drivers'.",
              "DC: output levels at the operating points, as above.", "",
              "circuit   corner           delay 0.3pF ps  Cin 0.3pF fF  driven FO4 ps  driven internal fJ  "
              "driven 0.3pF ps  DC low uV  DC VDD-high uV"]
    for corner_name in CORNERS:
        for label, *_ in entries:
            figure = results[corner_name, label]
            lines.append(f"{label:9s} {corner_name:16s} {figure['delay_largest'] * 1e12:14.1f} "
                         f"{figure['capacitance_largest'] * 1e15:13.2f} {figure['driven'] * 1e12:14.1f} "
                         f"{figure['driven_internal'] * 1e15:18.2f} "
                         f"{figure['driven_largest'] * 1e12:16.1f} {figure['dc_low'] * 1e6:10.2f} "
                         f"{figure['dc_gap'] * 1e6:15.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--xor-netlist", type=Path,
                        help="extracted bijou_xor2_1 (ports A B Y VDD VSS), added as a row of its own")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--out", type=Path, default=RESULTS)
    args = parser.parse_args(argv)
    if args.xor_netlist and not args.xor_netlist.is_file():
        raise SystemExit(f"no netlist {args.xor_netlist}")

    start = time.monotonic()
    spice.set_jobs(args.jobs)
    entries = circuits(args.xor_netlist)
    results = {}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner_name in CORNERS:
            conditions = corner(corner_name)
            for label, name, text, _ in entries:
                results[corner_name, label] = study(pool, label, name, text, conditions)
                print(f"{corner_name} {label} done", flush=True)
    text = report(results, entries, time.monotonic() - start)
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
