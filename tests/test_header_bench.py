import re
import tomllib

import pytest

from bijou import ROOT, devices
from bijou.benches import header as bench
from bijou.cells import size_table
from bijou.characterise import spice
from bijou.characterise.conditions import corner, ramp_ns

CASES = ROOT / "tests" / "cases"
TYPICAL = "typ_1p20V_25C"
HALF = "bijou_hdrsw_4"
ROWS = {row["figure"].split(".", 1)[1]: row["max"]
        for row in tomllib.loads((ROOT / "signoff" / "bijou.limits.toml").read_text())["spec"]
        if row["figure"].startswith("header.")}


def test_every_locked_row_is_a_figure_of_the_bench():
    assert set(ROWS) == {"on_ohm", "off_na", "sleep_vddv_v", "collapse_ns", "wake_ns", "aoai211_1_penalty_pct"}


def test_half_header_has_its_own_bench_and_rows():
    config = tomllib.loads((ROOT / "signoff" / "bijou.toml").read_text())
    (entry,) = [row for row in config["bench"] if row["name"] == "header_4"]
    assert entry["cell"] == HALF and f"--header {HALF}" in entry["command"]
    rows = {row["figure"].split(".", 1)[1]: row["max"] for row in config["spec"] if row["figure"].startswith("header_4.")}
    assert set(rows) == {"on_ohm", "off_na", "sleep_vddv_v", "collapse_ns", "wake_ns"}
    (cell_entry,) = [row for row in config["cell"] if row["name"] == HALF]
    assert cell_entry["bench"] == "header_4"


# arithmetic, each a case just past its limit
def test_on_resistance_just_past_the_limit():
    limit = ROWS["on_ohm"]
    assert bench.on_resistance(bench.ON_DROP_V / (limit * 1.0001)) > limit
    assert bench.on_resistance(bench.ON_DROP_V / (limit * 0.9999)) < limit
    for current in (0.0, -1e-4, float("nan")):
        with pytest.raises(bench.HeaderError):
            bench.on_resistance(current)


def test_off_current_just_past_the_limit():
    limit = ROWS["off_na"]
    assert bench.off_current(limit * 1.0001e-9) > limit
    assert bench.off_current(limit * 0.9999e-9) < limit
    with pytest.raises(bench.HeaderError):
        bench.off_current(float("nan"))


def ramp(start, end, low, high, points=50):
    return ([start + (end - start) * k / points for k in range(points + 1)],
            [low + (high - low) * k / points for k in range(points + 1)])


def waveforms(vdd, low_after, high_after, reach_low=True, reach_high=True):
    """SLEEP up at 1 ns and down at 501 ns, each in 0.5 ns; VDDV falling linearly to 10% of VDD
    low_after ns past SLEEP's 50% and rising to 90% high_after ns past its fall."""
    up = 1.25e-9
    down = 501.25e-9
    low = bench.COLLAPSE_SHARE * vdd
    high = bench.WAKE_SHARE * vdd
    times = [0.0, 1e-9, 1.5e-9, 501e-9, 501.5e-9, 522e-9]
    sleep = [0.0, 0.0, vdd, vdd, 0.0, 0.0]
    wave = [(0.0, vdd), (up, vdd)]
    wave += [(up + low_after * 1e-9, low if reach_low else low * 1.5), (down, low if reach_low else low * 1.5)]
    wave += [(down + high_after * 1e-9, high if reach_high else high * 0.9), (522e-9, high if reach_high else high * 0.9)]
    grid = sorted(set(times) | {time for time, _ in wave})
    interpolate = lambda points, time: next(v0 + (v1 - v0) * (time - t0) / (t1 - t0)
                                            for (t0, v0), (t1, v1) in zip(points, points[1:]) if t0 <= time <= t1)
    return grid, [interpolate(list(zip(times, sleep)), t) for t in grid], [interpolate(wave, t) for t in grid]


