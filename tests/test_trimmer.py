import os

import pytest

from bench_script import load

trimmer = load("trimmer")
extracted = load("extracted")
SUBCELLS = 2


@pytest.fixture
def degenerated(cases):
    with open(os.path.join(cases, "extracted_degenerated.spice")) as stream:
        return stream.read()


def netlist_of(text):
    return extracted.read(text, "dacarray", wiring=False)


def trimmed_of(text, steering=None):
    return trimmer.trim(netlist_of(text), steering or trimmer.mid_scale, subcells=SUBCELLS)


def element(trimmed, name):
    found = [line for line in trimmed["lines"] if line.split()[0] == name]
    assert len(found) == 1, name
    return found[0].split()


# switches and patterns

def test_switches_by_subcell_and_output(degenerated):
    found = trimmer.switches(netlist_of(degenerated), SUBCELLS)
    names = {tail: {output: [device.name for device in devices] for output, devices in sides.items()}
             for tail, sides in found.items()}
    assert names == {"xc0_tail1": {"outa": ["X18"], "outb": ["X19"], "dump": ["X20"]},
                     "xc1_tail1": {"outa": ["X21"], "outb": ["X22"], "dump": ["X23"]}}


@pytest.mark.parametrize("subcells", [1, 3])
def test_a_wrong_subcell_count_fails(degenerated, subcells):
    with pytest.raises(trimmer.BenchError, match="switches of 2 subcells, not %d" % subcells):
        trimmer.switches(netlist_of(degenerated), subcells)


def test_a_missing_switch_fails(degenerated):
    text = "\n".join(line for line in degenerated.splitlines() if not line.startswith("X20 "))
    with pytest.raises(trimmer.BenchError, match="xc0_tail1 has no switch to dump"):
        trimmed_of(text)


def test_mid_scale_splits_each_kind_of_cell():
    tails = ["x%s%d_tail%d" % (kind, index, subcell) for kind, count in (("b", 4), ("c", 2))
             for index in range(count) for subcell in (1, 2)]
    steering = trimmer.mid_scale(list(reversed(tails)))
    assert [steering["xb%d_tail1" % index] for index in range(4)] == ["outa", "outb", "outa", "outb"]
    assert steering["xc0_tail1"] == "outa" and steering["xc1_tail1"] == "outb"
    assert all(steering[tail] == "dump" for tail in tails if tail.endswith("_tail2"))


def test_mid_scale_orders_cells_by_index_not_by_name():
    steering = trimmer.mid_scale(["xb10_tail1", "xb9_tail1", "xb2_tail1", "xb1_tail1"])
    assert [steering[tail] for tail in ("xb1_tail1", "xb2_tail1", "xb9_tail1", "xb10_tail1")] == \
        ["outa", "outb", "outa", "outb"]


def test_an_odd_cell_count_fails():
    with pytest.raises(trimmer.BenchError, match="3 cells of kind c"):
        trimmer.mid_scale(["xc0_tail1", "xc1_tail1", "xc2_tail1"])


def test_full_scale_sends_subcell_1_to_outa():
    assert trimmer.full_scale(["xb3_tail1", "xb3_tail2"]) == {"xb3_tail1": "outa", "xb3_tail2": "dump"}


# trimming

def test_trim_keeps_the_current_path_and_merges_fingers(degenerated):
    trimmed = trimmed_of(degenerated)
    names = {line.split()[0] for line in trimmed["lines"]}
    # the four source fingers of a tile become one device of four fingers
    assert element(trimmed, "X1")[1:6] == ["net_10_20", "vbn", "xc0_xt10_src", "vss", "sg13_lv_nmos"]
    assert "ng=4" in element(trimmed, "X1")
    assert not names & {"X2", "X3", "X4"}
    assert {"X0", "X5", "X6", "X12", "X30", "X35"} <= names
    # driver and dummy tile dropped
    assert not names & {"X24", "X25", "X26", "X27", "X28", "X29"}
    assert trimmed["tiles"] == {"xc0_tail1": 1, "xc1_tail1": 1}
    assert trimmed["devices"] == len(extracted.current_path(netlist_of(degenerated))) + 6


def test_trim_sums_finger_sizes(degenerated):
    words = element(trimmed_of(degenerated), "X1")
    sizes = dict(word.split("=") for word in words if "=" in word)
    single = [line for line in degenerated.splitlines() if line.startswith("X1 ")][0]
    width = float(dict(word.split("=") for word in single.split() if "=" in word)["w"].rstrip("u")) * 1e-6
    assert float(sizes["w"]) == pytest.approx(4 * width)


