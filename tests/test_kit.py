import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bijou import ROOT
from bijou.kit import KIT, RULE_FILE, TECH_LEF, Kit, KitError

CASES = Path(__file__).resolve().parent / "cases"


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_missing_rule_file_fails(fake_kit):
    with pytest.raises(KitError, match="rule file .* is missing"):
        Kit(pdk_root=fake_kit(rules=None))


def test_garbled_rule_file_fails(fake_kit):
    with pytest.raises(KitError, match="rule file .* cannot be read"):
        Kit(pdk_root=fake_kit(rules=CASES / "garbled_rules.json"))


def test_rule_file_without_table_fails(fake_kit):
    with pytest.raises(KitError, match="rule file .* cannot be read"):
        Kit(pdk_root=fake_kit(rules=CASES / "rules_without_table.json"))


def test_missing_rule_value_fails(tmp_path, fake_kit, kit_folder):
    table = json.loads((kit_folder / RULE_FILE).read_text())
    del table["drc_rules"]["M1_a"]
    short = tmp_path / "short_rules.json"
    short.write_text(json.dumps(table))
    kit = Kit(pdk_root=fake_kit(rules=short))

    assert kit.rule("M1_b") > 0
    with pytest.raises(KitError, match="M1_a"):
        kit.rule("M1_a")


def test_rule_value_not_a_number_fails():
    kit = Kit()
    for value in ("0.16", None, True, [0.16]):
        kit.rules["M1_a"] = value
        with pytest.raises(KitError, match="M1_a .* not a number"):
            kit.rule("M1_a")


def test_missing_layer_file_fails(fake_kit):
    with pytest.raises(KitError, match="layer file .* is missing"):
        Kit(pdk_root=fake_kit(layers=None))


def test_layer_file_without_layers_fails(fake_kit):
    with pytest.raises(KitError, match="names no layers"):
        Kit(pdk_root=fake_kit(layers=CASES / "empty_layers.lyp"))


def lef_pitch(text, layer):
    block = re.search(rf"^LAYER {layer}\s*$(.*?)^END {layer}\s*$", text, re.S | re.M).group(1)
    pitch = float(re.search(r"^\s*PITCH\s+(\S+)\s*;", block, re.M).group(1))
    direction = re.search(r"^\s*DIRECTION\s+(\S+)\s*;", block, re.M).group(1)
    return pitch, direction


def test_technology_lef_pitches(template, kit_folder):
    kit = template.kit
    text = (kit_folder / TECH_LEF).read_text()

    pitch, direction = lef_pitch(text, "Metal1")
    assert direction == "HORIZONTAL"
    assert kit.pitch("Metal1", "HORIZONTAL") == pitch
    pitch, direction = lef_pitch(text, "Metal2")
    assert direction == "VERTICAL"
    assert kit.pitch("Metal2", "VERTICAL") == pitch

    with pytest.raises(KitError, match="runs horizontal"):
        kit.pitch("Metal1", "VERTICAL")
    with pytest.raises(KitError, match="runs vertical"):
        kit.pitch("Metal2", "HORIZONTAL")


def test_missing_technology_lef_fails(fake_kit):
    with pytest.raises(KitError, match="technology LEF .* is missing"):
        Kit(pdk_root=fake_kit(lef=None))


def test_technology_lef_resistances(kit_folder):
    values = Kit().resistances
    text = (kit_folder / TECH_LEF).read_text()
    metal2 = text[text.index("LAYER Metal2"):text.index("END Metal2")]
    assert "RESISTANCE RPERSQ 0.103" in metal2
    assert values["Metal2"] == 0.103
    assert values["Via1"] == 20.0


def test_technology_lef_without_resistances_fails(tmp_path, fake_kit, kit_folder):
    text = (kit_folder / TECH_LEF).read_text()
    stripped = tmp_path / "stripped.lef"
    stripped.write_text("\n".join(line for line in text.splitlines() if "RESISTANCE" not in line) + "\n")
    with pytest.raises(KitError, match="no layer resistance"):
        Kit(pdk_root=fake_kit(lef=stripped))