def test_collapse_and_wake_just_past_their_limits():
    vdd = 1.08
    times, sleep, vddv = waveforms(vdd, ROWS["collapse_ns"] * 1.0001, ROWS["wake_ns"] * 1.0001)
    collapse, wake, notes = bench.switching(times, sleep, vddv, vdd)
    assert collapse == pytest.approx(ROWS["collapse_ns"] * 1.0001, rel=1e-9) and collapse > ROWS["collapse_ns"]
    assert wake == pytest.approx(ROWS["wake_ns"] * 1.0001, rel=1e-9) and wake > ROWS["wake_ns"]
    assert notes == []
    times, sleep, vddv = waveforms(vdd, 12.5, 0.25)
    assert bench.switching(times, sleep, vddv, vdd)[:2] == pytest.approx((12.5, 0.25), rel=1e-9)


def test_levels_never_reached_give_their_windows():
    vdd = 1.2
    times, sleep, vddv = waveforms(vdd, 20, 1, reach_low=False, reach_high=False)
    collapse, wake, notes = bench.switching(times, sleep, vddv, vdd)
    assert collapse == pytest.approx(500, rel=1e-9) and wake == pytest.approx(20.75, rel=1e-9)
    assert len(notes) == 2 and "collapse window" in notes[0] and "wake window" in notes[1]


def test_edges_are_not_swapped():
    # VDDV falls 12 ns after SLEEP rises and rises 0.4 ns after SLEEP falls, never the other way round
    vdd = 1.2
    times, sleep, vddv = waveforms(vdd, 12, 0.4)
    collapse, wake, _ = bench.switching(times, sleep, vddv, vdd)
    assert collapse == pytest.approx(12, rel=1e-9) and wake == pytest.approx(0.4, rel=1e-9)


def test_vddv_already_low_when_sleep_rises_collapses_at_once():
    vdd = 1.2
    times, sleep, vddv = waveforms(vdd, 12, 0.4)
    low = [min(value, 0.05 * vdd) if time < 501e-9 else value for time, value in zip(times, vddv)]
    assert bench.switching(times, sleep, low, vdd)[0] == 0


def test_a_sleep_that_never_rises_fails():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(bench.HeaderError, match="never rises"):
        bench.switching(times, [0.0, 0.0, 0.0], [1.2, 1.2, 1.2], 1.2)


def test_rise_delay_from_the_falling_input():
    times, falling = ramp(0, 2e-9, 1.2, 0.0)
    output = [0.0 if t < 1.1e-9 else min(1.2, (t - 1.1e-9) * 1.2e9) for t in times]
    delay, reached = bench.rise_delay(times, falling, output, 1.2)
    assert reached and delay == pytest.approx(0.6, rel=1e-6)
    delay, reached = bench.rise_delay(times, falling, [0.0] * len(times), 1.2)
    assert not reached and delay == pytest.approx(1.0, rel=1e-9)


def test_penalty_just_past_the_limit_and_the_slowest_arc_in_both_orders():
    limit = ROWS["aoai211_1_penalty_pct"]
    slow = 0.3 * (1 + limit / 100 * 1.0001)
    arcs = [("A->Y", 0.2, 0.19), ("B->Y when A=1", slow, 0.3)]
    for order in (arcs, arcs[::-1]):
        gated = {name: behind for name, behind, _ in order}
        supplied = {name: on_vdd for name, _, on_vdd in order}
        percent, worst = bench.penalty(gated, supplied)
        assert worst == "B->Y when A=1" and percent > limit
        assert percent == pytest.approx(limit * 1.0001, rel=1e-9)


def test_penalty_of_differing_or_bad_arcs_fails():
    with pytest.raises(bench.HeaderError):
        bench.penalty({"A->Y": 0.2}, {"B->Y": 0.2})
    with pytest.raises(bench.HeaderError):
        bench.penalty({}, {})
    with pytest.raises(bench.HeaderError):
        bench.penalty({"A->Y": 0.2}, {"A->Y": 0.0})