def test_trim_ties_gates_by_the_pattern(degenerated):
    trimmed = trimmed_of(degenerated)
    gates = {name: element(trimmed, name)[2] for name in ("X18", "X19", "X20", "X21", "X22", "X23")}
    assert gates == {"X18": "vswh", "X19": "vss", "X20": "vss", "X21": "vss", "X22": "vswh", "X23": "vss"}
    trimmed = trimmed_of(degenerated, trimmer.full_scale)
    gates = {name: element(trimmed, name)[2] for name in ("X18", "X19", "X20", "X21", "X22", "X23")}
    assert gates == {"X18": "vswh", "X19": "vss", "X20": "vss", "X21": "vswh", "X22": "vss", "X23": "vss"}


def test_trim_puts_a_source_at_each_switch_drain(degenerated):
    trimmed = trimmed_of(degenerated)
    assert element(trimmed, "X19")[1] == "sw_xc0_tail1_outb" and element(trimmed, "X21")[3] == "sw_xc1_tail1_outa"
    assert element(trimmed, "Vsw_xc0_tail1_outb") == ["Vsw_xc0_tail1_outb", "outb", "sw_xc0_tail1_outb", "0"]
    assert len(trimmed["probes"]) == 6


def test_trim_sums_capacitors_between_nets_and_grounds_dropped_nets(degenerated):
    capacitors = [line.split() for line in trimmed_of(degenerated)["capacitors"]]
    pairs = {(first, second): float(value) for _, first, second, value in capacitors}
    assert all("__" not in first + second for first, second in pairs)
    assert ("0", "outa") in pairs and ("0", "vbn") in pairs


def test_a_subcell_without_a_tile_fails(degenerated):
    text = "\n".join(line for line in degenerated.splitlines() if not line.startswith("X11 "))
    with pytest.raises(trimmer.BenchError, match="subcell xc1_tail1 has 0 unit tiles, not 1"):
        trimmed_of(text)


def test_a_subcell_with_an_extra_tile_fails(degenerated):
    extra = ("X98 xc0_extra vbn VSS VSS sg13_lv_nmos w=10u l=4u\n"
             "X99 xc0_tail1 vcas xc0_extra VSS sg13_lv_nmos w=10u l=4u")
    with pytest.raises(trimmer.BenchError, match="subcell xc0_tail1 has 2 unit tiles, not 1"):
        trimmed_of(degenerated.replace(".ends", extra + "\n.ends", 1))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("* nothing\n.subckt other A\nX1 a b c d sg13_lv_nmos w=1u l=1u\n.ends\n", "no subcircuit dacarray"),
])
def test_empty_or_wrong_netlist_fails(text, message):
    with pytest.raises(extracted.NetlistError, match=message):
        netlist_of(text)


def test_unknown_device_fails(degenerated):
    with pytest.raises(extracted.NetlistError, match="a device this bench does not know"):
        netlist_of(degenerated.replace(" sg13_lv_pmos", " sg13_xx_pmos", 1))


@pytest.mark.parametrize("old, new, message", [
    ("X18 OUTA xc0_sa1", "X18 OUTA", "with 3 pins, not 4"),
    ("Rw0 ", "Rw0 extra ", "garbled resistor"),
    ("Cw0 ", "Cw0 extra ", "garbled capacitor"),
])
def test_garbled_line_fails(degenerated, old, new, message):
    assert old in degenerated
    with pytest.raises(extracted.NetlistError, match=message):
        netlist_of(degenerated.replace(old, new, 1))


# bias tile and its nodeset

def test_bias_part_holds_the_tile_and_no_unit(degenerated):
    part = [line.split()[0] for line in trimmer.bias_part(trimmed_of(degenerated))]
    assert {"X12", "X13", "X17", "X30", "X31", "X33", "X34", "X35", "X36"} <= set(part)
    assert not set(part) & {"X0", "X1", "X5", "X6", "X7", "X11", "X18"}


def test_nodeset_deck_prints_every_net_of_the_tile(degenerated):
    text, nets = trimmer.nodeset_deck(trimmed_of(degenerated), "header.spice", 1.08)
    assert "iref" in nets and "xbias_pg" in nets and "vdd" not in nets
    assert all("print v(%s)" % net in text for net in nets)
    assert "LHOLD vbnhold vbn 1e12" in text


