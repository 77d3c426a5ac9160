import contextlib
import io
import re

import pytest

from bijou import ROOT
from bijou.benches import block as netlist
from bijou.benches import block_penalty as bench
from bijou.characterise import spice
from bijou.characterise.conditions import corner, ramp_ns
from bijou.kit_compare import SLEW_NS

CASES = ROOT / "tests" / "cases"
TYPICAL = "typ_1p20V_25C"


def extracted_matcher():
    """The extracted matcher of make block, or the copy that its signoff extract run keeps."""
    for path in (ROOT / "build" / "extracted" / "matcher.spice",
                 ROOT / "build" / "signoff" / "bijou.extract.matcher" / "netlists" / "matcher.spice"):
        if path.is_file():
            return path
    pytest.skip("no extracted matcher in build/extracted or build/signoff; make block extracts it")


# arithmetic
def test_penalty_is_the_excess_delay_in_percent():
    assert bench.penalty(0.55, 0.5) == pytest.approx(10.0, rel=1e-12)
    assert bench.penalty(0.5, 0.5) == 0
    assert bench.penalty(0.45, 0.5) == pytest.approx(-10.0, rel=1e-12)


@pytest.mark.parametrize("gated_ns, ideal_ns", [(0.0, 0.5), (0.5, 0.0), (-0.1, 0.5), (0.5, -0.1),
                                                (float("nan"), 0.5), (0.5, float("nan"))])
def test_a_delay_that_is_not_positive_fails(gated_ns, ideal_ns):
    with pytest.raises(bench.PenaltyError, match="must be positive"):
        bench.penalty(gated_ns, ideal_ns)


def test_worst_is_the_larger_penalty_in_both_orders():
    assert bench.worst({"rise": 1.3, "fall": 2.3}) == ("fall", 2.3)
    assert bench.worst({"fall": 2.3, "rise": 1.3}) == ("fall", 2.3)
    assert bench.worst({"rise": 2.3, "fall": -1.0}) == ("rise", 2.3)
    assert bench.worst({"fall": -1.0, "rise": 2.3}) == ("rise", 2.3)


def test_worst_takes_the_first_on_a_tie_and_fails_on_none():
    assert bench.worst({"rise": 2.0, "fall": 2.0}) == ("rise", 2.0)
    assert bench.worst({"fall": 2.0, "rise": 2.0}) == ("fall", 2.0)
    with pytest.raises(bench.PenaltyError, match="no edge"):
        bench.worst({})


# netlists the bench cannot take
def run(arguments):
    """(exit status, stdout, stderr) of the bench's main, outside a signoff run."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = bench.main(arguments, {})
    return status, out.getvalue(), err.getvalue()


@pytest.mark.parametrize("path, says", [
    (CASES / "none.spice", "is missing"),
    (CASES / "block_garbled.spice", "block_garbled.spice:5: cannot read 'R0 vddv match 10' in subcircuit matcher"),
    (CASES / "block_other_subcircuit.spice", "has no subcircuit matcher"),
    (CASES / "block_without_vddv.spice", "0 nets named vddv"),
    (CASES / "block_without_ends.spice", "block_without_ends.spice:6: subcircuit other begins before matcher ends"),
], ids=["missing", "garbled", "no matcher", "no vddv", "no ends"])
def test_a_netlist_it_cannot_take_fails_with_one_line(tmp_path, path, says):
    status, out, err = run(["--corner", TYPICAL, "--netlist", str(path), "--folder", str(tmp_path / "work")])
    assert status == 1 and out == ""
    (line,) = err.splitlines()
    assert line.startswith("error: ") and says in line


# the matcher with its header switches taken out
def test_without_header_switches_the_block_never_switches(tmp_path):
    kept, dropped = [], 0
    for line in extracted_matcher().read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[2] == netlist.SLEEP and words[5] == "sg13_lv_pmos":
            dropped += 1
            continue
        kept.append(line)
    assert dropped > 0
    path = tmp_path / "matcher_without_headers.spice"
    path.write_text("\n".join(kept) + "\n")

    status, out, err = run(["--corner", TYPICAL, "--netlist", str(path), "--folder", str(tmp_path / "work")])
    assert status == 1 and out == ""
    (line,) = err.splitlines()
    assert line.startswith("error: match of the block behind its headers never rose") and "did not switch" in line


# the bench against a deck written apart from it
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    path = extracted_matcher()
    setup = corner(TYPICAL)
    folder = tmp_path_factory.mktemp("block_penalty")
    figures, _ = bench.measure(netlist.read(path), spice.models(setup), setup, folder / "bench")
    return path, setup, folder, figures


def test_rise_and_fall_against_a_second_deck(typical):
    path, setup, folder, figures = typical
    vdd = setup.vdd
    ramp = ramp_ns(SLEW_NS)
    start, end = "01011010", "10100101"
    nodes = {"VDD": "vdd", "VSS": "0", "sleep": "0", "load": "0", "match": "match"}
    sources = []
    for index in range(8):
        nodes.update({f"code[{index}]": f"code{index}", f"reference[{index}]": f"reference{index}",
                      f"next_reference[{index}]": f"next{index}"})
        low, high = (vdd if word[7 - index] == "1" else 0 for word in (start, end))
        sources += [f"vcode{index} code{index} 0 pwl(0 {low} 1n {low} {1 + ramp}n {high} 6n {high} {6 + ramp}n {low})",
                    f"vreference{index} reference{index} 0 {high}"]
    ports = spice.ports(path, "matcher")
    half = vdd / 2
    lines = ["second deck: matcher code to match behind its headers", *spice.models(setup), f".include {path}",
             f"xblock {' '.join(nodes[port] for port in ports)} matcher", "vvdd vdd 0 {vdd}", *sources,
             f"cmatch match 0 {bench.MATCH_LOAD_FF}f", ".control", "set num_threads=1", "tran 0.002n 8n 0 0.005n",
             f"meas tran rise trig v(code0) val={half} rise=1 targ v(match) val={half} rise=1",
             f"meas tran fall trig v(code0) val={half} fall=1 targ v(match) val={half} fall=1",
             "echo figures $&rise $&fall", ".endc", ".end", ""]
    output = spice.run("\n".join(lines), folder / "second", "second")
    found = re.search(r"^figures (\S+) (\S+)$", output, re.M)
    assert found, output[-2000:]
    rise, fall = (float(word) * 1e9 for word in found.groups())
    assert figures["rise_ns"] == pytest.approx(rise, rel=0.02)
    assert figures["fall_ns"] == pytest.approx(fall, rel=0.02)


def test_printed_penalty_is_the_larger_edge(typical):
    *_, figures = typical
    assert figures["penalty_pct"] == max(figures["rise_penalty_pct"], figures["fall_penalty_pct"])
    for edge in ("rise", "fall"):
        assert figures[f"{edge}_penalty_pct"] == pytest.approx(
            (figures[f"{edge}_ns"] / figures[f"{edge}_ideal_ns"] - 1) * 100, rel=1e-12)
