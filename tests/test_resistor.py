import os
import subprocess

import pytest

from tanlay import gds, netlist, tech
from tanlay.layout import Band, Device, LayoutError, _place_row
from tanlay.primitives import CascodeMirror, PrimitiveError
from tanlay.primitives.base import resistor

RPPD = Device("R", "rppd", 1000, 4790, "P", "", "M", "VSS", 29)


# kit limits of the rppd PCell, and odd bends

@pytest.mark.parametrize("w, l, bends", [(500, 500, 1), (1000, 1000000, 99), (500, 12000, 27)])
def test_resistor_limits_accept(w, l, bends):
    tech.check_resistor(w, l, bends)


@pytest.mark.parametrize("w, l, bends", [
    (490, 12000, 27), (1000, 490, 27), (1000, 1000010, 27), (1000, 12005, 27),
    (1000, 12000, 101), (1000, 12000, 0), (1000, 12000, 26), (1000, 12000, True), (1000, 12000, "27"),
])
def test_resistor_limits_refuse(w, l, bends):
    with pytest.raises(tech.TechError):
        tech.check_resistor(w, l, bends)


@pytest.mark.parametrize("w, l, fingers", [(40000, 8000, 4), (40000, 10000, 4), (1200, 130, 4)])
def test_finger_limits_accept(w, l, fingers):
    tech.check_fingers(w, l, fingers)


@pytest.mark.parametrize("w, l, fingers", [
    (40040, 8000, 4), (40000, 10010, 4), (1160, 130, 4), (40000, 8000, 3), (40000, 8000, 0), (64000, 8000, 65),
])
def test_finger_limits_refuse(w, l, fingers):
    with pytest.raises(tech.TechError):
        tech.check_fingers(w, l, fingers)


# netlist lines

def test_resistor_line_carries_segment_length_and_bends():
    line = netlist.device_line(resistor("R", 1000, 12000, 27, "DEG", "VSS"))
    assert line == "XRR DEG VSS VSS rppd w=1u l=12u b=27 m=1"


def test_finger_line_carries_total_width():
    line = netlist.device_line(Device("S", "nmos", 40000, 8000, "D", "G", "S", "VSS", 4))
    assert line.endswith("sg13_lv_nmos w=40u l=8u ng=4 m=1")


def test_degenerated_unit_netlist():
    lines = CascodeMirror(unit_w=40000, unit_l=8000, fingers=4, resistor=(1000, 12000, 27)).netlist().splitlines()
    body = [line for line in lines if line.startswith("X")]
    assert body == ["XRR DEG VSS VSS rppd w=1u l=12u b=27 m=1",
                    "XMS0 SRC VBN DEG VSS sg13_hv_nmos w=40u l=8u ng=4 m=1",
                    "XMC OUT VCAS SRC VSS sg13_lv_nmos w=10u l=4u ng=1 m=1"]


@pytest.mark.parametrize("value", [(1000, 12000), (1000, 12000, 26), (400, 12000, 27)])
def test_unit_refuses_bad_resistor(value):
    with pytest.raises((PrimitiveError, tech.TechError)):
        CascodeMirror(resistor=value)


# placement

def test_resistor_only_in_nmos_bands():
    Band("nmos", [RPPD], "VSS")
    with pytest.raises(LayoutError):
        Band("pmos", [RPPD], "VDD")


def test_resistor_gaps_in_a_row(templates):
    source = Device("S", "nmoshv", 80000, 4000, "D", "G", "S", "VSS", 8)
    for devices in ([RPPD, source], [source, RPPD]):
        items, _ = _place_row(Band("nmos", devices, "VSS"), templates)
        first, second = items[1], items[2]
        right = first.x + templates[first.variant]["active"][1][0]
        left = second.x + templates[second.variant]["active"][0][0]
        assert left - right == 600


# a trial cell: the unit tile alone, through signoff's DRC and LVS

def test_unit_tile_clean_in_drc_and_lvs(tmp_path):
    tile = CascodeMirror()
    templates = tech.generate_templates(tile.variants(), str(tmp_path / "tech"))
    drawn = tile.layout(templates)
    gds.write(drawn.design, str(tmp_path / "unit.gds"), str(tmp_path / "tech" / "devices.gds"))
    (tmp_path / "unit.spice").write_text(tile.netlist())
    (tmp_path / "unit.toml").write_text("\n".join([
        'kind = "analog"', 'kit = "ihp-sg13g2"', 'name = "unit_trial"',
        "[[corner]]", 'name = "tt"', 'process = "tt"', "vdd = 1.08", "temp = 27",
        "[[corner]]", 'name = "ss"', 'process = "ss"', "vdd = 1.08", "temp = 27",
        "[[corner]]", 'name = "ff"', 'process = "ff"', "vdd = 1.08", "temp = 27",
        "[[cell]]", 'name = "%s"' % tile.cell_name, 'layout = "unit.gds"', 'schematic = "unit.spice"', ""]))
    result = subprocess.run(["signoff", "run", "unit.toml", "--only", "drc,lvs"], cwd=tmp_path,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert any(line.startswith("PASS  drc") for line in lines), result.stdout
    assert any(line.startswith("PASS  lvs") for line in lines), result.stdout
