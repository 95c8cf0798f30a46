import os
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["bootstrap_switch", "cdac", "comparator", "delay_cell", "bit_clock"]

# kit devices and standard cells that a block may instantiate
KIT = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|cap_cmim|rppd|cparasitic|sg13g2_\w+)$")


def elements(path):
    text = path.read_text().replace("\n+", " ")
    lines = [line.strip() for line in text.splitlines()]
    body = [line for line in lines if line and not line.startswith(("*", ".subckt", ".ends", ".end"))]
    return body


def instance_model(line):
    words = [word for word in line.split() if "=" not in word]
    return words[-1]


@pytest.mark.parametrize("cell", CELLS)
def test_leaf_is_kit_devices_only(cell):
    path = ROOT / "build" / "netlist" / f"{cell}.spice"
    assert path.is_file(), f"{path} is not built"
    body = elements(path)
    assert body, f"{cell} has no devices"
    for line in body:
        assert line[0] in "xX", f"{cell}: element that is not a kit device: {line}"
        assert KIT.match(instance_model(line)), f"{cell}: unknown device {instance_model(line)}"


def test_leaf_repeats_instances_rather_than_multiplying():
    for cell in CELLS:
        for line in elements(ROOT / "build" / "netlist" / f"{cell}.spice"):
            multiplier = re.search(r"\bm=(\S+)", line)
            assert multiplier is None or multiplier.group(1) == "1", f"{cell}: {line}"


def test_converter_level_holds_only_blocks_kit_capacitors_and_standard_cells():
    body = elements(ROOT / "spice" / "sar_adc.spice")
    models = {instance_model(line) for line in body}
    assert all(line[0] in "xX" for line in body)
    standard_cells = {model for model in models if model.startswith("sg13g2_")}
    assert models <= set(CELLS) | {"cap_cmim", "cparasitic"} | standard_cells
    assert set(CELLS) <= models


def test_converter_level_standard_cells_are_the_kits():
    library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / \
        "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    assert library.is_file(), f"{library} is missing"
    defined = set(re.findall(r"^\.subckt\s+(\S+)", library.read_text(), re.MULTILINE | re.IGNORECASE))
    body = elements(ROOT / "spice" / "sar_adc.spice")
    used = {instance_model(line) for line in body if instance_model(line).startswith("sg13g2_")}
    assert used, "the converter level names no standard cell"
    assert used <= defined, f"not in the kit: {used - defined}"


DRAWN = ["cdac", "bootstrap_switch", "delay_cell", "bit_clock"]


@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_blocks_carry_no_estimated_wire_loads(cell):
    body = elements(ROOT / "build" / "netlist" / f"{cell}.spice")
    loads = [line for line in body if instance_model(line) == "cparasitic"]
    assert not loads, f"{cell} is simulated from its extraction, yet has wire loads: {loads[:2]}"


def test_other_leaves_keep_estimated_wire_loads():
    for cell in sorted(set(CELLS) - set(DRAWN)):
        body = elements(ROOT / "build" / "netlist" / f"{cell}.spice")
        assert any(instance_model(line) == "cparasitic" for line in body), cell
