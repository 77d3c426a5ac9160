"""n and p from the bench deck, against a DC sweep of its own and on broken inputs."""

import pytest

from bijou import devices
from bijou.characterise import conditions, spice
from bijou.devices import DevicesError

CORNERS = [conditions.corner(name) for name in ("typ_1p20V_25C", "slow_1p08V_125C")]
SWEPT_TO = 0.05   # V
POINTS = 21


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return devices.measure(CORNERS, tmp_path_factory.mktemp("devices"))


def printed(figures):
    return "\n".join(f"{name} = {value:.6e}" for name, value in figures.items()) + "\n"


def good_figures():
    currents = {"i_n_linear_ua": 68.44717, "i_p_linear_ua": 25.33008,
                "i_n_saturation_ua": 401.1361, "i_p_saturation_ua": 211.6956}
    return {**currents, **devices.ratios(currents)}


# second path: a DC sweep of Vds, the PMOS drain following the NMOS drain through a VCVS
def sweep_deck(corner):
    step = SWEPT_TO / (POINTS - 1)
    return "\n".join([
        f"n and p linear conductance swept at {corner.name}", *spice.models(corner),
        "vvdd vdd 0 {vdd}",
        "vds n_drain 0 0",
        "xn n_drain vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        "ep p_drain 0 vdd n_drain 1",
        "vp_sense p_device p_drain 0",
        "xp p_device 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"dc vds 0 {SWEPT_TO:g} {step:g}",
        "wrdata sweep.txt -i(vds) i(vp_sense)",
        "quit", ".endc", ".end", ""])


def slope(points, column):
    """Least-squares slope of a column against the first."""
    count = len(points)
    mean_x = sum(row[0] for row in points) / count
    mean_y = sum(row[column] for row in points) / count
    return (sum((row[0] - mean_x) * (row[column] - mean_y) for row in points)
            / sum((row[0] - mean_x) ** 2 for row in points))


@pytest.mark.parametrize("corner", CORNERS, ids=lambda corner: corner.name)
def test_linear_ratio_against_a_sweep(measured, corner, tmp_path):
    spice.run(sweep_deck(corner), tmp_path, "sweep")
    rows = (tmp_path / "sweep.txt").read_text().splitlines()[1:]
    points = [[float(word) for word in row.split()] for row in rows if row.strip()]
    assert len(points) == POINTS
    assert points[-1][0] == pytest.approx(SWEPT_TO)

    # conductances, from a straight line through the whole sweep
    n_conductance, p_conductance = slope(points, 1), slope(points, 2)
    assert n_conductance > 0 and p_conductance > 0
    assert n_conductance / p_conductance == pytest.approx(measured[corner.name]["ratio_linear"], rel=0.03)


def test_both_corners_measured(measured):
    assert list(measured) == [corner.name for corner in CORNERS]
    for result in measured.values():
        assert result["ratio_linear"] > result["ratio_saturation"] > 1
        assert set(result["currents"]) == set(devices.CURRENTS)
        assert all(current > 0 for current in result["currents"].values())
        assert result["ngspice"].startswith("ngspice-")


def test_swapped_devices_give_the_reciprocal(measured):
    swaps = {"i_n_linear_ua": "i_p_linear_ua", "i_p_linear_ua": "i_n_linear_ua",
             "i_n_saturation_ua": "i_p_saturation_ua", "i_p_saturation_ua": "i_n_saturation_ua"}
    for result in measured.values():
        swapped = {name: result["currents"][other] for name, other in swaps.items()}
        flipped = devices.ratios(swapped)
        for name in devices.RATIOS:
            assert flipped[name] == pytest.approx(1 / result[name], rel=1e-4)
        with pytest.raises(DevicesError, match="swapped"):
            devices.check(flipped)


@pytest.mark.parametrize("name", devices.RATIOS)
def test_a_ratio_just_below_one_is_refused(name):
    figures = {"ratio_linear": 2.7, "ratio_saturation": 1.89}
    figures[name] = 0.999
    with pytest.raises(DevicesError, match=f"{name} 0.999 is below 1"):
        devices.check(figures)

    figures[name] = 1.001
    assert devices.check(figures) == figures


def test_missing_models_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="models are missing"):
        devices.measure(CORNERS[:1], tmp_path / "work")

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        devices.measure(CORNERS[:1], tmp_path / "work")


def test_missing_bench_deck_fails(tmp_path):
    with pytest.raises(DevicesError, match="bench deck .* is missing"):
        devices.measure(CORNERS[:1], tmp_path / "work", tmp_path / "n_p.sp")


def test_ngspice_failure_fails(tmp_path):
    broken = tmp_path / "n_p.sp"
    broken.write_text(devices.DECK.read_text().replace("sg13_lv_nmos", "nokit_nmos"))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        devices.measure(CORNERS[:1], tmp_path / "work", broken)


@pytest.mark.parametrize("change, message", [
    ({"ratio_linear": "2.7O2"}, "not a number"),
    ({"i_p_saturation_ua": "nan"}, "not finite"),
    ({"i_n_linear_ua": None}, "printed no i_n_linear_ua"),
    ({"ratio_saturation": None, "ratio_linear": None}, "printed no ratio_linear, ratio_saturation"),
    ({"i_p_linear_ua": "0"}, "positive current"),
    ({"ratio_linear": "5.4"}, "does not follow from the currents"),
    ({"ratio_saturation": "1.0e+00"}, "does not follow from the currents"),
])
def test_garbled_output_fails(monkeypatch, tmp_path, change, message):
    lines = {name: f"{value:.6e}" for name, value in good_figures().items()}
    for name, value in change.items():
        if value is None:
            del lines[name]
        else:
            lines[name] = value
    output = "".join(f"{name} = {value}\n" for name, value in lines.items())
    monkeypatch.setattr(devices.spice, "run", lambda deck, folder, name: output)
    with pytest.raises((DevicesError, spice.SpiceError), match=message):
        devices.measure(CORNERS[:1], tmp_path / "work")


def test_output_without_figures_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(devices.spice, "run", lambda deck, folder, name: "Error: no such vector\nngspice-45 done\n")
    with pytest.raises(DevicesError, match="printed no i_n_linear_ua"):
        devices.measure(CORNERS[:1], tmp_path / "work")


def test_a_figure_printed_twice_fails(monkeypatch, tmp_path):
    output = printed(good_figures()) + "ratio_linear = 2.702209e+00\n"
    monkeypatch.setattr(devices.spice, "run", lambda deck, folder, name: output)
    with pytest.raises(DevicesError, match="ratio_linear is printed twice"):
        devices.measure(CORNERS[:1], tmp_path / "work")


def test_good_output_is_read(monkeypatch, tmp_path):
    monkeypatch.setattr(devices.spice, "run", lambda deck, folder, name: printed(good_figures()))
    result = devices.measure(CORNERS[:1], tmp_path / "work")["typ_1p20V_25C"]
    assert result["ratio_linear"] == pytest.approx(68.44717 / 25.33008, rel=1e-6)
    assert result["ratio_saturation"] == pytest.approx(401.1361 / 211.6956, rel=1e-6)
    assert result["ngspice"] == "unknown"
