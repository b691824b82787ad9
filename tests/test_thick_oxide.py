import os
import subprocess
import time

import pytest

from tanlay import gds, netlist, tech
from tanlay.layout import ACTIVE_GAP, TIE_ACTIVE_GAP, Band, Device, LayoutError, _place_row
from tanlay.primitives.base import Primitive, mos, resistor

GENERATOR = os.path.join(tech.TECH_DIR, "gen_templates.py")

# the tile mix of the array: thick-oxide source on an rppd, thin-oxide cascode above
SOURCE = ("nmoshv", 80000, 4000, 8)
CASCODE = ("nmos", 10000, 4000, 1)
RESISTOR = (1000, 4790, 29)

# small devices for the row that puts every pair of kinds side by side
ROW_HV = ("nmoshv", 2000, 500, 2)
ROW_HV_NARROW = ("nmoshv", 600, 450, 1)
ROW_LV = ("nmos", 1000, 130, 1)
ROW_RESISTOR = (1000, 2000, 1)


def device(name, key, drain="D", gate="G", source="S"):
    kind, width, length, fingers = key
    return mos(name, kind, width, length, drain, gate, source, fingers=fingers)


class HvTile(Primitive):
    """Unit tile with a thick-oxide source, built here until CascodeMirror takes the kind."""

    ports = ("OUT", "VBN", "VCAS", "VSS")

    @property
    def cell_name(self):
        return "hv_unit_trial"

    def devices(self):
        return [resistor("R", *RESISTOR, "DEG", "VSS"),
                device("S0", SOURCE, "SRC", "VBN", "DEG"),
                device("C", CASCODE, "OUT", "VCAS", "SRC")]

    def bands(self):
        devices = self.devices()
        return [Band("nmos", devices[:1], "VSS"), Band("nmos", devices[1:], "VSS")]


class HvRow(Primitive):
    """One row in series from VSS to OUT: hv beside lv in both orders, hv on both sides of an rppd,
    and a narrow hv between two wider ones, whose ThickGateOx leaves a notch above it."""

    ports = ("OUT", "G", "VSS")

    @property
    def cell_name(self):
        return "hv_row_trial"

    def devices(self):
        keys = [ROW_HV, ROW_LV, ROW_HV, None, ROW_HV, ROW_HV_NARROW, ROW_HV]
        devices = []
        below = "VSS"
        for index, key in enumerate(keys):
            above = "OUT" if index == len(keys) - 1 else "N%d" % index
            if key is None:
                devices.append(resistor("R%d" % index, *ROW_RESISTOR, above, below))
            else:
                devices.append(device("M%d" % index, key, above, "G", below))
            below = above
        return devices


@pytest.fixture(scope="module")
def hv_templates(tmp_path_factory):
    out = tmp_path_factory.mktemp("hv_tech")
    return str(out), tech.generate_templates(HvTile().variants() | HvRow().variants(), str(out))


# kit limits of the nmosHV PCell

@pytest.mark.parametrize("w, l, fingers", [(300, 450, 1), (10000, 10000, 1), (80000, 4000, 8), (2400, 450, 8)])
def test_hv_limits_accept(w, l, fingers):
    tech.check_fingers(w, l, fingers, "nmoshv")


@pytest.mark.parametrize("w, l, fingers", [
    (290, 450, 1), (300, 440, 1), (10010, 4000, 1), (10000, 10010, 1), (80080, 4000, 8), (2320, 450, 8),
    (80000, 4005, 8), (80000, 4000, 7),
])
def test_hv_limits_refuse(w, l, fingers):
    with pytest.raises(tech.TechError):
        tech.check_fingers(w, l, fingers, "nmoshv")


def test_hv_length_floor_is_its_own():
    tech.check_size(1000, 130)
    with pytest.raises(tech.TechError, match="nmoshv L"):
        tech.check_size(1000, 440, "nmoshv")


def test_unknown_kind_has_no_size():
    with pytest.raises(tech.TechError):
        tech.check_size(1000, 1000, "rppd")


@pytest.mark.parametrize("line, message", [
    ("nmoshv 1000 440", "L = 440 nm is outside"),
    ("nmoshv 290 450", "W = 290 nm is outside"),
    ("nmoshv 10010 450", "W = 10010 nm is outside"),
    ("nmoshv 1000 10010", "L = 10010 nm is outside"),
    ("nmoshv 2000 500 3", "not whole fingers"),
])
def test_generator_refuses_hv_past_pcell_limit(tmp_path, line, message):
    path = tmp_path / "variants.txt"
    path.write_text(line + "\n")
    command = ["klayout", "-zz", "-r", GENERATOR, "-rd", "variants=%s" % path, "-rd", "out=%s" % (tmp_path / "out"),
               "-rd", "limits=%s" % tech.limits()]
    result = subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=tech.klayout_path()),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out" / "templates.yaml").exists()


