import os

import pytest

from bench_script import load

mc_sample = load("mc_sample")
SUBCELLS = 2


@pytest.fixture
def degenerated(cases):
    with open(os.path.join(cases, "extracted_degenerated.spice")) as stream:
        return stream.read()


def netlist_of(text):
    return mc_sample.read(text, "dacarray")


def trimmed_of(text, merged=False):
    return mc_sample.trim(netlist_of(text), subcells=SUBCELLS, merged=merged)


def element(trimmed, name):
    found = [line for line in trimmed["lines"] if line.split()[0] == name]
    assert len(found) == 1
    return found[0].split()


# switches and pattern

def test_switches_by_subcell_and_output(degenerated):
    found = mc_sample.switches(netlist_of(degenerated), SUBCELLS)
    names = {tail: {output: [device.name for device in devices] for output, devices in sides.items()}
             for tail, sides in found.items()}
    assert names == {"xc0_tail1": {"outa": ["X18"], "outb": ["X19"], "dump": ["X20"]},
                     "xc1_tail1": {"outa": ["X21"], "outb": ["X22"], "dump": ["X23"]}}


@pytest.mark.parametrize("subcells", [1, 3])
def test_a_wrong_subcell_count_fails(degenerated, subcells):
    with pytest.raises(mc_sample.BenchError, match="switches of 2 subcells, not %d" % subcells):
        mc_sample.switches(netlist_of(degenerated), subcells)


def test_a_missing_switch_fails(degenerated):
    text = "\n".join(line for line in degenerated.splitlines() if not line.startswith("X20 "))
    with pytest.raises(mc_sample.BenchError, match="xc0_tail1 has no switch to dump"):
        mc_sample.switches(netlist_of(text), SUBCELLS)


def test_mid_scale_splits_each_kind_of_cell():
    tails = ["x%s%d_tail%d" % (kind, index, subcell) for kind, count in (("b", 4), ("c", 2))
             for index in range(count) for subcell in (1, 2)]
    steering = mc_sample.pattern(list(reversed(tails)))
    assert steering["xb0_tail1"] == "outa" and steering["xb1_tail1"] == "outb"
    assert steering["xb2_tail1"] == "outa" and steering["xb3_tail1"] == "outb"
    assert steering["xc0_tail1"] == "outa" and steering["xc1_tail1"] == "outb"
    assert all(steering[tail] == "dump" for tail in tails if tail.endswith("_tail2"))


def test_mid_scale_orders_cells_by_index_not_by_name():
    steering = mc_sample.pattern(["xb10_tail1", "xb9_tail1", "xb2_tail1", "xb1_tail1"])
    assert [steering[tail] for tail in ("xb1_tail1", "xb2_tail1", "xb9_tail1", "xb10_tail1")] == \
        ["outa", "outb", "outa", "outb"]


def test_an_odd_cell_count_fails():
    with pytest.raises(mc_sample.BenchError, match="3 cells of kind xc"):
        mc_sample.pattern(["xc0_tail1", "xc1_tail1", "xc2_tail1"])


# trimming

def test_trim_keeps_the_current_path_and_switches(degenerated):
    trimmed = trimmed_of(degenerated)
    names = {line.split()[0] for line in trimmed["lines"]}
    assert {"X0", "X6", "X12", "X30", "X35"} <= names
    assert {"X1", "X2", "X3", "X4", "X5", "X17", "X33", "X38"} <= names
    # driver and dummy tile dropped
    assert not names & {"X24", "X25", "X26", "X27", "X28", "X29"}
    assert trimmed["weights"] == {"xc0_tail1": 1, "xc1_tail1": 1}


def test_trim_ties_gates_by_the_pattern(degenerated):
    trimmed = trimmed_of(degenerated)
    gates = {name: element(trimmed, name)[2] for name in ("X18", "X19", "X20", "X21", "X22", "X23")}
    assert gates == {"X18": "vswh", "X19": "VSS", "X20": "VSS", "X21": "VSS", "X22": "vswh", "X23": "VSS"}


