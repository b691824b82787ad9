import importlib.util
import pathlib
import re

import pytest

from tanlay import tech
from tanlay.netlist import um
from tanlay.primitives import CascodeMirror, PrimitiveError, RtzCell
from tanlay.primitives.base import renamed
from tanlay.primitives.bias import REFERENCE_SOURCE, BiasTile

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
spec = importlib.util.spec_from_file_location("bias_tile", BENCHES / "bias_tile.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

LINE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=1 m=1$")


def lines(text):
    """Device lines of the one subcircuit in text, as (name, d, g, s, b, model, w nm, l nm)."""
    body = text.split(".subckt ", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    found = []
    for line in body:
        match = LINE.match(line)
        assert match, "not a kit MOS line: %r" % line
        name, d, g, s, b, model, w, l = match.groups()
        found.append((name, d, g, s, b, model, round(float(w) * 1000), round(float(l) * 1000)))
    return found


@pytest.fixture(scope="module")
def text():
    return BiasTile().netlist()


def test_ports(text):
    head = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert head == [".subckt bias_tile IREF VBN VCAS VSWH VDD VSS"]


def test_every_line_is_a_kit_mos_within_limits(text):
    found = lines(text)
    assert len(found) == len(BiasTile().devices())
    for name, _, _, _, _, _, width, length in found:
        assert tech.MIN_FINGER_WIDTH <= width <= tech.MAX_SIZE, name
        assert tech.MIN_LENGTH <= length <= tech.MAX_SIZE, name
        assert width % tech.SIZE_GRID == 0 and length % tech.SIZE_GRID == 0, name


def test_bulks(text):
    for name, _, _, _, bulk, model, _, _ in lines(text):
        assert bulk == ("VSS" if model == "sg13_lv_nmos" else "VDD"), name


def test_capacitors_are_nmos_on_vss(text):
    caps = [line for line in lines(text) if line[0].startswith(("XMCZ", "XMCC", "XMCS"))]
    assert {line[2] for line in caps} == {"ZC", "VCAS", "VSWH"}
    for name, drain, _, source, bulk, model, width, length in caps:
        assert (drain, source, bulk, model) == ("VSS", "VSS", "VSS", "sg13_lv_nmos"), name
        assert width <= tech.MAX_SIZE and length <= tech.MAX_SIZE


def test_reference_tiles_equal_the_cells_unit_tile():
    tile = BiasTile()
    cell_tile = RtzCell(1).tile
    for index in range(4):
        prefix = "R%d" % index
        mapping = {"OUT": "IREF", "VBN": "VBN", "VCAS": "VCAS"}
        expected = renamed(cell_tile.devices(), prefix, mapping)
        found = [device for device in tile.devices() if device.name.startswith(prefix + "_")]
        assert found == expected


def test_reference_follows_a_changed_unit():
    tile = CascodeMirror(unit_w=8000, unit_l=30000, cascode_l=1500)
    devices = BiasTile(tile=tile).devices()
    assert [(d.w, d.l) for d in devices if d.name.startswith("R2_")] == [(8000, 10000)] * 3 + [(10000, 1500)]
    # the uncascoded legs copy the unit source as well
    assert [(d.w, d.l) for d in devices if d.name.startswith("LEG_")] == [(8000, 10000)] * 3


def test_mirror_feed_has_no_vcas_cascode():
    legs = [device for device in BiasTile().devices() if device.name.startswith(("LEG_", "SINK_"))]
    assert len(legs) == 4
    assert {device.g for device in legs} == {"VBN"}
    assert "PG" in {device.d for device in legs}


def test_vcas_diode_sizes():
    stack = [device for device in BiasTile().devices() if device.name.startswith("VC_")]
    assert [(device.w, device.l, device.g) for device in stack] == [(2200, 10000, "VCAS")] * 2
    assert stack[-1].d == "VCAS"


def test_reference_source_net_exists():
    nets = {net for device in BiasTile().devices() for net in (device.d, device.s)}
    assert REFERENCE_SOURCE in nets


@pytest.mark.parametrize("changes", [{"zero": (1400, 10010)}, {"sense": (290, 10000)}, {"follower": (10010, 1000)},
                                     {"pmos": (10000, 120)}, {"vcas_w": 295}])
def test_size_just_past_a_limit_fails(changes):
    with pytest.raises(tech.TechError):
        BiasTile(**changes).netlist()


def test_sizes_at_the_limits_pass():
    BiasTile(zero=(1400, 10000), sense=(300, 10000), follower=(10000, 1000), pmos=(10000, 130)).netlist()


@pytest.mark.parametrize("changes", [{"zero_caps": 0}, {"vswh_sources": 0}, {"shunt_ratio": 11},
                                     {"tile": CascodeMirror(cascode=False)}])
def test_bad_counts_fail(changes):
    with pytest.raises(PrimitiveError):
        BiasTile(**changes)


def test_shunt_half_past_ten_um_fails():
    with pytest.raises(tech.TechError):
        BiasTile(shunt=(1010, 1000), shunt_ratio=20).devices()


# the bench deck

DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=(\S+)\s+l=(\S+)\s+ng=1\s+m=(\d+)", re.M)


def test_deck_tiles_match_the_unit():
    found = {name.upper(): (width, length, m) for name, width, length, m
             in DEVICE.findall((BENCHES / "bias_tile.sp").read_text())}
    tile = CascodeMirror()
    for prefix, count in (("U", "1"), ("A", "144"), ("K", "1")):
        for segment in range(tile.segments):
            assert found["X%sS%d" % (prefix, segment)] == (um(tile.unit_w), um(tile.segment_l), count)
        assert found["X%sC" % prefix] == (um(tile.cascode_w), um(tile.cascode_l), count)
    switch = RtzCell(1).steering
    assert found["XKW"][:2] == (um(switch.width), um(switch.length))


def test_deck_probes_name_tile_devices():
    text = (BENCHES / "bias_tile.sp").read_text()
    names = {device.name for device in BiasTile().devices()}
    for probe in re.findall(r"@n\.xt\.xm(\w+)\.", text):
        assert probe.upper() in names


def test_deck_for_every_corner():
    text = bench.DECK.read_text()
    deck = bench.deck_for(text, "sf", 1.32)
    assert ".lib cornerMOSlv.lib mos_sf\n" in deck and ".param vdd=1.32\n" in deck
    assert "mos_tt" not in deck and "vdd=1.08" not in deck


def test_deck_for_refuses_a_bad_deck_or_corner():
    text = bench.DECK.read_text()
    with pytest.raises(bench.BenchError, match="exactly once"):
        bench.deck_for(text.replace(bench.CORNER_LINE, "* no corner"), "tt", 1.08)
    with pytest.raises(bench.BenchError, match="exactly once"):
        bench.deck_for(text + bench.SUPPLY_LINE + "\n", "tt", 1.08)
    with pytest.raises(bench.BenchError, match="unknown corner"):
        bench.deck_for(text, "snf", 1.08)


# the post script

def readings(**changes):
    """A clean run: every aim met with room to spare."""
    values = {name: 1.0 for name in bench.NAMES}
    values.update(unit_error_pct=-0.05, unit_end_error=1e-5, overshoot_pct=3.0, droop_mv=18.0,
                  source_margin_mv=75.0, cascode_margin_mv=70.0, step_gain=1.0, load_ua=3.9, settle_us=10.0)
    values.update(changes)
    return values


def log_text(values):
    return "ngspice banner\n" + "\n".join("%s = %.6e" % (name, value) for name, value in values.items()) + "\n"


def test_clean_run_meets_every_aim():
    assert bench.misses(bench.read_log(log_text(readings()))) == []


@pytest.mark.parametrize("name, inside, outside", [
    ("unit_error_pct", 0.1999, 0.2001),
    ("unit_error_pct", -0.1999, -0.2001),
    ("unit_end_error", 0.00999, 0.01001),
    ("overshoot_pct", 14.99, 15.01),
    ("droop_mv", 24.99, 25.01),
    ("source_margin_mv", 50.01, 49.99),
    ("cascode_margin_mv", 50.01, 49.99),
])
def test_each_aim_just_past_its_limit(name, inside, outside):
    assert bench.misses(readings(**{name: inside})) == []
    found = bench.misses(readings(**{name: outside}))
    assert len(found) == 1


@pytest.mark.parametrize("name, inside, outside", [
    ("step_gain", 0.901, 0.899),
    ("step_gain", 1.099, 1.101),
    ("load_ua", 3.01, 2.99),
    ("load_ua", 4.49, 4.51),
])
def test_broken_bench_just_past_its_range(name, inside, outside):
    bench.misses(readings(**{name: inside}))
    with pytest.raises(bench.BenchError):
        bench.misses(readings(**{name: outside}))


@pytest.mark.parametrize("source, cascode", [(49.0, 80.0), (80.0, 49.0)])
def test_stack_margin_is_the_lower_of_two_in_both_orders(source, cascode):
    values = readings(source_margin_mv=source, cascode_margin_mv=cascode)
    assert bench.stack_margin(values) == 49.0
    assert bench.misses(values) == ["rtz_c stack margin 49.0 mV at the lowest VSWH, less than 50 mV"]


def test_missing_reading_fails():
    values = readings()
    del values["cascode_margin_mv"]
    with pytest.raises(bench.BenchError, match="no reading cascode_margin_mv"):
        bench.read_log(log_text(values))


@pytest.mark.parametrize("garbage", ["nan", "inf", "failed!", "1.2.3"])
def test_garbled_reading_fails(garbage):
    text = log_text(readings()).replace("droop_mv = 1.800000e+01", "droop_mv = %s" % garbage)
    assert garbage in text
    with pytest.raises(bench.BenchError):
        bench.read_log(text)


def test_empty_log_fails():
    with pytest.raises(bench.BenchError, match="no reading"):
        bench.read_log("")


def test_parse_without_logs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    assert bench.main(["--parse"]) == 1
    assert "no log" in capsys.readouterr().out


def test_parse_of_clean_logs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    for corner in bench.CORNERS:
        for vdd in bench.SUPPLIES:
            (tmp_path / (bench.run_name(corner, vdd) + ".log")).write_text(log_text(readings()))
    assert bench.main(["--parse"]) == 0
    out = capsys.readouterr().out
    assert out.count("\n") == 11 and "miss" not in out


def test_one_missed_aim_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    for corner in bench.CORNERS:
        for vdd in bench.SUPPLIES:
            values = readings(droop_mv=31.0) if (corner, vdd) == ("ss", 1.08) else readings()
            (tmp_path / (bench.run_name(corner, vdd) + ".log")).write_text(log_text(values))
    assert bench.main(["--parse"]) == 1
    assert "miss ss 1.08 V: VSWH droops 31.0 mV" in capsys.readouterr().out


def test_run_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "RESULTS", tmp_path)
    assert bench.main([]) == 2


def test_jobs_are_capped():
    with pytest.raises(SystemExit):
        bench.main(["--jobs", "4"])