# netlist lines

def test_hv_line_carries_total_width_and_fingers():
    line = netlist.device_line(device("S", SOURCE, "SRC", "VBN", "DEG"))
    assert line == "XMS SRC VBN DEG VSS sg13_hv_nmos w=80u l=4u ng=8 m=1"


def test_hv_line_refuses_thin_oxide_length():
    with pytest.raises(tech.TechError):
        netlist.device_line(Device("S", "nmoshv", 1000, 130, "D", "G", "S", "VSS"))


def test_hv_bulk_is_vss():
    assert device("S", SOURCE).b == "VSS"


def test_hv_tile_netlist():
    body = [line for line in HvTile().netlist().splitlines() if line.startswith("X")]
    assert body == ["XRR DEG VSS VSS rppd w=1u l=4.79u b=29 m=1",
                    "XMS0 SRC VBN DEG VSS sg13_hv_nmos w=80u l=4u ng=8 m=1",
                    "XMC OUT VCAS SRC VSS sg13_lv_nmos w=10u l=4u ng=1 m=1"]


# templates

def test_hv_template(hv_templates):
    _, templates = hv_templates
    entry = templates[tech.variant_name(*SOURCE)]
    assert tech.variant_name(*SOURCE) == "nmoshv_w80000_l4000_ng8"
    assert entry["kind"] == "nmoshv" and entry["ng"] == 8
    assert [len(entry["pins"][pin]) for pin in ("S", "D", "G")] == [5, 4, 8]
    assert all(right - left == 4000 for (left, _), (right, _) in entry["pins"]["G"])
    # the bbox is the ThickGateOx box, 0.27 um past the active (TGO.a)
    (left, _), (right, _) = entry["bbox"]
    assert entry["active"][0][0] - left == 270 and right - entry["active"][1][0] == 270


def test_load_refuses_hv_pin_that_is_not_a_list(tmp_path):
    path = tmp_path / "templates.yaml"
    path.write_text("\n".join([
        "devices:", "  nmoshv_w600_l450:", "    kind: nmoshv", "    w: 600", "    l: 450", "    ng: 1",
        "    bbox: [[-270, -520], [1400, 1120]]", "    active: [[0, 0], [1130, 600]]", "    pins:",
        "      S: [[[70, 0], [230, 600]]]", "      D: [[[900, 0], [1060, 600]]]",
        "      G: [[340, -180], [790, 780]]", ""]))
    with pytest.raises(tech.TechError, match="not a list of boxes"):
        tech.load_templates(str(path))


def test_load_refuses_hv_without_gate(tmp_path):
    path = tmp_path / "templates.yaml"
    path.write_text("\n".join([
        "devices:", "  nmoshv_w600_l450:", "    kind: nmoshv", "    w: 600", "    l: 450", "    ng: 1",
        "    bbox: [[-270, -520], [1400, 1120]]", "    active: [[0, 0], [1130, 600]]", "    pins:",
        "      S: [[[70, 0], [230, 600]]]", "      D: [[[900, 0], [1060, 600]]]", ""]))
    with pytest.raises(tech.TechError, match="needs the pins"):
        tech.load_templates(str(path))


# placement

def test_hv_only_in_nmos_bands():
    Band("nmos", [device("S", SOURCE)], "VSS")
    with pytest.raises(LayoutError):
        Band("pmos", [device("S", SOURCE)], "VDD")


def test_default_bands_put_hv_with_nmos():
    class Pair(Primitive):
        def devices(self):
            return [device("S", SOURCE), device("P", ("pmos", 1000, 130, 1))]

    bands = Pair().bands()
    assert [(band.kind, [item.name for item in band.devices]) for band in bands] == [("nmos", ["S"]), ("pmos", ["P"])]


def gaps(row, templates):
    """Kinds and active gap of each neighbouring pair in a placed row."""
    found = []
    for first, second in zip(row, row[1:]):
        right = first.x + templates[first.variant]["active"][1][0]
        left = second.x + templates[second.variant]["active"][0][0]
        found.append((first.kind, second.kind, left - right))
    return found


