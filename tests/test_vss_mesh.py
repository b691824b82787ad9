import os

import pytest

from bench_script import load

vss_mesh = load("vss_mesh")
extracted = load("extracted")
COUNTS = {"cell_tiles": 2, "reference_tiles": 1}
CASES = ["extracted_small", "extracted_degenerated"]


def text_of(cases, name):
    with open(os.path.join(cases, name + ".spice")) as stream:
        return stream.read()


@pytest.fixture
def small(cases):
    return text_of(cases, "extracted_small")


@pytest.fixture
def degenerated(cases):
    return text_of(cases, "extracted_degenerated")


@pytest.fixture(params=CASES)
def case(cases, request):
    return text_of(cases, request.param)


# reading

def test_reads_devices_and_resistors(small):
    netlist = extracted.read(small, "dacarray")
    assert netlist.ports == ["IREF", "OUTA", "VDD", "VSS"]
    assert len(netlist.devices) == 13 and len(netlist.resistors) == 8
    assert netlist.rppds == [] and len(netlist.capacitors) == 1
    assert netlist.devices[2].w == pytest.approx(10e-6) and netlist.devices[2].l == pytest.approx(2e-6)


def test_reads_rppd_as_a_device(degenerated):
    netlist = extracted.read(degenerated, "dacarray")
    assert len(netlist.devices) == 33 and len(netlist.rppds) == 6
    assert len(netlist.resistors) == 22 and len(netlist.capacitors) == 5
    resistor = netlist.rppds[0]
    assert (resistor.first, resistor.second, resistor.b) == ("VSS__label1xt1", "net_10_20__a_1_1t0", "VSS__label1xt2")
    assert resistor.w == pytest.approx(1e-6) and resistor.l == pytest.approx(12e-6) and resistor.bends == 27
    assert resistor.line.endswith("rppd l=12u w=1u b=27 ps=0.18u postsim=1")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("* nothing\n.subckt other A\nX0 A A A A sg13_lv_nmos w=1u l=1u\n.ends\n", "no subcircuit dacarray"),
    (".subckt dacarray A\n.ends\n", "no devices"),
    (".subckt dacarray A\nRw0 A B\n.ends\n", "garbled resistor"),
    (".subckt dacarray A\nRw0 A B ten\n.ends\n", "garbled resistor value"),
    (".subckt dacarray A\nCw0 A B 1f\n.ends\n", "garbled capacitor value"),
    (".subckt dacarray A\nX0 A B rppd w=1u l=1u\n.ends\n", "rppd with 2 pins"),
    (".subckt dacarray A\nX0 A B C rppd w=1u\n.ends\n", "without w or l"),
    (".subckt dacarray A\nX0 A B C rppd w=1u l=1u b=two\n.ends\n", "bend count"),
    (".subckt dacarray A\nX0 A B C rsil w=1u l=1u\n.ends\n", "does not know"),
    (".subckt dacarray A\nX0 A B C sg13_lv_nmos w=1u l=1u\n.ends\n", "sg13_lv_nmos with 3 pins"),
    (".subckt dacarray A\nX0 A A A A sg13_lv_nmos w=1u\n.ends\n", "without w or l"),
    (".subckt dacarray A\nX0 A A A A sg13_lv_nmos w=1q l=1u\n.ends\n", "unreadable size"),
    (".subckt dacarray A\nX0 A B C D rtz_w1\n.ends\n", "does not know"),
    (".subckt dacarray A\nQ0 A A A npn13G2\n.ends\n", "does not know"),
    (".subckt dacarray A\n.param x=1\n.ends\n", "unexpected control"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.read(text, "dacarray")


# current path and stacks

@pytest.mark.parametrize("net, tail", [
    ("xb3_tail2__a_1014_24932t5", ("xb3", "2")),
    ("XC0_TAIL1", ("xc0", "1")),
    ("xbias_tail1", None),
    ("tail1", None),
    ("xb3_tail", None),
])
def test_tail_names(net, tail):
    assert extracted.tail_of(net) == tail


def test_current_path_leaves_out_switches_and_dummies(small):
    kept = {device.name for device in extracted.current_path(extracted.read(small, "dacarray"))}
    assert kept == {"X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X11", "X12"}


def test_current_path_keeps_the_resistor_under_each_source(degenerated):
    kept = {device.name for device in extracted.current_path(extracted.read(degenerated, "dacarray"))}
    # no switches (X18 to X23), driver (X24, X25) or dummy tile (X26 to X29)
    assert kept == {"X%d" % index for index in list(range(18)) + list(range(30, 39))}


def test_old_stacks_end_at_their_cascode_drain(small):
    netlist = extracted.read(small, "dacarray")
    ends = {stack.sources[0].name: ([device.name for device in stack.sources], stack.cascode[0].name, stack.end)
            for stack in extracted.stacks(extracted.current_path(netlist))}
    assert ends == {"X0": (["X0", "X1"], "X2", "xc0_tail1"), "X3": (["X3", "X4"], "X5", "xc1_tail1"),
                    "X6": (["X6", "X7"], "X8", "iref")}


def summary(stack):
    return ([device.name for device in stack.sources], [device.name for device in stack.cascode], stack.end, stack.vss)


def test_stacks_run_from_the_resistor_through_the_fingers(degenerated):
    netlist = extracted.read(degenerated, "dacarray")
    found = {stack.resistor.name: summary(stack) for stack in extracted.stacks(extracted.current_path(netlist))}
    assert found == {
        "X0": (["X1", "X2", "X3", "X4"], ["X5"], "xc0_tail1", "VSS__label1xt1"),
        "X6": (["X7", "X8", "X9", "X10"], ["X11"], "xc1_tail1", "VSS__label1xt3"),
        "X12": (["X13", "X14", "X15", "X16"], ["X17"], "iref", "VSS__label1xt4"),
        "X30": (["X31", "X32"], [], "xbias_pg", "VSS__label1xt6"),
        "X35": (["X36", "X37"], [], "vcas", "VSS__label1xt7"),
    }


def test_thick_oxide_reference_on_its_own_gate_is_still_a_stack(degenerated):
    # the filtered design: reference tiles and legs with thick-oxide sources gated by IREF
    text = degenerated
    for name in ("X13", "X14", "X15", "X16", "X31", "X32"):
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        text = text.replace(line, line.replace(" vbn ", " iref ").replace("sg13_lv_nmos", "sg13_hv_nmos"))
    netlist = extracted.read(text, "dacarray")
    found = {stack.resistor.name: summary(stack) for stack in extracted.stacks(extracted.current_path(netlist))}
    assert found["X12"] == (["X13", "X14", "X15", "X16"], ["X17"], "iref", "VSS__label1xt4")
    assert found["X30"] == (["X31", "X32"], [], "xbias_pg", "VSS__label1xt6")
    _, tiles, references, _ = vss_mesh.classify(netlist, **COUNTS)
    assert [stack.label() for stack in references] == ["X12"] and len(tiles) == 2


def test_current_path_keeps_resistors_to_vdd_under_kept_pmos(degenerated):
    # the quiet mirror's PMOS source sits on an rppd to VDD; a resistor between two inner nets does not count
    extra = ("X90 vcas xbias_pq xbias_pcs vdd sg13_lv_pmos w=10u l=8u\n"
             "X91 xbias_pcs vdd__a_1_2n3 VSS rppd l=4.79u w=0.5u b=43 ps=0.18u postsim=1\n"
             "X92 xbias_pcs xbias_other VSS rppd l=4.79u w=0.5u b=43 ps=0.18u postsim=1\n")
    text = degenerated.replace(".ends", extra + ".ends", 1)
    assert text != degenerated
    kept = {device.name for device in extracted.current_path(extracted.read(text, "dacarray"))}
    assert {"X90", "X91"} <= kept and "X92" not in kept


def test_a_finger_on_another_gate_stops_the_stack(degenerated):
    text = degenerated.replace("X3 net_10_20__a_1_1t2 vbn ", "X3 net_10_20__a_1_1t2 vcas ")
    netlist = extracted.read(text, "dacarray")
    cascoded = {stack.label() for stack in extracted.stacks(extracted.current_path(netlist)) if stack.cascode}
    assert cascoded == {"X6", "X12"}
    with pytest.raises(vss_mesh.BenchError, match="found 1 cascoded unit tiles"):
        vss_mesh.classify(netlist, **COUNTS)


# tiles

def test_bias_legs_are_not_tiles(degenerated):
    _, tiles, references, legs = vss_mesh.classify(extracted.read(degenerated, "dacarray"), **COUNTS)
    assert [stack.label() for stack in tiles] == ["X0", "X6"]
    assert [stack.label() for stack in references] == ["X12"]
    assert [stack.label() for stack in legs] == ["X30", "X35"]


@pytest.mark.parametrize("counts, message", [
    ({"cell_tiles": 3, "reference_tiles": 1}, "2 cascoded unit tiles"),
    ({"cell_tiles": 1, "reference_tiles": 1}, "2 cascoded unit tiles"),
    ({"cell_tiles": 2, "reference_tiles": 4}, "1 reference tiles"),
    ({"cell_tiles": 2, "reference_tiles": 0}, "1 reference tiles"),
])
def test_a_wrong_tile_count_fails(case, counts, message):
    with pytest.raises(vss_mesh.BenchError, match=message):
        vss_mesh.classify(extracted.read(case, "dacarray"), **counts)


@pytest.mark.parametrize("name, dropped", [("extracted_small", "X4 "), ("extracted_degenerated", "X6 ")])
def test_a_dropped_tile_fails(cases, name, dropped):
    text = "\n".join(line for line in text_of(cases, name).splitlines() if not line.startswith(dropped))
    with pytest.raises(vss_mesh.BenchError, match="1 cascoded unit tiles"):
        vss_mesh.classify(extracted.read(text, "dacarray"), **COUNTS)


# decks

def test_device_deck_taps_each_vss_terminal(small):
    netlist = extracted.read(small, "dacarray")
    text, taps, tiles, references = vss_mesh.device_deck(netlist, "header.spice", 1.08, **COUNTS)
    assert taps == ["VSS__label1xt1", "VSS__label1xt3", "VSS__label1xt4"]
    assert "X10 " not in text and "X9 " not in text
    # no VSS wiring and no tail wiring in the device run, the rest of the wiring kept
    assert "Rw0 " not in text and "Rw6 " not in text
    assert "Rw4 " in text and "Rw7 " in text
    assert "VT1 xc1_tail1__a_2_2t1 tail 0" in text
    assert "X11 VSS vbn VSS VSS" in text


def test_device_deck_taps_the_resistor_ends(degenerated):
    netlist = extracted.read(degenerated, "dacarray")
    text, taps, tiles, references = vss_mesh.device_deck(netlist, "header.spice", 1.08, **COUNTS)
    assert taps == ["VSS__label1xt1", "VSS__label1xt3", "VSS__label1xt4", "VSS__label1xt6", "VSS__label1xt7"]
    assert "X0 tap0 net_10_20__a_1_1t0 VSS rppd" in text
    assert "X6 xc1_xt10_deg__a_3_1t1 tap1 VSS rppd" in text
    assert "X35 tap4 xbias_vc_deg VSS rppd" in text
    assert "X26 " not in text and "X18 " not in text and "X24 " not in text
    # finger wiring kept, VSS and tail wiring left out
    assert "Rw10 " in text and "Rw14 " in text
    assert "Rw0 " not in text and "Rw15 " not in text and "Rw16 " not in text
    assert "VT0 xc0_tail1 tail 0" in text and "VT1 xc1_tail1__a_4_4t1 tail 0" in text
    assert "VT2 " not in text


@pytest.mark.parametrize("name, count", [("extracted_small", 4), ("extracted_degenerated", 7)])
def test_mesh_deck_holds_only_vss_wiring(cases, name, count):
    netlist = extracted.read(text_of(cases, name), "dacarray")
    text = vss_mesh.mesh_deck(netlist, {"VSS__label1xt1": 1.5e-6}, ["VSS__label1xt1"])
    resistors = [line.split()[0] for line in text.splitlines() if line.startswith("Rw")]
    assert resistors == ["Rw%d" % index for index in range(count)]
    assert "IDEV0 0 VSS__label1xt1 1.5e-06" in text


# device currents

def device_log(currents, taps=(1e-6, 2e-6, 3e-6)):
    lines = ["i(vtap%d) = %g" % (index, value) for index, value in enumerate(taps)]
    lines += ["i(vt%d) = %g" % (index, -value) for index, value in enumerate(currents)]
    return "\n".join(lines) + "\n"


def tiles_of(text):
    netlist = extracted.read(text, "dacarray")
    return vss_mesh.classify(netlist, **COUNTS)


@pytest.mark.parametrize("factor", [0.801, 1.199])
def test_tile_current_just_inside_the_window(case, factor):
    _, tiles, _, _ = tiles_of(case)
    injected = vss_mesh.injections(device_log([1.5e-6, 1.5e-6 * factor]), ["a", "b", "a"], tiles)
    assert injected == {"a": pytest.approx(4e-6), "b": pytest.approx(2e-6)}


@pytest.mark.parametrize("factor", [0.799, 1.201])
@pytest.mark.parametrize("order", [0, 1])
def test_tile_current_just_past_the_window_fails(case, factor, order):
    _, tiles, _, _ = tiles_of(case)
    currents = [1.5e-6, 1.5e-6]
    currents[order] *= factor
    with pytest.raises(vss_mesh.BenchError, match="not within"):
        vss_mesh.injections(device_log(currents), ["a", "b", "c"], tiles)


def test_a_shared_drain_piece_is_split_between_its_tiles(degenerated):
    _, tiles, _, _ = tiles_of(degenerated.replace("X11 xc1_tail1__a_4_4t1 ", "X11 xc0_tail1 "))
    assert vss_mesh.injections(device_log([3e-6]), ["a", "b", "c"], tiles)
    with pytest.raises(vss_mesh.BenchError, match="not within"):
        vss_mesh.injections(device_log([3.61e-6]), ["a", "b", "c"], tiles)


# figures

def mesh_log(tiles, references, tile_volts, reference_volts):
    lines = ["v(%s) = %g" % (stack.vss, value) for stack, value in zip(tiles, tile_volts)]
    lines += ["v(%s) = %g" % (stack.vss, value) for stack, value in zip(references, reference_volts)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(40e-6, 70e-6), (70e-6, 40e-6)])
