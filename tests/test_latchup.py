"""Latch-up script on rows laid out here from the built cells, and on hand-drawn boxes."""

import math
import subprocess
import sys

import klayout.db as db
import pytest

from bijou import ROOT
from bijou.cells import cell
from bijou.block.latchup import main
from bijou.template import TAP_SITES, Box

# a figure may lie this far above and below the exact distance
ABOVE_NM = 3
BELOW_NM = 1

INVERTER_SITES = cell("bijou_inv_1").sites


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    values = {}
    for line in output.out.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return code, values, output.err


def close(measured_um, exact_nm):
    return exact_nm - BELOW_NM <= round(measured_um * 1000) <= exact_nm + ABOVE_NM


@pytest.fixture(scope="module")
def limits(template):
    return {"nwell": round(template.kit.rule("LU_a") * 1000), "pwell": round(template.kit.rule("LU_b") * 1000)}


# rows of built cells
def lay_out(path, gds_folder, template, rows):
    """Writes rows of (cell, site) to path; odd rows are flipped onto the row below, as placed."""
    layout = db.Layout()
    for name in {name for row in rows for name, _ in row}:
        layout.read(str(gds_folder / f"{name}.gds"))
    top = layout.create_cell("row")
    for index, row in enumerate(rows):
        for name, site in row:
            x = site * template.site_width
            if index % 2:
                placement = db.Trans(db.Trans.M0, x, (index + 1) * template.height)
            else:
                placement = db.Trans(x, index * template.height)
            top.insert(db.CellInstArray(layout.cell(name).cell_index(), placement))
    layout.write(str(path))
    return path


def filled(first, last):
    return [("bijou_fill_1", site) for site in range(first, last)]


@pytest.fixture(scope="module")
def devices(gds_folder, template):
    """bijou_inv_1's NMOS and PMOS Activ boxes, in nm."""
    layout = db.Layout()
    layout.read(str(gds_folder / "bijou_inv_1.gds"))
    activ = db.Region(layout.cell("bijou_inv_1").begin_shapes_rec(layout.layer(*template.kit.layer("Activ.drawing"))))
    boxes = sorted((polygon.bbox() for polygon in activ.merged().each()), key=lambda box: box.bottom)
    assert len(boxes) == 2 and boxes[1].bottom > template.nwell_edge
    return [Box(box.left, box.bottom, box.right, box.top) for box in boxes]


def shifted(box, x):
    return Box(box.x1 + x, box.y1, box.x2 + x, box.y2)


def farthest(target, ties):
    """The greatest distance from a point of target to the nearest of ties that share one band
    of y, in nm: the farthest y is an end of target, and along x an end or a midpoint between ties."""
    ties = sorted(ties, key=lambda tie: tie.x1)
    rise = max(0, target.y2 - ties[0].y2, ties[0].y1 - target.y1)
    spots = [target.x1, target.x2]
    for left, right in zip(ties, ties[1:]):
        spots.append(min(max((left.x2 + right.x1) / 2, target.x1), target.x2))
    run = max(min(max(0, tie.x1 - x, x - tie.x2) for tie in ties) for x in spots)
    return math.hypot(run, rise)


def expected(template, devices, inverters, taps):
    """{"nwell"/"pwell": nm} for inverters and taps at the given sites of one row."""
    nmos, pmos = devices
    result = {}
    for kind, device, tie in (("nwell", pmos, template.ntap), ("pwell", nmos, template.ptap)):
        ties = [shifted(tie, site * template.site_width) for site in taps]
        result[kind] = max(farthest(shifted(device, site * template.site_width), ties) for site in inverters)
    return result


def beside_tap(template, devices, limits, tap_left):
    """The greatest gap of fill sites between the tap and an inverter with every Activ inside the
    limit, and the expected figures with that gap and one site more."""
    inverter = INVERTER_SITES

    def figures(gap):
        if tap_left:
            return expected(template, devices, [TAP_SITES + gap], [0])
        return expected(template, devices, [0], [inverter + gap])

    gap = 0
    while all(figures(gap + 1)[kind] <= limits[kind] for kind in limits):
        gap += 1
    return gap, figures(gap), figures(gap + 1)


def tapped_row(tap_left, gap):
    if tap_left:
        return [("bijou_tap", 0), *filled(TAP_SITES, TAP_SITES + gap), ("bijou_inv_1", TAP_SITES + gap)]
    return [("bijou_inv_1", 0), *filled(INVERTER_SITES, INVERTER_SITES + gap), ("bijou_tap", INVERTER_SITES + gap)]