def test_trim_puts_a_source_at_each_switch_drain(degenerated):
    trimmed = trimmed_of(degenerated)
    assert element(trimmed, "X19")[1] == "sw1" and element(trimmed, "X21")[3] == "sw3"
    assert element(trimmed, "VSW1") == ["VSW1", "OUTB__label3xt1", "sw1", "0"]
    assert element(trimmed, "VSW3") == ["VSW3", "OUTA__label4xt1", "sw3", "0"]
    assert trimmed["probes"] == ["xc0_tail1"] * 3 + ["xc1_tail1"] * 3


def test_trim_keeps_wiring_and_grounds_capacitors_of_dropped_nets(degenerated):
    trimmed = trimmed_of(degenerated)
    resistors = {name for name, _, _, _ in trimmed["resistors"]}
    assert resistors == {"Rw%d" % index for index in range(21)}
    capacitors = {name: (first, second) for name, first, second, _ in trimmed["capacitors"]}
    assert capacitors == {"Cw0": ("VSS", "OUTA"), "Cw1": ("0", "xc0_tail1"), "Cw2": ("0", "vbn"),
                          "Cw4": ("net_10_20__a_1_1t1", "VSS")}


def test_a_subcell_without_a_tile_fails(degenerated):
    text = "\n".join(line for line in degenerated.splitlines() if not line.startswith("X11 "))
    with pytest.raises(mc_sample.BenchError, match="no unit tile ends on xc1_tail1"):
        trimmed_of(text)


def test_a_netlist_without_vswh_fails(degenerated):
    with pytest.raises(mc_sample.BenchError, match="no net VSWH"):
        trimmed_of(degenerated.replace(" vswh ", " vdd "))


# merging

def resistance(resistors, first, second):
    found = [value for _, a, b, value in resistors if {a, b} == {first, second}]
    assert len(found) == 1
    return found[0]


def test_merge_joins_series_and_parallel():
    resistors = [("R1", "a", "m", 1.0), ("R2", "m", "n", 2.0), ("R3", "n", "b", 3.0), ("R4", "a", "b", 12.0),
                 ("R5", "a", "b", 12.0)]
    merged = mc_sample.merge(resistors, {"a", "b"})
    assert len(merged) == 1
    assert resistance(merged, "a", "b") == pytest.approx(1 / (1 / 6 + 1 / 12 + 1 / 12))


def test_merge_keeps_pinned_nodes_and_drops_dangling_wire():
    resistors = [("R1", "a", "m", 1.0), ("R2", "m", "b", 2.0), ("R3", "m", "stub", 5.0), ("R4", "stub", "end", 5.0)]
    merged = mc_sample.merge(resistors, {"a", "b", "m"})
    assert len(merged) == 2
    assert resistance(merged, "a", "m") == 1.0 and resistance(merged, "m", "b") == 2.0


def test_merge_keeps_a_node_with_a_capacitor(degenerated):
    plain = trimmed_of(degenerated)
    merged = trimmed_of(degenerated, merged=True)
    assert len(merged["resistors"]) == len(plain["resistors"]) - 1
    assert resistance(merged["resistors"], "net_10_20__a_1_1t0", "net_10_20__a_1_1t1") == pytest.approx(0.3)


# noise points

def test_noise_points_cover_the_band_and_the_harmonics():
    sweeps = dict(mc_sample.noise_points())
    assert sweeps == {"band": "dec 2 47 20000", "clock": "lin 5 6.144e+06 5.5296e+07"}


def test_uneven_harmonics_fail():
    with pytest.raises(mc_sample.BenchError, match="not evenly spaced"):
        mc_sample.noise_points(2, (1, 3, 7))


# logs

def currents_log(values):
    return "".join("i(vsw%d) = %g\n" % (index, value) for index, value in enumerate(values))


PROBES = ["xc0_tail1"] * 3 + ["xc1_tail1"] * 3
WEIGHTS = {"xc0_tail1": 1, "xc1_tail1": 4}


@pytest.mark.parametrize("factor", [0.801, 1.199])
def test_subcell_current_just_inside_the_window(factor):
    log = currents_log([1.5e-6 * factor, 1e-12, 1e-12, 6e-6, 0, 0])
    units = mc_sample.subcell_currents(log, PROBES, WEIGHTS)
    assert units["xc0_tail1"] == pytest.approx(1.5e-6 * factor + 2e-12)
    assert units["xc1_tail1"] == pytest.approx(1.5e-6)