def test_offset_is_the_worst_tile_in_either_order(case, order):
    _, tiles, references, _ = tiles_of(case)
    results = vss_mesh.figures(mesh_log(tiles, references, order, [100e-6]), tiles, references, {"a": 1e-6})
    assert results["vss_offset_uv"] == pytest.approx(60.0)
    assert results["vss_highest_uv"] == pytest.approx(70.0)
    assert results["vss_reference_uv"] == pytest.approx(100.0)


def test_offset_counts_tiles_above_and_below_the_reference(case):
    _, tiles, references, _ = tiles_of(case)
    results = vss_mesh.figures(mesh_log(tiles, references, (90e-6, 180e-6), [100e-6]), tiles, references, {})
    assert results["vss_offset_uv"] == pytest.approx(80.0)


@pytest.mark.parametrize("log, message", [
    ("v(vss__label1xt1) = 1e-6\n", "has no"),
    ("v(vss__label1xt1) = 1e-6\nv(vss__label1xt3) = nan\nv(vss__label1xt4) = 0\n", "not finite"),
    ("v(vss__label1xt1) = one\n", "garbled"),
    ("", "has no"),
])
def test_missing_or_garbled_log_fails(case, log, message):
    _, tiles, references, _ = tiles_of(case)
    with pytest.raises(vss_mesh.BenchError, match=message):
        vss_mesh.figures(log, tiles, references, {})


# command line

def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert vss_mesh.main([]) == 2
    assert vss_mesh.main(["one", "two"]) == 2


def test_command_with_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert vss_mesh.main([str(tmp_path / "none.spice"), "header.spice", str(tmp_path)]) == 1
    assert "vss_mesh:" in capsys.readouterr().err


@pytest.mark.parametrize("vdd", [None, "", "abc", "nan", "inf"])
def test_command_without_a_supply_fails(cases, tmp_path, monkeypatch, capsys, vdd):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    netlist = os.path.join(cases, "extracted_small.spice")
    assert vss_mesh.main([netlist, "header.spice", str(tmp_path)]) == 2
    assert capsys.readouterr().err == "vss_mesh: SIGNOFF_VDD is not set to a number\n"
    # it stops before writing anything for ngspice
    assert list(tmp_path.iterdir()) == []