@pytest.mark.parametrize("tap_left", [True, False], ids=["tap_left", "tap_right"])
def test_one_site_inside_passes_and_one_beyond_fails(tmp_path, capsys, gds_folder, template, devices, limits, tap_left):
    gap, inside, beyond = beside_tap(template, devices, limits, tap_left)

    path = lay_out(tmp_path / "inside.gds", gds_folder, template, [tapped_row(tap_left, gap)])
    code, values, _ = run(capsys, path, "--check")
    assert code == 0
    for kind in limits:
        assert close(values[f"{kind}_um"], inside[kind])
    assert values["latchup_um"] * 1000 <= min(limits.values())

    path = lay_out(tmp_path / "beyond.gds", gds_folder, template, [tapped_row(tap_left, gap + 1)])
    code, values, _ = run(capsys, path, "--check")
    assert code == 2
    for kind in limits:
        assert close(values[f"{kind}_um"], beyond[kind])
    assert values["latchup_um"] * 1000 > min(limits.values())


def pitch_row(template, pitch, lead):
    """Taps at 0 and pitch, with `lead` fill sites and then inverters between, filled to the tap."""
    first = TAP_SITES + lead
    count = (pitch - first) // INVERTER_SITES
    inverters = [first + INVERTER_SITES * index for index in range(count)]
    row = [("bijou_tap", 0), *filled(TAP_SITES, first), *[("bijou_inv_1", site) for site in inverters],
           *filled(first + INVERTER_SITES * count, pitch), ("bijou_tap", pitch)]
    return row, inverters


@pytest.mark.parametrize("extra, passes", [(-1, True), (0, True), (1, False)],
                         ids=["template_pitch", "longest_pitch", "one_site_longer"])
def test_tap_pitch(tmp_path, capsys, gds_folder, template, devices, limits, extra, passes):
    pitch = template.tap_pitch_max_sites + extra
    if extra < 0:
        assert pitch == template.tap_pitch_sites
    # the lead of fill that brings an inverter's Activ nearest the middle
    worst = max(range(INVERTER_SITES), key=lambda lead: max(
        expected(template, devices, pitch_row(template, pitch, lead)[1], [0, pitch]).values()))
    row, inverters = pitch_row(template, pitch, worst)
    figures = expected(template, devices, inverters, [0, pitch])
    assert all(figures[kind] <= limits[kind] for kind in limits) == passes

    code, values, _ = run(capsys, lay_out(tmp_path / "row.gds", gds_folder, template, [row]), "--check")
    assert code == (0 if passes else 2)
    for kind in limits:
        assert close(values[f"{kind}_um"], figures[kind])


def test_an_nwell_is_tied_only_from_inside(tmp_path, capsys, gds_folder, template, devices):
    # rows 0 and 1 share a well; row 2 has its own, across the VSS rail above row 1
    inverter = [("bijou_inv_1", 0)]
    above = [("bijou_tap", 0)]
    path = lay_out(tmp_path / "untied.gds", gds_folder, template, [[], inverter, above])
    code, _, error = run(capsys, path)
    assert code == 1 and "no NWell tie" in error

    far = 30
    row = [*filled(0, far), ("bijou_tap", far)]
    path = lay_out(tmp_path / "tied.gds", gds_folder, template,
                   [row, [*inverter, *filled(INVERTER_SITES, far + TAP_SITES)], above])
    code, values, _ = run(capsys, path)
    assert code == 0

    # the flipped inverter's PMOS against the tie of row 0
    nmos, pmos = devices
    mirrored = Box(pmos.x1, 2 * template.height - pmos.y2, pmos.x2, 2 * template.height - pmos.y1)
    tie = shifted(template.ntap, far * template.site_width)
    exact = max(math.hypot(tie.x1 - x, y - tie.y2) for x in (mirrored.x1, mirrored.x2) for y in (mirrored.y1, mirrored.y2))
    assert close(values["nwell_um"], exact)
    # the substrate is one body, so row 2's tie serves row 1's NMOS
    assert values["pwell_um"] < template.height / 1000