LIBERTY = """library (test) {{
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (bijou_aoai211_1) {{
    pin (A) {{ direction : input; capacitance : {a}; }}
    pin (B) {{ direction : input; capacitance : {b}; }}
    pin (Y) {{ direction : output; }}
  }}
}}
"""


def test_fo4_load_is_four_of_the_largest_input_in_both_orders(tmp_path):
    for a, b in ((0.002, 0.003), (0.003, 0.002)):
        path = tmp_path / "test.lib"
        path.write_text(LIBERTY.format(a=a, b=b))
        assert bench.read_load(corner(TYPICAL), path) == pytest.approx(0.012, rel=1e-12)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(bench.HeaderError, match="missing"):
        bench.read_load(corner(TYPICAL), tmp_path / "none.lib")
    path = tmp_path / "test.lib"
    path.write_text(LIBERTY.format(a=0.002, b=0.003).replace("capacitance : 0.003;", ""))
    with pytest.raises(bench.HeaderError, match="pin B has no capacitance"):
        bench.read_load(corner(TYPICAL), path)
    path.write_text(LIBERTY.format(a=0.002, b=0.003).replace("bijou_aoai211_1", "bijou_other"))
    with pytest.raises(bench.HeaderError, match="has no cell bijou_aoai211_1"):
        bench.read_load(corner(TYPICAL), path)
    path.write_text("library (test) { cell (")
    with pytest.raises(bench.HeaderError):
        bench.read_load(corner(TYPICAL), path)

    # loads in fF
    path.write_text(LIBERTY.format(a=2, b=3).replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    with pytest.raises(bench.HeaderError, match="capacitive_load_unit"):
        bench.read_load(corner(TYPICAL), path)


def test_static_figures_from_made_up_currents(tmp_path, monkeypatch):
    limits = ROWS
    setup = bench.Setup(corner(TYPICAL), (), bench.Netlists(tmp_path, tmp_path, tmp_path), tmp_path)
    drawn_on = bench.ON_DROP_V / (limits["on_ohm"] * 1.0001)

    def fake(deck, folder, name):
        (folder / "overlap.txt").write_text(" 0 -1e-6\n 0.6 -2.5e-5\n 1.2 -1e-6\n")
        return f"static {-drawn_on!r} {-limits['off_na'] * 1.0001e-9!r} {limits['sleep_vddv_v'] * 1.0001!r}\n"

    monkeypatch.setattr(bench, "static_deck", lambda setup: "")
    monkeypatch.setattr(bench, "run", lambda deck, folder, name: (folder.mkdir(parents=True), fake(deck, folder, name))[1])
    figures = bench.static(setup)
    for name in ("on_ohm", "off_na", "sleep_vddv_v"):
        assert figures[name] > limits[name]
    assert figures["overlap_ua"] == pytest.approx(25, rel=1e-9)


def test_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(bench.HeaderError, match="wrote no"):
        bench.read_columns(tmp_path / "none.txt", 3)
    path = tmp_path / "waves.txt"
    path.write_text(" 0 0 1.2\n 1e-9 0.6\n")
    with pytest.raises(bench.HeaderError, match="columns"):
        bench.read_columns(path, 3)
    path.write_text(" 0 0 1.2\n 1e-9 x 1.2\n")
    with pytest.raises(bench.HeaderError, match="not a number"):
        bench.read_columns(path, 3)
    path.write_text(" 2e-9 0 1.2\n 1e-9 0 1.2\n")
    with pytest.raises(bench.HeaderError, match="does not rise"):
        bench.read_columns(path, 3)


# missing and garbled inputs
def run(arguments, environment=None):
    return bench.main(arguments, {} if environment is None else environment)


def test_missing_netlist_fails(tmp_path, extracted, capsys):
    assert run(["--corner", TYPICAL, "--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "work")]) == 1
    assert "is missing" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, extracted, capsys):
    assert run(["--corner", TYPICAL, "--netlist", str(CASES / "header_garbled_netlist.spice"),
                "--folder", str(tmp_path / "work")]) == 1
    assert "ngspice" in capsys.readouterr().err
    assert run(["--corner", TYPICAL, "--netlist", str(CASES / "drive_garbled_netlist.spice"),
                "--folder", str(tmp_path / "work")]) == 1
    assert "no subcircuit bijou_hdrsw_8" in capsys.readouterr().err


def test_missing_row_netlist_fails(tmp_path, extracted, capsys):
    assert run(["--corner", TYPICAL, "--extracted", str(tmp_path), "--folder", str(tmp_path / "work")]) == 1
    assert "bijou_inv_1.spice is missing" in capsys.readouterr().err


def test_signoff_run_without_its_variables_fails(tmp_path, capsys):
    assert run([], {"SIGNOFF_CORNER": TYPICAL}) == 1
    assert "signoff run without" in capsys.readouterr().err
    assert run([]) == 1


@pytest.mark.parametrize("name, says", [("bijou_hdrsw_5", "no such cell in the cell table"),
                                        ("bijou_inv_1", "not a power switch")])
def test_an_unknown_header_fails_with_one_line(tmp_path, capsys, name, says):
    assert run(["--header", name, "--corner", TYPICAL, "--folder", str(tmp_path / "work")]) == 1
    assert capsys.readouterr().err.splitlines() == [f"error: --header {name}: {says}"]
    assert not (tmp_path / "work").exists()


def chosen_setup(monkeypatch, arguments):
    """The setup that main() would measure with these arguments."""
    found = []
    monkeypatch.setattr(bench, "measure", lambda setup, liberty=None: (found.append(setup), ({}, []))[1])
    assert run(arguments) == 0
    return found[0]


def test_header_option_names_the_netlist_decks_and_instances(extracted, tmp_path, monkeypatch):
    setup = chosen_setup(monkeypatch, ["--corner", TYPICAL, "--folder", str(tmp_path)])
    assert setup.header_cell == "bijou_hdrsw_8" and setup.netlists.header == bench.EXTRACTED / "bijou_hdrsw_8.spice"

    setup = chosen_setup(monkeypatch, ["--header", HALF, "--corner", TYPICAL, "--folder", str(tmp_path)])
    assert setup.header_cell == HALF and setup.netlists.header == bench.EXTRACTED / f"{HALF}.spice"
    arc, side = bench.rise_arcs()[0]
    for deck in (bench.static_deck(setup), bench.switching_deck(setup), bench.delay_deck(setup, arc, side, 0.036)):
        lines = deck.splitlines()
        assert HALF in lines[0] and "bijou_hdrsw_8" not in deck
        headers = [line for line in lines if line.startswith(("xon ", "xoff ", "xsleep ", "xoverlap ", "xheader "))]
        assert headers and all(line.endswith(f" {HALF}") for line in headers)


# figures against hand calculations and a second simulation
@pytest.fixture(scope="module")
def typical(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("header")
    spice.set_jobs(4)
    setup = bench.Setup(corner(TYPICAL), tuple(spice.models(corner(TYPICAL))),
                        bench.Netlists(extracted / "bijou_hdrsw_8.spice", extracted / "bijou_inv_1.spice",
                                       extracted / "bijou_aoai211_1.spice"), folder)
    figures, notes = bench.measure(setup)
    return setup, figures, notes


def second(setup, name, lines, netlists=()):
    """Runs a deck written here, apart from the bench's, and returns {name: value} of its echo line."""
    deck = "\n".join([f"second {name}", *setup.lines, *(f".include {path}" for path in netlists), *lines, ""])
    output = spice.run(deck, setup.folder / "second" / name, name)
    found = re.search(r"^figures (.*)$", output, re.M)
    assert found, output[-2000:]
    return [float(word) for word in found.group(1).split()]


def test_on_resistance_is_the_n_and_p_linear_figure_scaled_by_width(typical, tmp_path):
    setup, figures, _ = typical
    result = devices.measure_corner(setup.corner, tmp_path / "n_p")
    per_um = bench.ON_DROP_V / (result["currents"]["i_p_linear_ua"] * 1e-6)
    size = size_table()["bijou_hdrsw_8"]
    hand = per_um / (size["fingers"] * size["wp"] / 1000)
    assert figures["on_ohm"] == pytest.approx(hand, rel=0.05)


def test_off_current_against_the_lone_fingers(typical):
    setup, figures, _ = typical
    size = size_table()["bijou_hdrsw_8"]
    lines = ["vvdd vdd 0 {vdd}", *(f"xp{k} 0 vdd vdd vdd sg13_lv_pmos w={size['wp']}n l=130n ng=1 pre_layout=0"
                                   for k in range(size["fingers"])),
             ".control", "op", "echo figures $&i(vvdd)", ".endc", ".end"]
    (current,) = second(setup, "off", lines)
    assert figures["off_na"] == pytest.approx(-current * 1e9, rel=0.2)


def test_sleep_level_is_the_leakage_into_vddv_through_the_pull_down(typical):
    # every leakage into VDDV held at VSS (from VDD and, through the gates, from SLEEP) times the
    # pull-down's linear resistance; the idle inverters pull VDDV down a little more
    setup, figures, _ = typical
    size = size_table()["bijou_hdrsw_8"]
    header = {"SLEEP": "vdd", "VDD": "vdd", "VDDV": "v", "VSS": "0"}
    ports = spice.ports(setup.netlists.header, "bijou_hdrsw_8")
    lines = ["vvdd vdd 0 {vdd}", "vv v 0 0", f"xh {' '.join(header[p] for p in ports)} bijou_hdrsw_8",
             "vds d 0 1m", f"xn d vdd 0 0 sg13_lv_nmos w={size['wn']}n l={size['ln']}n ng=1",
             ".control", "op", "echo figures $&i(vv) $&i(vds)", ".endc", ".end"]
    leak, current = second(setup, "pull_down", lines, (setup.netlists.header,))
    hand = leak * (1e-3 / -current)
    assert hand * 0.7 <= figures["sleep_vddv_v"] <= hand * 1.05


def test_collapse_and_wake_against_a_second_deck(typical):
    setup, figures, _ = typical
    vdd = setup.corner.vdd
    ramp = ramp_ns(bench.SLEW_NS)
    ports = lambda path, cell: spice.ports(path, cell)
    header = setup.netlists.header
    nodes = {"SLEEP": "s", "VDD": "vdd", "VDDV": "v", "VSS": "0"}
    lines = ["vvdd vdd 0 {vdd}", f"xh {' '.join(nodes[p] for p in ports(header, 'bijou_hdrsw_8'))} bijou_hdrsw_8",
             "cv v 0 200f"]
    for k in range(48):
        inverter = {"A": "0", "Y": f"y{k}", "VDD": "v", "VSS": "0"}
        lines.append(f"xi{k} {' '.join(inverter[p] for p in ports(setup.netlists.idle, 'bijou_inv_1'))} bijou_inv_1")
    lines += [f"vs s 0 pwl(0 0 1n 0 {1 + ramp}n {vdd} 301n {vdd} {301 + ramp}n 0)", bench.OPTIONS,
              ".control", "tran 0.01n 320n 0 0.2n",
              f"meas tran down trig v(s) val={vdd / 2} rise=1 targ v(v) val={0.1 * vdd} fall=1",
              f"meas tran up trig v(s) val={vdd / 2} fall=1 targ v(v) val={0.9 * vdd} rise=1",
              "echo figures $&down $&up", ".endc", ".end"]
    down, up = second(setup, "switching", lines, (header, setup.netlists.idle))
    assert figures["collapse_ns"] == pytest.approx(down * 1e9, rel=0.05)
    assert figures["wake_ns"] == pytest.approx(up * 1e9, rel=0.05)


def test_penalty_against_a_second_deck(typical):
    setup, figures, notes = typical
    vdd = setup.corner.vdd
    worst = next(re.search(r"is (\S+) when (.*)$", note).groups() for note in notes if "slowest rise arc" in note)
    arc, side = worst
    pin = arc.split("->")[0]
    levels = dict(item.split("=") for item in side.split())
    gated = setup.netlists.gated
    ports = spice.ports(gated, "bijou_aoai211_1")
    ramp = ramp_ns(bench.SLEW_NS)
    load = figures["fo4_load_ff"]

    def cell(name, y, supply):
        nodes = {"Y": y, "VDD": supply, "VSS": "0", **{p: p.lower() for p in "ABCD"}}
        return f"x{name} {' '.join(nodes[p] for p in ports)} bijou_aoai211_1"

    header = {"SLEEP": "0", "VDD": "vdd", "VDDV": "vv", "VSS": "0"}
    lines = ["vvdd vdd 0 {vdd}", cell("on", "y1", "vdd"), cell("behind", "y2", "vv"),
             f"xh {' '.join(header[p] for p in spice.ports(setup.netlists.header, 'bijou_hdrsw_8'))} bijou_hdrsw_8",
             f"c1 y1 0 {load}f", f"c2 y2 0 {load}f",
             *(f"v{p} {p.lower()} 0 {float(level) * vdd}" for p, level in levels.items()),
             f"v{pin} {pin.lower()} 0 pwl(0 {vdd} 1n {vdd} {1 + ramp}n 0)",
             ".control", "tran 0.001n 4n 0 0.002n",
             f"meas tran on trig v({pin.lower()}) val={vdd / 2} fall=1 targ v(y1) val={vdd / 2} rise=1",
             f"meas tran behind trig v({pin.lower()}) val={vdd / 2} fall=1 targ v(y2) val={vdd / 2} rise=1",
             "echo figures $&on $&behind", ".endc", ".end"]
    on, behind = second(setup, "penalty", lines, (gated, setup.netlists.header))
    assert figures["aoai211_1_rise_on_vdd_ns"] == pytest.approx(on * 1e9, rel=0.01)
    assert figures["aoai211_1_rise_ns"] == pytest.approx(behind * 1e9, rel=0.01)
    assert figures["aoai211_1_penalty_pct"] == pytest.approx((behind / on - 1) * 100, abs=0.3)


def test_more_cells_on_one_header_raise_the_penalty(typical):
    setup, figures, _ = typical
    ((count, percent, _),) = bench.sweep(setup, (2,))
    assert count == 2 and percent > figures["aoai211_1_penalty_pct"]


# the half header against the same hand calculation and the full header
@pytest.fixture(scope="module")
def half(extracted, tmp_path_factory):
    setup = bench.Setup(corner(TYPICAL), tuple(spice.models(corner(TYPICAL))),
                        bench.Netlists(extracted / f"{HALF}.spice", extracted / "bijou_inv_1.spice",
                                       extracted / "bijou_aoai211_1.spice"), tmp_path_factory.mktemp("half"), HALF)
    return setup, bench.static(setup)


def test_half_header_on_resistance_is_the_n_and_p_figure_over_7um(half, tmp_path):
    setup, figures = half
    result = devices.measure_corner(setup.corner, tmp_path / "n_p")
    per_um = bench.ON_DROP_V / (result["currents"]["i_p_linear_ua"] * 1e-6)
    size = size_table()[HALF]
    assert size["fingers"] * size["wp"] == 7000
    assert figures["on_ohm"] == pytest.approx(per_um / 7.0, rel=0.05)


def test_half_header_leaks_about_half_the_full_header(half, typical):
    _, figures = half
    _, full, _ = typical
    assert 0.4 <= figures["off_na"] / full["off_na"] <= 0.6
    assert 1.8 <= figures["on_ohm"] / full["on_ohm"] <= 2.2
