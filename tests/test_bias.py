import pathlib
import re

import pytest

from bench_script import load
from tanlay import tech
from tanlay.netlist import um
from tanlay.primitives import CascodeMirror, PrimitiveError, RtzCell
from tanlay.primitives.base import renamed
from tanlay.primitives.bias import PMOS_FINGER, REFERENCE_SOURCE, BiasTile

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
bench = load("bias_tile")

LINE = re.compile(r"^(X\w+) (\S+) (\S+) (\S+) (\S+) (sg13_[lh]v_[np]mos) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+) m=1$")
RESISTOR_LINE = re.compile(r"^(XR\w+) (\S+) (\S+) (\S+) rppd w=([0-9.]+)u l=([0-9.]+)u b=(\d+) m=1$")


def lines(text):
    """MOS lines of the one subcircuit in text, as (name, d, g, s, b, model, finger w nm, l nm)."""
    body = text.split(".subckt ", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    found = []
    for line in body:
        if RESISTOR_LINE.match(line):
            continue
        match = LINE.match(line)
        assert match, "not a kit MOS line: %r" % line
        name, d, g, s, b, model, w, l, fingers = match.groups()
        found.append((name, d, g, s, b, model, round(float(w) * 1000) // int(fingers), round(float(l) * 1000)))
    return found


def resistor_lines(text):
    body = text.split(".subckt ", 1)[1].split(".ends", 1)[0].splitlines()[1:]
    return [RESISTOR_LINE.match(line).groups() for line in body if line.startswith("XR")]


@pytest.fixture(scope="module")
def text():
    return BiasTile().netlist()


def test_ports(text):
    head = [line for line in text.splitlines() if line.startswith(".subckt")]
    assert head == [".subckt bias_tile IREF VBN VCAS VSWH VDD VSS"]


def test_every_line_is_a_kit_mos_within_limits(text):
    found = lines(text)
    resistors = resistor_lines(text)
    # four reference tiles, the three legs and the VCAS replica each hold one resistor, and the
    # quiet mirror's two PMOS one each
    assert len(resistors) == 10
    assert len(found) + len(resistors) == len(BiasTile().devices())
    for name, _, _, _, _, _, width, length in found:
        assert tech.MIN_FINGER_WIDTH <= width <= tech.MAX_SIZE, name
        assert tech.MIN_LENGTH <= length <= tech.MAX_SIZE, name
        assert width % tech.SIZE_GRID == 0 and length % tech.SIZE_GRID == 0, name


def test_bulks(text):
    for name, _, _, _, bulk, model, _, _ in lines(text):
        if model == "sg13_hv_pmos":
            assert bulk == "IREF", name
        else:
            assert bulk == ("VSS" if model.endswith("nmos") else "VDD"), name


def test_capacitors_are_nmos_on_vss(text):
    caps = [line for line in lines(text) if line[0].startswith(("XMCC", "XMCS", "XMCT"))]
    assert {line[2] for line in caps} == {"VCAS", "VSWH", "TM"}
    for name, drain, gate, source, bulk, model, width, length in caps:
        oxide = "sg13_hv_nmos" if gate == "TM" else "sg13_lv_nmos"
        assert (drain, source, bulk, model) == ("VSS", "VSS", "VSS", oxide), name
        assert width <= tech.MAX_SIZE and length <= tech.MAX_SIZE


def test_gate_line_touches_only_thick_oxide_in_a_well_at_iref(text):
    # a thin gate or a biased junction on VBN would pull the filtered line off by its leakage
    on_line = [line for line in lines(text) if "VBN" in line[1:5]]
    assert {line[0] for line in on_line} == {"XMLF", "XMLB"}
    for name, drain, gate, source, bulk, model, _, length in on_line:
        assert (drain, source, bulk, model) == ("VBN", "IREF", "IREF", "sg13_hv_pmos"), name
    assert {line[2] for line in on_line} == {"IREF", "BYG"}


def test_reference_is_diode_connected_on_iref(text):
    sources = [line for line in lines(text) if line[0].startswith(("XMR", "XMLEG", "XMSINK")) and "_S" in line[0]]
    assert len(sources) == 6
    assert {(line[2], line[5]) for line in sources} == {("IREF", "sg13_hv_nmos")}


def test_timer_charges_thick_oxide_and_drives_the_bypass(text):
    found = {line[0]: line for line in lines(text)}
    assert found["XMTP0"][1:4] == ("TM", "PG", "VDD")
    assert found["XMTI1N"][1:3] == ("TMB", "TM") and found["XMTI2N"][1:3] == ("BYG", "TMB")
    assert found["XMLB"][2] == "BYG"


def test_thin_oxide_unit_is_refused():
    with pytest.raises(PrimitiveError, match="thick-oxide"):
        BiasTile(tile=CascodeMirror(oxide="thin"))


def test_reference_tiles_equal_the_cells_unit_tile():
    tile = BiasTile()
    cell_tile = RtzCell(1).tile
    for index in range(4):
        prefix = "R%d" % index
        mapping = {"OUT": "IREF", "VBN": "IREF", "VCAS": "VCAS"}
        expected = renamed(cell_tile.devices(), prefix, mapping)
        found = [device for device in tile.devices() if device.name.startswith(prefix + "_")]
        assert found == expected


def test_reference_follows_a_changed_unit():
    tile = CascodeMirror(unit_w=8000, unit_l=30000, cascode_l=1500, fingers=1, resistor=(1000, 5000, 3))
    devices = BiasTile(tile=tile).devices()
    assert [(d.w, d.l) for d in devices if d.name.startswith("R2_")] == [(1000, 5000)] + [(8000, 10000)] * 3 + [
        (10000, 1500)]
    # the uncascoded legs and the VCAS replica copy the unit's resistor and source as well
    assert [(d.w, d.l) for d in devices if d.name.startswith("LEG_")] == [(1000, 5000)] + [(8000, 10000)] * 3
    assert [(d.kind, d.w, d.l, d.count) for d in devices if d.name == "VC_R"] == [("rppd", 1000, 5000, 3)]


def test_mirror_feed_has_no_vcas_cascode():
    legs = [device for device in BiasTile().devices() if device.name.startswith(("LEG_", "SINK_"))]
    assert [device.kind for device in legs] == ["rppd", "nmoshv"] * 2
    assert {device.g for device in legs if device.kind == "nmoshv"} == {"IREF"}
    assert "PG" in {device.d for device in legs}


def test_vcas_replica():
    bias = BiasTile()
    upper, lower, resistor = [device for device in bias.devices() if device.name.startswith("VC_")]
    assert (upper.kind, upper.w, upper.l, upper.d, upper.g, upper.s) == ("nmos", 4000, 10000, "VCAS", "VCAS", "VCM")
    assert (lower.kind, lower.w, lower.l, lower.d, lower.g, lower.s) == (
        "nmos", 4000, 10000, "VCM", "VCAS", "VCASDEG")
    assert (resistor.kind, resistor.w, resistor.l, resistor.count) == ("rppd",) + bias.tile.resistor
    assert (resistor.d, resistor.s) == ("VCASDEG", "VSS")


def test_vcas_feed_is_its_own_width():
    bias = BiasTile(vcas_feed_w=19000)
    feeds = [device for device in bias.devices() if device.name == "PC"]
    assert [(device.w, device.l, device.d, device.g) for device in feeds] == [(19000, 8000, "VCAS", "PQ")]
    assert [device.w for device in bias.devices() if device.name == "QD"] == [bias.quiet_pmos[0]]
    assert {device.w for device in bias.devices() if device.name in ("PD", "PT", "PS0")} == {bias.pmos[0]}


def test_quiet_mirror_is_degenerated_and_fed_by_its_own_leg():
    devices = {device.name: device for device in BiasTile().devices()}
    assert (devices["QD"].d, devices["QD"].g, devices["QD"].s) == ("PQ", "PQ", "QDS")
    assert (devices["PC"].s, devices["QD_R"].d, devices["QD_R"].s) == ("PCS", "QDS", "VDD")
    assert (devices["PC_R"].d, devices["PC_R"].s) == ("PCS", "VDD")
    assert devices["QD_R"].kind == devices["PC_R"].kind == "rppd"
    assert devices["QLEG_S0"].d == "PQ" and devices["QLEG_S0"].g == "IREF"


def test_vcas_replica_needs_a_unit_resistor():
    with pytest.raises(PrimitiveError, match="resistor"):
        BiasTile(tile=CascodeMirror(resistor=None))


def test_reference_source_net_exists():
    nets = {net for device in BiasTile().devices() for net in (device.d, device.s)}
    assert REFERENCE_SOURCE in nets


@pytest.mark.parametrize("changes", [{"sense": (290, 10000)}, {"line_filter": (10000, 440)}, {"bypass": (20000, 440)},
                                     {"pmos": (10000, 120)}, {"vcas_diode": (295, 10000)}, {"timer": (300, 10010)},
                                     {"vcas_diode": (2150, 10010)}, {"vcas_feed_w": 290}, {"vcas_feed_w": 20005}])
def test_size_just_past_a_limit_fails(changes):
    with pytest.raises(tech.TechError):
        BiasTile(**changes).netlist()


def test_sizes_at_the_limits_pass():
    BiasTile(sense=(300, 10000), line_filter=(300, 450), bypass=(20000, 450), timer=(300, 10000),
             pmos=(10000, 130), vcas_feed_w=20000).netlist()


@pytest.mark.parametrize("changes", [{"timer_caps": 0}, {"timer_stages": 0}, {"vswh_sources": 0}, {"shunt_ratio": 11},
                                     {"tile": CascodeMirror(cascode=False)}])
def test_bad_counts_fail(changes):
    with pytest.raises(PrimitiveError):
        BiasTile(**changes)


def test_shunt_half_past_ten_um_fails():
    with pytest.raises(tech.TechError):
        BiasTile(shunt=(1010, 1000), shunt_ratio=20).devices()


# the bench deck

DECK = (BENCHES / "bias_tile.sp").read_text()
DEVICE = re.compile(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_[lh]v_nmos\s+w=(\S+)\s+l=(\S+)\s+ng=(\d+)\s+m=(\d+)", re.M)


def test_deck_tiles_match_the_unit():
    found = {name.upper(): (width, length, fingers, m) for name, width, length, fingers, m in DEVICE.findall(DECK)}
    resistors = {name.upper(): (width, length, int(bends), m) for name, width, length, bends, m in
                 re.findall(r"(?m)^(X\w+)\s+\S+\s+\S+\s+\S+\s+rppd\s+w=(\S+)\s+l=(\S+)\s+b=(\d+)\s+m=(\d+)", DECK)}
    tile = CascodeMirror()
    for prefix, count in (("U", "1"), ("A", "144"), ("K", "1")):
        assert resistors["X%sR" % prefix] == (um(tile.resistor[0]), um(tile.resistor[1]), tile.resistor[2], count)
        for segment in range(tile.segments):
            assert found["X%sS%d" % (prefix, segment)] == (um(tile.unit_w), um(tile.segment_l), str(tile.fingers),
                                                           count)
        assert found["X%sC" % prefix] == (um(tile.cascode_w), um(tile.cascode_l), "1", count)
    switch = RtzCell(1).steering
    assert found["XKW"][:2] == (um(switch.width), um(switch.length))


def test_deck_shunt_replica_matches_the_halves():
    found = {name.upper(): (width, length, m) for name, width, length, _, m in DEVICE.findall(DECK)}
    halves = [device for device in BiasTile().devices() if device.name.startswith("SH")]
    assert {(device.w, device.l, device.g) for device in halves} == {(halves[0].w, halves[0].l, "SO")}
    assert found["XSH"] == (um(halves[0].w), um(halves[0].l), str(len(halves)))
    assert "v(xt.so)" in DECK


def test_deck_leaves_models_cell_and_supply_to_signoff():
    assert re.search(r"(?m)^XT iref vbn vcas vswh vdd 0 bias_tile$", DECK)
    assert re.search(r"(?m)^VDD vdd 0 dc \{vdd\} ", DECK)
    assert not re.search(r"(?im)^\.(lib|include|temp|param vdd)\b", DECK)


def test_deck_probes_no_device_inside_the_tile():
    probes = re.findall(r"@n\.(\w+)\.", DECK)
    assert probes and all(probe in ("xks0", "xkc") for probe in probes)


# the post script

def readings(**changes):
    """A clean run: every aim met with room to spare."""
    values = {name: 1.0 for name in bench.NAMES}
    values.update(unit_error_pct=-0.05, unit_end_error=1e-5, droop_mv=18.0, source_margin_mv=75.0,
                  cascode_margin_mv=70.0, load_ua=3.9, settle_us=50.0, bypass_us=110.0, slope_per_v=7.0,
                  gate_snr_db=112.0)
    values.update(changes)
    return values


def log_text(values):
    return "ngspice banner\n" + "\n".join("%s = %.6e" % (name, value) for name, value in values.items()) + "\n"


def run_post(folder, values=None, text=None):
    (folder / "run.log").write_text(text if text is not None else log_text(values))
    return bench.main(str(folder))


def test_clean_run_meets_every_aim():
    assert bench.misses(bench.read_log(log_text(readings()))) == []


@pytest.mark.parametrize("name, inside, outside", [
    ("unit_error_pct", 0.1999, 0.2001),
    ("unit_error_pct", -0.1999, -0.2001),
    ("unit_end_error", 0.000999, 0.001001),
    ("settle_us", 109.9, 110.1),
    ("bypass_us", 50.1, 49.9),
    ("gate_snr_db", 110.01, 109.99),
    ("droop_mv", 24.99, 25.01),
    ("source_margin_mv", 50.01, 49.99),
    ("cascode_margin_mv", 50.01, 49.99),
])
def test_each_aim_just_past_its_limit(name, inside, outside):
    assert bench.misses(readings(**{name: inside})) == []
    found = bench.misses(readings(**{name: outside}))
    assert len(found) == 1


@pytest.mark.parametrize("name, inside, outside", [
    ("slope_per_v", 3.01, 2.99),
    ("slope_per_v", 19.99, 20.01),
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


def test_post_prints_the_figures_of_a_clean_run(tmp_path, capsys):
    assert run_post(tmp_path, readings()) == 0
    out = capsys.readouterr().out
    lines = out.splitlines()
    assert len(lines) == len(bench.NAMES) + 1 and "miss" not in out
    assert "stack_margin_mv = 70" in lines and "droop_mv = 18" in lines


# A missed aim is printed for its row to judge, so the post script still succeeds.
@pytest.mark.parametrize("name, outside, figure", [
    ("unit_error_pct", 0.2001, "unit_error_pct = 0.2001"),
    ("unit_error_pct", -0.2001, "unit_error_pct = -0.2001"),
    ("gate_snr_db", 109.99, "gate_snr_db = 109.99"),
    ("droop_mv", 25.01, "droop_mv = 25.01"),
    ("cascode_margin_mv", 49.99, "stack_margin_mv = 49.99"),
])
def test_post_reports_a_log_just_past_each_aim(tmp_path, capsys, name, outside, figure):
    assert run_post(tmp_path, readings(**{name: outside})) == 0
    lines = capsys.readouterr().out.splitlines()
    assert figure in lines
    assert len([line for line in lines if line.startswith("miss: ")]) == 1


def test_post_fails_on_a_missing_figure(tmp_path, capsys):
    values = readings()
    del values["gate_snr_db"]
    assert run_post(tmp_path, values) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no reading gate_snr_db" in captured.err


@pytest.mark.parametrize("line", ["droop_mv = failed", "droop_mv = 1.8e+01mV", "droop_mv ="])
def test_post_fails_on_a_garbled_line(tmp_path, capsys, line):
    text = log_text(readings()).replace("droop_mv = 1.800000e+01", line)
    assert run_post(tmp_path, text=text) == 1
    assert capsys.readouterr().out == ""


def test_post_fails_on_a_broken_bench(tmp_path, capsys):
    assert run_post(tmp_path, readings(load_ua=2.99)) == 1
    assert "drivers' load" in capsys.readouterr().err


def test_post_fails_without_a_log(tmp_path, capsys, monkeypatch):
    assert bench.main(str(tmp_path)) == 1
    assert "no simulator log" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log_text(readings()))
    assert bench.main() == 0


# the tile's own layout

def test_bands_hold_every_device_with_the_pmos_as_fingers():
    tile = BiasTile()
    bands = tile.bands()
    # the resistors, the other NMOS, two capacitor bands around the filter's well, and the PMOS
    assert [band.kind for band in bands] == ["nmos", "nmos", "nmos", "pmos", "nmos", "pmos"]
    assert [band.tie for band in bands[3:]] == ["IREF", "VSS", "VDD"]
    assert {device.kind for device in bands[0].devices} == {"rppd"}
    assert all(device.w <= PMOS_FINGER for device in bands[-1].devices)
    widths = {}
    for band in bands:
        for device in band.devices:
            name = device.name.split("_F")[0]
            widths[name] = widths.get(name, 0) + device.w
    assert widths == {device.name: device.w for device in tile.devices()}


def test_capacitor_bands_hold_only_capacitors():
    for band in (BiasTile().bands()[2], BiasTile().bands()[4]):
        assert {(device.d, device.s) for device in band.devices} == {("VSS", "VSS")}
        assert {device.g for device in band.devices} <= {"TM", "VCAS", "VSWH"}


def test_prefix_renames_inner_nets_only():
    plain = BiasTile().bands()
    named = BiasTile().bands(prefix="BIAS")
    for ours, theirs in zip(plain, named):
        for device, renamed_device in zip(ours.devices, theirs.devices):
            assert renamed_device.name == "BIAS_" + device.name
            for net, renamed_net in zip((device.d, device.g, device.s), (renamed_device.d, renamed_device.g,
                                                                        renamed_device.s)):
                # a resistor's empty gate stays empty
                expected = net if net in BiasTile.ports or not net else "BIAS_" + net
                assert renamed_net == expected
