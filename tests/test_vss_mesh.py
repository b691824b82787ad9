import os

import pytest

from bench_script import load

vss_mesh = load("vss_mesh")
extracted = load("extracted")
COUNTS = {"cell_tiles": 2, "reference_tiles": 1}


@pytest.fixture
def small(cases):
    with open(os.path.join(cases, "extracted_small.spice")) as stream:
        return stream.read()


def test_reads_devices_and_resistors(small):
    netlist = extracted.read(small, "dacarray")
    assert netlist.ports == ["IREF", "OUTA", "VDD", "VSS"]
    assert len(netlist.devices) == 13 and len(netlist.resistors) == 8
    assert netlist.devices[2].w == pytest.approx(10e-6) and netlist.devices[2].l == pytest.approx(2e-6)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("* nothing\n.subckt other A\nX0 A A A A sg13_lv_nmos w=1u l=1u\n.ends\n", "no subcircuit dacarray"),
    (".subckt dacarray A\n.ends\n", "no devices"),
    (".subckt dacarray A\nRw0 A B\n.ends\n", "garbled resistor"),
    (".subckt dacarray A\nRw0 A B ten\n.ends\n", "garbled resistor value"),
    (".subckt dacarray A\nX0 A B rppd w=1u l=1u\n.ends\n", "does not know"),
    (".subckt dacarray A\nX0 A A A A sg13_lv_nmos w=1u\n.ends\n", "without w or l"),
    (".subckt dacarray A\nX0 A A A A sg13_lv_nmos w=1q l=1u\n.ends\n", "unreadable size"),
    (".subckt dacarray A\nQ0 A A A npn13G2\n.ends\n", "does not know"),
    (".subckt dacarray A\n.param x=1\n.ends\n", "unexpected control"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        extracted.read(text, "dacarray")


def test_current_path_leaves_out_switches_and_dummies(small):
    kept = {device.name for device in extracted.current_path(extracted.read(small, "dacarray"))}
    assert kept == {"X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X11", "X12"}


def test_stacks_end_at_their_cascode_drain(small):
    netlist = extracted.read(small, "dacarray")
    ends = {first.name: (cascode.name, end) for first, cascode, end in
            extracted.stacks(extracted.current_path(netlist))}
    assert ends == {"X0": ("X2", "xc0_tail1"), "X3": ("X5", "xc1_tail1"), "X6": ("X8", "iref")}


@pytest.mark.parametrize("counts, message", [
    ({"cell_tiles": 3, "reference_tiles": 1}, "2 cascoded unit tiles"),
    ({"cell_tiles": 2, "reference_tiles": 4}, "1 reference tiles"),
])
def test_a_missing_tile_fails(small, counts, message):
    with pytest.raises(vss_mesh.BenchError, match=message):
        vss_mesh.classify(extracted.read(small, "dacarray"), **counts)


def test_a_dropped_tile_fails(small):
    text = "\n".join(line for line in small.splitlines() if not line.startswith("X4 "))
    with pytest.raises(vss_mesh.BenchError, match="1 cascoded unit tiles"):
        vss_mesh.classify(extracted.read(text, "dacarray"), **COUNTS)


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


def test_mesh_deck_holds_only_vss_wiring(small):
    netlist = extracted.read(small, "dacarray")
    text = vss_mesh.mesh_deck(netlist, {"VSS__label1xt1": 1.5e-6}, ["VSS__label1xt1"])
    resistors = [line.split()[0] for line in text.splitlines() if line.startswith("Rw")]
    assert resistors == ["Rw0", "Rw1", "Rw2", "Rw3"]
    assert "IDEV0 0 VSS__label1xt1 1.5e-06" in text


def device_log(currents, taps=(1e-6, 2e-6, 3e-6)):
    lines = ["i(vtap%d) = %g" % (index, value) for index, value in enumerate(taps)]
    lines += ["i(vt%d) = %g" % (index, -value) for index, value in enumerate(currents)]
    return "\n".join(lines) + "\n"


def tiles_of(small):
    netlist = extracted.read(small, "dacarray")
    return vss_mesh.classify(netlist, **COUNTS)


@pytest.mark.parametrize("factor", [0.801, 1.199])
def test_tile_current_just_inside_the_window(small, factor):
    _, tiles, _ = tiles_of(small)
    injected = vss_mesh.injections(device_log([1.5e-6, 1.5e-6 * factor]), ["a", "b", "a"], tiles)
    assert injected == {"a": pytest.approx(4e-6), "b": pytest.approx(2e-6)}


@pytest.mark.parametrize("factor", [0.799, 1.201])
def test_tile_current_just_past_the_window_fails(small, factor):
    _, tiles, _ = tiles_of(small)
    with pytest.raises(vss_mesh.BenchError, match="not within"):
        vss_mesh.injections(device_log([1.5e-6 * factor, 1.5e-6]), ["a", "b", "c"], tiles)


def mesh_log(tiles, references, tile_volts, reference_volts):
    lines = ["v(%s) = %g" % (first.s, value) for (first, _), value in zip(tiles, tile_volts)]
    lines += ["v(%s) = %g" % (first.s, value) for (first, _), value in zip(references, reference_volts)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", [(40e-6, 70e-6), (70e-6, 40e-6)])
def test_offset_is_the_worst_tile_in_either_order(small, order):
    _, tiles, references = tiles_of(small)
    results = vss_mesh.figures(mesh_log(tiles, references, order, [100e-6]), tiles, references, {"a": 1e-6})
    assert results["vss_offset_uv"] == pytest.approx(60.0)
    assert results["vss_highest_uv"] == pytest.approx(70.0)
    assert results["vss_reference_uv"] == pytest.approx(100.0)


def test_offset_counts_tiles_above_and_below_the_reference(small):
    _, tiles, references = tiles_of(small)
    results = vss_mesh.figures(mesh_log(tiles, references, (90e-6, 180e-6), [100e-6]), tiles, references, {})
    assert results["vss_offset_uv"] == pytest.approx(80.0)


@pytest.mark.parametrize("log, message", [
    ("v(vss__label1xt1) = 1e-6\n", "has no"),
    ("v(vss__label1xt1) = 1e-6\nv(vss__label1xt3) = nan\nv(vss__label1xt4) = 0\n", "not finite"),
    ("v(vss__label1xt1) = one\n", "garbled"),
    ("", "has no"),
])
def test_missing_or_garbled_log_fails(small, log, message):
    _, tiles, references = tiles_of(small)
    with pytest.raises(vss_mesh.BenchError, match=message):
        vss_mesh.figures(log, tiles, references, {})


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert vss_mesh.main([]) == 2
    assert vss_mesh.main(["one", "two"]) == 2


def test_command_with_missing_netlist_fails(tmp_path, capsys):
    assert vss_mesh.main([str(tmp_path / "none.spice"), "header.spice", str(tmp_path)]) == 1
    assert "vss_mesh:" in capsys.readouterr().err
