import pytest

from bench_script import load

array_dc = load("array_dc")
extracted = load("extracted")

PROBES = ["sw_xb0_tail1_outa", "sw_xb0_tail1_dump", "sw_xb0_tail2_outa", "sw_xb0_tail2_dump",
          "sw_xc0_tail1_outa", "sw_xc0_tail1_dump", "sw_xc0_tail2_outa", "sw_xc0_tail2_dump"]
TRIMMED = {"probes": PROBES,
           "steering": {"xb0_tail1": "outa", "xb0_tail2": "dump", "xc0_tail1": "outa", "xc0_tail2": "dump"},
           "tiles": {"xb0_tail1": 4, "xb0_tail2": 4, "xc0_tail1": 1, "xc0_tail2": 1}}


def currents(b=(6.0e-6, 6.0e-6, 6.0e-6), c=(1.5e-6, 1.5e-6, 1.5e-6)):
    found = {probe: [0.0, 0.0, 0.0] for probe in PROBES}
    found["sw_xb0_tail1_outa"] = list(b)
    found["sw_xc0_tail1_outa"] = list(c)
    found["sw_xb0_tail2_dump"] = [6e-6] * 3
    found["sw_xc0_tail2_dump"] = [1.5e-6] * 3
    return found


def test_gain_error_against_72_units_of_iref_over_4():
    result = array_dc.figures(currents(), TRIMMED)
    assert result["full_scale_ua"] == pytest.approx(7.5)
    assert result["gain_error_pct"] == pytest.approx(100 * (7.5e-6 / 108e-6 - 1))


@pytest.mark.parametrize("order", [0, 1])
def test_compliance_is_the_worse_cell_in_either_order(order):
    steps = [((5.997e-6, 6.0e-6, 6.003e-6), (1.5e-6,) * 3), ((6.0e-6,) * 3, (1.4985e-6, 1.5e-6, 1.5015e-6))]
    b, c = steps[order]
    result = array_dc.figures(currents(b, c), TRIMMED)
    assert result["compliance_pct"] == pytest.approx(0.1 if order == 0 else 0.2)
    assert result["b_compliance_pct"] == pytest.approx(0.1 if order == 0 else 0.0)
    assert result["c_compliance_pct"] == pytest.approx(0.0 if order == 0 else 0.2)


def test_compliance_is_a_magnitude():
    result = array_dc.figures(currents(b=(6.003e-6, 6.0e-6, 5.997e-6)), TRIMMED)
    assert result["b_compliance_pct"] == pytest.approx(0.1)


def write_table(path, rows, names=None):
    names = names or ["v-sweep", "v(vswh)"] + ["i(v%s)" % probe for probe in PROBES]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join("%g" % value for value in row) + "\n" for row in rows))
    return path


def rows(steps=(0.5, 0.6, 0.7)):
    return [[step, 0.97] + [1e-6] * len(PROBES) for step in steps]


def test_read_table(tmp_path):
    found, vswh = array_dc.read_table(write_table(tmp_path / "dc.dat", rows()), TRIMMED)
    assert vswh == [0.97] * 3 and found["sw_xc0_tail2_dump"] == [1e-6] * 3


@pytest.mark.parametrize("change, message", [
    ("missing", "wrote no"),
    ("empty", "is empty"),
    ("columns", "has the columns"),
    ("short", "garbled row"),
    ("word", "garbled row"),
    ("steps", "stepped OUTA"),
])
def test_missing_or_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "dc.dat"
    table = rows()
    if change == "empty":
        path.write_text("")
    elif change == "columns":
        write_table(path, table, ["v-sweep", "v(vswh)"] + ["i(v%s)" % probe for probe in reversed(PROBES)])
    elif change == "short":
        write_table(path, [row[:-1] for row in table])
    elif change == "word":
        write_table(path, table)
        path.write_text(path.read_text().replace("0.97", "x", 1))
    elif change == "steps":
        write_table(path, rows((0.5, 0.6)))
    elif change != "missing":
        write_table(path, table)
    with pytest.raises(array_dc.BenchError, match=message):
        array_dc.read_table(path, TRIMMED)


# VSWH load

NETLIST = """.subckt dacarray OUTA OUTB DUMP VSWH VDD VSS
X1 OUTA xc0_sa1 xc0_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X2 OUTB xc0_sb1 xc0_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X3 DUMP xc0_sd1 xc0_tail1 VSS sg13_lv_nmos w=1u l=0.13u
X4 OUTA xc0_sa2 xc0_tail2 VSS sg13_lv_nmos w=1u l=0.13u
X5 OUTB xc0_sb2 xc0_tail2 VSS sg13_lv_nmos w=1u l=0.13u
X6 DUMP xc0_sd2 xc0_tail2 VSS sg13_lv_nmos w=1u l=0.13u
Cw1 xc0_sa1__a_1_1n0 VSS 10e-15
Cw2 xc0_sa1 xc0_sb1 20e-15
Cw3 xc0_sa1 xc0_sd1 5e-15
Cw4 xc0_sa1 xc0_sd2 7e-15
.ends dacarray
"""


def states():
    netlist = extracted.read(NETLIST, "dacarray")
    return netlist, array_dc.gate_nets(array_dc.trimmer.switches(netlist, subcells=2))


def test_gate_states_at_full_scale():
    _, found = states()
    assert found == {"xc0_sa1": (True, False), "xc0_sb1": (False, False), "xc0_sd1": (False, True),
                     "xc0_sa2": (False, True), "xc0_sb2": (False, False), "xc0_sd2": (True, False)}


def test_edge_charge_by_hand():
    # SA1 rises at the first edge: 10 fF to VSS and 20 fF to the quiet SB1 at VSWH, 5 fF to SD1 which falls at
    # twice that, none to SD2 which rises with it. At the second edge SD1 rises against SA1 falling: 2 x 5 fF.
    netlist, found = states()
    signatures = {net: "kind" for net in found}
    charge = array_dc.edge_charge(netlist, found, {"kind": 0.0}, signatures, 1.0)
    assert charge == pytest.approx((10 + 20 + 2 * 5 + 0) * 1e-15 + 2 * 5e-15)


def test_edge_charge_adds_the_devices_of_each_rising_net():
    netlist, found = states()
    signatures = {net: "kind" for net in found}
    with_devices = array_dc.edge_charge(netlist, found, {"kind": 3e-15}, signatures, 1.0)
    without = array_dc.edge_charge(netlist, found, {"kind": 0.0}, signatures, 1.0)
    # four nets rise in a period: SA1 and SD2 at one edge, SA2 and SD1 at the other
    assert with_devices - without == pytest.approx(4 * 3e-15)


def test_a_gate_net_without_a_driver_fails():
    netlist, found = states()
    with pytest.raises(array_dc.BenchError, match="has no driver"):
        array_dc.loads(netlist, found)


@pytest.mark.parametrize("log, message", [
    ("q0 = -2e-15 from= 0 to= 3e-09\n", "printed no q1"),
    ("q0 = -2e-15 from= 0\nq1 = many from= 0\n", "q1 = 'many'"),
    ("q0 = -2e-15 from= 0\nq1 = 1e-15 from= 0\n", "not positive"),
])
def test_missing_or_garbled_charge_fails(log, message):
    with pytest.raises(array_dc.BenchError, match=message):
        array_dc.read_charges(log, ["a", "b"])


def test_read_charges():
    assert array_dc.read_charges("q0 = -2e-15 from= 0\nq1 = -7e-15 from= 0\n", ["a", "b"]) == \
        {"a": 2e-15, "b": 7e-15}