@pytest.mark.parametrize("keys, expected", [
    ([ROW_HV, ROW_LV], [("nmoshv", "nmos", 540)]),
    ([ROW_LV, ROW_HV], [("nmos", "nmoshv", 540)]),
    ([ROW_HV, None], [("nmoshv", "rppd", 600)]),
    ([None, ROW_HV], [("rppd", "nmoshv", 600)]),
    ([ROW_HV, ROW_HV_NARROW], [("nmoshv", "nmoshv", 420)]),
])
def test_hv_gaps_in_a_row(hv_templates, keys, expected):
    _, templates = hv_templates
    devices = [resistor("R", *ROW_RESISTOR, "P", "M") if key is None else device("M%d" % index, key)
               for index, key in enumerate(keys)]
    items, _ = _place_row(Band("nmos", devices, "VSS"), templates)
    found = gaps(items, templates)
    assert found[0][2] == TIE_ACTIVE_GAP and found[-1][2] == TIE_ACTIVE_GAP
    assert found[1:-1] == expected
    assert all(ACTIVE_GAP[(first, second)] == gap for first, second, gap in expected)


def test_hv_ties_clear_thick_oxide(hv_templates):
    _, templates = hv_templates
    entry = templates[tech.variant_name(*SOURCE)]
    reach = entry["active"][0][0] - entry["bbox"][0][0]
    # ThickGateOx space to the tie's active (TGO.b)
    assert TIE_ACTIVE_GAP - reach >= 270


# trial cells through signoff's DRC and LVS

def test_hv_tile_and_row_clean_in_drc_and_lvs(tmp_path, hv_templates):
    tech_dir, templates = hv_templates
    cells = [HvTile(), HvRow()]
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', 'name = "hv_trial"']
    for corner in ("tt", "ss", "ff"):
        lines += ["[[corner]]", 'name = "%s"' % corner, 'process = "%s"' % corner, "vdd = 1.08", "temp = 27"]
    for cell in cells:
        drawn = cell.layout(templates)
        gds.write(drawn.design, str(tmp_path / ("%s.gds" % cell.cell_name)), os.path.join(tech_dir, "devices.gds"))
        (tmp_path / ("%s.spice" % cell.cell_name)).write_text(cell.netlist())
        lines += ["[[cell]]", 'name = "%s"' % cell.cell_name, 'layout = "%s.gds"' % cell.cell_name,
                  'schematic = "%s.spice"' % cell.cell_name]
    (tmp_path / "hv.toml").write_text("\n".join(lines) + "\n")
    started = time.monotonic()
    result = subprocess.run(["signoff", "run", "hv.toml", "--only", "drc,lvs"], cwd=tmp_path,
                            capture_output=True, text=True)
    print("signoff drc,lvs: %.0f s" % (time.monotonic() - started))
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert any(line.startswith("PASS  drc") for line in lines), result.stdout
    assert any(line.startswith("PASS  lvs") for line in lines), result.stdout


# thick-oxide PMOS, the gate-line filter of the bias tile

@pytest.mark.parametrize("w, l", [(300, 450), (10000, 10000)])
def test_hv_pmos_limits_accept(w, l):
    tech.check_fingers(w, l, 1, "pmoshv")


@pytest.mark.parametrize("w, l", [(290, 450), (300, 440), (10010, 450), (10000, 10010)])
def test_hv_pmos_limits_refuse(w, l):
    with pytest.raises(tech.TechError):
        tech.check_fingers(w, l, 1, "pmoshv")


def test_hv_pmos_line_and_bulk():
    filter_device = mos("LF", "pmoshv", 10000, 450, "VBN", "IREF", "IREF", "IREF")
    assert netlist.device_line(filter_device) == "XMLF VBN IREF IREF IREF sg13_hv_pmos w=10u l=0.45u ng=1 m=1"
    assert mos("P", "pmoshv", 1000, 450, "D", "G", "S").b == "VDD"


def test_hv_pmos_only_in_pmos_bands():
    Band("pmos", [mos("P", "pmoshv", 1000, 450, "D", "G", "S")], "IREF")
    with pytest.raises(LayoutError):
        Band("nmos", [mos("P", "pmoshv", 1000, 450, "D", "G", "S")], "VSS")


@pytest.mark.parametrize("pair, gap", [(("pmoshv", "pmoshv"), 360), (("pmoshv", "pmos"), 540),
                                       (("pmos", "pmoshv"), 540)])
def test_hv_pmos_gaps(pair, gap):
    assert ACTIVE_GAP[pair] == gap


# band room and indent

def test_band_indent_moves_the_row(hv_templates):
    _, templates = hv_templates
    devices = [device("M0", ROW_HV)]
    plain, _ = _place_row(Band("nmos", devices, "VSS"), templates)
    moved, _ = _place_row(Band("nmos", devices, "VSS", indent=4000), templates)
    assert [item.x - 4000 for item in moved] == [item.x for item in plain]


@pytest.mark.parametrize("changes", [{"clearance": -10}, {"indent": 3}, {"clearance": 1.5}, {"indent": "4000"}])
def test_band_room_must_be_whole_and_on_grid(changes):
    with pytest.raises(LayoutError):
        Band("nmos", [device("M0", ROW_HV)], "VSS", **changes)