# commands that read the kit when they start, through the cell table or the models
COMMANDS = ["gds", "lef", "verilog", "schematic", "datasheet", "devices", "characterise", "benches.header",
            "benches.paths", "benches.rails", "block.latchup", "block.supply",
            "block.platform", "block.report", "block.netlist", "area", "benches.drive", "antenna", "block.cdl",
            "benches.leakage", "benches.block_penalty"]

# The kit is read after argparse, so a command with a required argument is given a valid one
# to reach it.
ARGUMENTS = {
    "benches.rails": ["bijou_inv_1", "--process", "tt", "--netlist", "cells/inv/bijou_inv_1.cdl"],
    "benches.drive": ["bijou_inv_1", "--corner", "typ_1p20V_25C"],
    "block.latchup": ["build/block/results/ihp-sg13g2/matcher/base/6_final.gds"],
    "block.supply": [str(CASES / "supply_rail.json")],
    "block.netlist": [str(CASES / "matcher_cells.v")],
    "block.cdl": [str(CASES / "matcher_cells.v"), "--out", "build/kit_test/matcher.cdl"],
    "benches.leakage": ["--corner", "typ_1p20V_25C"],
    "benches.block_penalty": ["--corner", "typ_1p20V_25C"],
}


def run_command(command, environment):
    return subprocess.run([sys.executable, "-m", f"bijou.{command}", *ARGUMENTS.get(command, [])], cwd=ROOT,
                          env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("pdk_root", [None, "empty"])
def test_a_command_without_the_kit_stops_with_one_line(tmp_path, command, pdk_root):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if pdk_root:
        environment["PDK_ROOT"] = str(tmp_path)
    result = run_command(command, environment)
    name = command.split(".")[-1]
    problem = f"kit {KIT!r} not found under {tmp_path}" if pdk_root else "PDK_ROOT is not set"
    assert result.returncode != 0
    assert result.stderr.splitlines() == [f"{name}: {problem}"]


@pytest.mark.parametrize("command", ["gds", "lef", "benches.rails", "block.netlist"])
def test_a_kit_that_gives_an_impossible_template_stops_with_one_line(tmp_path, fake_kit, kit_folder, command):
    table = json.loads((kit_folder / RULE_FILE).read_text())
    table["drc_rules"]["M1_a"] = table["drc_rules"]["M1_e_w"] + 0.05
    rules = tmp_path / "wide_m1_rules.json"
    rules.write_text(json.dumps(table))
    environment = dict(os.environ, PDK_ROOT=str(fake_kit(rules=rules)))
    result = run_command(command, environment)
    name = command.split(".")[-1]
    assert result.returncode != 0
    assert len(result.stderr.splitlines()) == 1
    assert re.fullmatch(rf"{name}: rail width \d+ nm is under M1\.a \(\d+ nm\)", result.stderr.strip())


def test_importing_the_library_reads_no_kit_and_keeps_the_exception_hook():
    script = "\n".join(["import sys", "hook = sys.excepthook", "import bijou.cells, bijou.template, bijou.kit",
                        "assert sys.excepthook is hook", "print('imported')"])
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "imported\n" and result.stderr == ""


@pytest.mark.parametrize("pdk_root", [None, "empty"])
def test_make_test_without_the_kit_stops_with_one_line(tmp_path, pdk_root):
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    if pdk_root:
        environment["PDK_ROOT"] = str(tmp_path)
    result = subprocess.run(["make", "pdk-root"], cwd=ROOT, env=environment, capture_output=True, text=True)
    message = f"PDK_ROOT ({tmp_path}) holds no ihp-sg13g2 kit" if pdk_root else \
        "PDK_ROOT is not set; make test needs the IHP SG13G2 kit under it"
    assert result.returncode != 0
    assert result.stderr.splitlines()[0] == message