# hand-drawn boxes, in um
class Drawing:
    def __init__(self, template):
        self.kit = template.kit
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("hand")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*self.kit.layer(layer))
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x, y, n_type):
        """A 1 um tie at (x, y) with a contact; n_type in an NWell, else in pSD."""
        self.box("Activ.drawing", x, y, x + 1, y + 1)
        self.box("Cont.drawing", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
        if not n_type:
            self.box("pSD.drawing", x - 0.1, y - 0.1, x + 1.1, y + 1.1)

    def transistor(self, x1, y1, x2, y2, p_type):
        self.box("Activ.drawing", x1, y1, x2, y2)
        self.box("GatPoly.drawing", x1 + 0.5, y1 - 0.2, x1 + 0.63, y2 + 0.2)
        if p_type:
            self.box("pSD.drawing", x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

    def write(self, path):
        self.layout.write(str(path))
        return path


def substrate(drawing, run):
    """A substrate tie at (1, 1) and an NMOS with its far corner at run = (dx, dy) from the tie's."""
    drawing.tie(1, 1, False)
    dx, dy = run
    drawing.transistor(2 + dx - 3, 2 + dy - 2, 2 + dx, 2 + dy, False)


def corners(template, nwell_run, pwell_run):
    """An NWell with a tie at (1, 31) and a PMOS with its far corner at nwell_run from the tie's,
    and the substrate likewise at pwell_run."""
    drawing = Drawing(template)
    drawing.box("NWell.drawing", 0, 30, 40, 60)
    drawing.tie(1, 31, True)
    dx, dy = nwell_run
    drawing.transistor(2 + dx - 3, 32 + dy - 2, 2 + dx, 32 + dy, True)
    substrate(drawing, pwell_run)
    return drawing


@pytest.mark.parametrize("nwell_run, pwell_run", [((12, 5), (8, 6)), ((8, 6), (12, 5))],
                         ids=["nwell_worse", "pwell_worse"])
def test_a_corner_against_a_hand_calculation(tmp_path, capsys, template, nwell_run, pwell_run):
    # 5, 12, 13 and 6, 8, 10 triangles
    code, values, _ = run(capsys, corners(template, nwell_run, pwell_run).write(tmp_path / "hand.gds"))
    assert code == 0
    nwell, pwell = math.hypot(*nwell_run) * 1000, math.hypot(*pwell_run) * 1000
    assert close(values["nwell_um"], nwell)
    assert close(values["pwell_um"], pwell)
    assert close(values["latchup_um"], max(nwell, pwell))


@pytest.mark.parametrize("kind", ["nwell", "pwell"])
@pytest.mark.parametrize("rise, passes", [(15.99, True), (16.01, False)], ids=["inside", "past"])
def test_just_past_each_limit(tmp_path, capsys, template, limits, kind, rise, passes):
    # a 12 by 16 run is exactly 20 um, the kit's LU.a and LU.b
    assert limits[kind] == 20000
    runs = {"nwell": (3, 4), "pwell": (3, 4)}
    runs[kind] = (12, rise)
    code, values, _ = run(capsys, corners(template, runs["nwell"], runs["pwell"]).write(tmp_path / "hand.gds"), "--check")
    assert code == (0 if passes else 2)
    assert (values[f"{kind}_um"] * 1000 <= limits[kind]) == passes


@pytest.mark.parametrize("ties, exact", [((1, 30), math.hypot(13 - 2, 1)), ((-16, 16), math.hypot(16 - 10, 1))],
                         ids=["nearer_left", "nearer_right"])
def test_the_nearest_of_two_ties(tmp_path, capsys, template, ties, exact):
    # a PMOS from x 10 to 13 and y 40 to 42, ties 1 um square from y 41
    drawing = Drawing(template)
    drawing.box("NWell.drawing", -20, 38, 40, 45)
    drawing.transistor(10, 40, 13, 42, True)
    for x in ties:
        drawing.tie(x, 41, True)
    substrate(drawing, (3, 4))
    code, values, _ = run(capsys, drawing.write(tmp_path / "two.gds"))
    assert code == 0
    assert close(values["nwell_um"], exact * 1000)


@pytest.mark.parametrize("runs", [((12, 5), (3, 4)), ((3, 4), (12, 5))], ids=["lower_worse", "upper_worse"])
def test_the_worst_of_two_wells(tmp_path, capsys, template, runs):
    # NWells from y 30 and y 50, each with its own tie and PMOS
    drawing = Drawing(template)
    for bottom, (dx, dy) in zip((30, 50), runs):
        drawing.box("NWell.drawing", 0, bottom, 40, bottom + 15)
        drawing.tie(1, bottom + 1, True)
        drawing.transistor(2 + dx - 3, bottom + 2 + dy - 2, 2 + dx, bottom + 2 + dy, True)
    substrate(drawing, (3, 4))
    code, values, _ = run(capsys, drawing.write(tmp_path / "wells.gds"))
    assert code == 0
    assert close(values["nwell_um"], 13000)


def well_without_tie(template, kind):
    drawing = Drawing(template)
    drawing.box("NWell.drawing", 0, 30, 40, 60)
    drawing.transistor(2, 34, 5, 36, True)
    if kind == "transistor":
        # an NMOS in the NWell, contacted
        drawing.transistor(1, 31, 4, 33, False)
        drawing.box("Cont.drawing", 2.42, 31.42, 2.58, 31.58)
    else:
        drawing.box("Activ.drawing", 1, 31, 2, 32)
    substrate(drawing, (3, 4))
    return drawing


@pytest.mark.parametrize("kind", ["transistor", "no_contact"])
def test_a_transistor_or_an_uncontacted_activ_is_no_tie(tmp_path, capsys, template, kind):
    code, values, error = run(capsys, well_without_tie(template, kind).write(tmp_path / "untied.gds"))
    assert code == 1 and not values and "no NWell tie" in error


def test_an_abutted_tie_counts(tmp_path, capsys, template):
    # one Activ: a PMOS from x 2 to 5 and N+ from 5 to 6 outside its pSD, with a contact
    drawing = Drawing(template)
    drawing.box("NWell.drawing", 0, 30, 40, 60)
    drawing.box("Activ.drawing", 2, 34, 6, 36)
    drawing.box("GatPoly.drawing", 2.5, 33.8, 2.63, 36.2)
    drawing.box("pSD.drawing", 1.7, 33.7, 5, 36.3)
    drawing.box("Cont.drawing", 5.42, 34.42, 5.58, 34.58)
    substrate(drawing, (3, 4))
    code, values, _ = run(capsys, drawing.write(tmp_path / "abutted.gds"))
    assert code == 0
    assert close(values["nwell_um"], 3000)


# inputs that cannot be measured
def test_a_missing_gds_fails(tmp_path, capsys):
    code, values, error = run(capsys, tmp_path / "none.gds")
    assert code == 1 and not values and "missing" in error


def test_a_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    code, values, error = run(capsys, path)
    assert code == 1 and not values and "cannot be read" in error


def test_a_cell_referenced_and_never_defined_fails(tmp_path, capsys, template):
    drawing = corners(template, (3, 4), (3, 4))
    ghost = drawing.layout.create_cell("ghost")
    drawing.top.insert(db.CellInstArray(ghost.cell_index(), db.Trans()))
    ghost.ghost_cell = True
    path = drawing.write(tmp_path / "ghost.gds")

    # the file holds a reference to ghost and no structure of it
    written = db.Layout()
    written.read(str(path))
    assert written.cell("ghost").is_ghost_cell()

    code, values, error = run(capsys, path)
    assert code == 1 and not values
    assert error == f"error: GDS {path} references cell ghost, which it does not define\n"


def test_a_missing_top_cell_fails(tmp_path, capsys, template):
    path = corners(template, (3, 4), (3, 4)).write(tmp_path / "hand.gds")
    code, values, error = run(capsys, path, "--cell", "nocell")
    assert code == 1 and not values and "no cell nocell" in error


def test_two_top_cells_without_a_name_fail(tmp_path, capsys, template):
    drawing = corners(template, (3, 4), (3, 4))
    drawing.layout.create_cell("other")
    code, values, error = run(capsys, drawing.write(tmp_path / "two.gds"))
    assert code == 1 and not values and "2 top cells" in error
    code, values, _ = run(capsys, tmp_path / "two.gds", "--cell", "hand")
    assert code == 0 and values


@pytest.mark.parametrize("layer", ["NWell.drawing", "pSD.drawing", "GatPoly.drawing", "Cont.drawing", "Activ.drawing"])
def test_a_missing_layer_fails(tmp_path, capsys, template, layer):
    drawing = corners(template, (3, 4), (3, 4))
    drawing.top.shapes(drawing.layout.layer(*template.kit.layer(layer))).clear()
    code, values, error = run(capsys, drawing.write(tmp_path / "hand.gds"))
    assert code == 1 and not values and layer in error


def test_no_substrate_tie_fails(tmp_path, capsys, template):
    drawing = corners(template, (3, 4), (3, 4))
    drawing.top.shapes(drawing.layout.layer(*template.kit.layer("pSD.drawing"))).clear()
    drawing.box("pSD.drawing", 0, 30, 40, 60)
    code, values, error = run(capsys, drawing.write(tmp_path / "hand.gds"))
    assert code == 1 and not values and "no substrate tie" in error


def test_a_missing_kit_fails(tmp_path, capsys, template, monkeypatch):
    path = corners(template, (3, 4), (3, 4)).write(tmp_path / "hand.gds")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code, values, error = run(capsys, path)
    assert code == 1 and not values and "not found" in error


def test_the_module_runs_as_a_command(tmp_path, template):
    path = corners(template, (12, 5), (8, 6)).write(tmp_path / "hand.gds")
    result = subprocess.run([sys.executable, "-m", "bijou.block.latchup", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0
    names = [line.partition(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["nwell_um", "pwell_um", "latchup_um"]