@pytest.mark.parametrize("factor", [0.799, 1.201])
@pytest.mark.parametrize("order", [0, 1])
def test_subcell_current_just_past_the_window_fails(factor, order):
    values = [1.5e-6, 0, 0, 6e-6, 0, 0]
    values[3 * order] *= factor
    with pytest.raises(mc_sample.BenchError, match="not within"):
        mc_sample.subcell_currents(currents_log(values), PROBES, WEIGHTS)


@pytest.mark.parametrize("log, message", [
    ("i(vsw0) = 1.5e-6\n", "has no i\\(vsw1\\)"),
    ("i(vsw0) = one\n", "garbled"),
    ("i(vsw0) = nan\n", "not finite"),
    ("", "has no i\\(vsw0\\)"),
])
def test_missing_or_garbled_currents_fail(log, message):
    with pytest.raises(mc_sample.BenchError, match=message):
        mc_sample.subcell_currents(log, PROBES, WEIGHTS)


@pytest.mark.parametrize("order", [(1.49e-6, 1.52e-6), (1.52e-6, 1.49e-6)])
def test_spread_in_either_order(order):
    result = mc_sample.spread(dict(zip(("a", "b"), order)))
    assert result["unit_min_ua"] == pytest.approx(1.49) and result["unit_max_ua"] == pytest.approx(1.52)
    assert result["unit_spread_pct"] == pytest.approx(100 * 0.03 / 1.505)
    assert result["unit_sigma_pct"] == pytest.approx(100 * 0.015 / 1.505)


def phases_log(elapsed=("2.5", "3.0", "4.25")):
    lines = []
    for mark, value in zip(("control", "op", "noise"), elapsed):
        lines += ["mark %s" % mark, "Total analysis time (seconds) = 0.1", "Total elapsed time (seconds) = %s" % value]
    lines += ["Netlist loading time = 0.5", "Subckt and Param expansion time = 0.25", "Netlist parsing time = 0.25"]
    return "\n".join(lines) + "\n"


def test_phases_from_the_log():
    times = mc_sample.phases(phases_log())
    assert times == {"load_s": 0.5, "expand_s": 0.25, "instance_s": 0.25, "deck_s": 2.5, "op_s": 0.5,
                     "noise_s": 1.25}


@pytest.mark.parametrize("log, message", [
    (phases_log().replace("mark op\n", ""), "after mark op"),
    (phases_log().replace("Netlist parsing time = 0.25\n", ""), "no Netlist parsing time"),
    (phases_log(("2.5", "three", "4.25")), "garbled"),
    ("", "after mark control"),
])
def test_missing_or_garbled_phases_fail(log, message):
    with pytest.raises(mc_sample.BenchError, match=message):
        mc_sample.phases(log)


def test_noise_table(tmp_path):
    path = tmp_path / "noise_diff_band.dat"
    path.write_text(" 4.700000e+01  1.2e-12\n 1.486271e+02  1.1e-12\n")
    assert mc_sample.noise_table(path) == [(47.0, 1.2e-12), (148.6271, 1.1e-12)]


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "holds no noise points"),
    (" 4.7e+01  1.2e-12  3\n", "garbled line"),
    (" 4.7e+01  nan\n", "not finite"),
    (" 4.7e+01  1.2e-12\n nan  nan\n", "frequency at line 2 of noise_diff_band.dat is not finite"),
    (" 4.7e+01  1.2e-12\n inf  1.1e-12\n", "frequency at line 2 of noise_diff_band.dat is not finite"),
    (" 4.7e+01  1.2e-12\n -nan  1.1e-12\n", "frequency at line 2 of noise_diff_band.dat is not finite"),
    (" 4.7e+01  1.2e-12\n x  1.1e-12\n", "garbled frequency at line 2"),
    # the deck does not set wr_vecnames, so a header of vector names is not expected either
    (" frequency  onoise_spectrum\n 4.7e+01  1.2e-12\n", "garbled frequency at line 1"),
])
def test_missing_or_garbled_noise_table_fails(tmp_path, text, message):
    path = tmp_path / "noise_diff_band.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(mc_sample.BenchError, match=message):
        mc_sample.noise_table(path)


def test_command_with_missing_netlist_fails(tmp_path, capsys):
    assert mc_sample.main([str(tmp_path / "none.spice"), "header.spice", str(tmp_path)]) == 1
    assert "mc_sample:" in capsys.readouterr().err