def test_read_nodeset():
    assert trimmer.read_nodeset("v(iref) = 6.4e-01\nv(vbn) = 6.3e-01\n", ["iref", "vbn"]) == \
        {"iref": 0.64, "vbn": 0.63}


@pytest.mark.parametrize("log, message", [
    ("v(iref) = 6.4e-01\n", "no v\\(vbn\\)"),
    ("v(iref) = 6.4e-01\nv(vbn) = high\n", "v\\(vbn\\) = 'high'"),
])
def test_missing_or_garbled_nodeset_fails(log, message):
    with pytest.raises(trimmer.BenchError, match=message):
        trimmer.read_nodeset(log, ["iref", "vbn"])


# subcell currents

TRIMMED = {"probes": ["sw_xc0_tail1_outa", "sw_xc0_tail1_dump", "sw_xb1_tail1_outa"],
           "tiles": {"xc0_tail1": 1, "xb1_tail1": 4}}


@pytest.mark.parametrize("factor", [0.801, 1.199])
def test_subcell_current_just_inside_the_window(factor):
    values = {"sw_xc0_tail1_outa": 1.5e-6 * factor, "sw_xc0_tail1_dump": 1e-12, "sw_xb1_tail1_outa": 6e-6}
    currents = trimmer.subcell_currents(values, TRIMMED)
    assert currents == {"xc0_tail1": pytest.approx(1.5e-6 * factor + 1e-12), "xb1_tail1": 6e-6}


@pytest.mark.parametrize("factor", [0.799, 1.201])
@pytest.mark.parametrize("probe", ["sw_xc0_tail1_outa", "sw_xb1_tail1_outa"])
def test_subcell_current_just_past_the_window_fails(factor, probe):
    values = {"sw_xc0_tail1_outa": 1.5e-6, "sw_xc0_tail1_dump": 0.0, "sw_xb1_tail1_outa": 6e-6}
    values[probe] *= factor
    with pytest.raises(trimmer.BenchError, match="not within 20%"):
        trimmer.subcell_currents(values, TRIMMED)


def test_a_missing_probe_current_fails():
    with pytest.raises(trimmer.BenchError, match="no current of sw_xb1_tail1_outa"):
        trimmer.subcell_currents({"sw_xc0_tail1_outa": 1.5e-6, "sw_xc0_tail1_dump": 0.0}, TRIMMED)


def test_current_names():
    assert trimmer.current_name("xb13_tail2") == "i_b13_2"


def test_unit_nodeset_copies_the_reference_tile(degenerated):
    trimmed = trimmed_of(degenerated)
    assert trimmed["references"] == [("xbias_r0_deg", "xbias_r0_src")]
    nodeset = trimmer.unit_nodeset(trimmed, {"xbias_r0_deg": 0.07, "xbias_r0_src": 0.24})
    assert nodeset == {"net_10_20": 0.07, "xc0_xt10_src": 0.24, "xc1_xt10_deg": 0.07, "net_30_40": 0.24}


def test_unit_nodeset_without_a_reference_fails(degenerated):
    with pytest.raises(trimmer.BenchError, match="no reference tile on IREF"):
        trimmer.unit_nodeset(trimmed_of(degenerated), {"vbn": 0.6})


# a command bench's inputs

def test_command_inputs_from_the_environment(tmp_path, monkeypatch):
    for name in ("netlist.spice", "header.spice"):
        (tmp_path / name).write_text("*\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert trimmer.command_inputs("array_dc", []) == (
        str(tmp_path / "netlist.spice"), str(tmp_path / "header.spice"), str(tmp_path / "run"), 1.32)


@pytest.mark.parametrize("case, message", [
    ("arguments", "usage: array_dc.py"),
    ("vdd", "SIGNOFF_VDD is not set"),
    ("netlist", "no netlist"),
    ("header", "no header"),
])
def test_unusable_command_inputs_fail(tmp_path, monkeypatch, capsys, case, message):
    (tmp_path / "netlist.spice").write_text("*\n")
    (tmp_path / "header.spice").write_text("*\n")
    argv = [str(tmp_path / "netlist.spice"), str(tmp_path / "header.spice"), str(tmp_path)]
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    if case == "arguments":
        argv = argv[:2]
    elif case == "vdd":
        monkeypatch.setenv("SIGNOFF_VDD", "high")
    else:
        (tmp_path / ("%s.spice" % case)).unlink()
    assert trimmer.command_inputs("array_dc", argv) is None
    assert message in capsys.readouterr().err
