import pytest

from bench_script import load

cell_dc = load("cell_dc")

VDD = 1.08


def readings(**changes):
    """A clean set of readings: 1.5 and 6 uA, 0.02% compliance, 70/90/-100 mV margins."""
    values = {}
    for cell, weight in cell_dc.WEIGHTS.items():
        current = weight * cell_dc.UNIT_CURRENT
        for subcell in (1, 2):
            values["%s_i%d_05" % (cell, subcell)] = current * (1 - 1e-4)
            values["%s_i%d_06" % (cell, subcell)] = current
            values["%s_i%d_07" % (cell, subcell)] = current * (1 + 1e-4)
            for tag in ("05", "06", "07"):
                values["%s_i%d_%s_early" % (cell, subcell, tag)] = values["%s_i%d_%s" % (cell, subcell, tag)]
            for tag in ("05", "06", "07"):
                values["%s_q%d_%s" % (cell, subcell, tag)] = VDD
            for device, margin in zip(cell_dc.DEVICES, (0.070, 0.090, -0.100)):
                values["%s_%s%d_05" % (cell, device, subcell)] = margin
        values["%s_i2_gm" % cell] = current * (1 + 13e-3)
        values["%s_i2_gm_early" % cell] = current * (1 + 13e-3)
        values["%s_q2_gm" % cell] = VDD
    for name, value in changes.items():
        values[name] = value
        if name + "_early" in values:
            values[name + "_early"] = value
    return values


def log_text(values):
    return "\n".join("%-20s=  %.6e" % (name, value) for name, value in values.items()) + "\n"


def test_clean_readings_by_hand():
    result = cell_dc.figures(readings(), VDD)
    assert result["c_i1_ua"] == pytest.approx(1.5)
    assert result["b_i2_ua"] == pytest.approx(6.0)
    # (1.0001 - 0.9999) x 100 = 0.02 %
    assert result["c_compliance_pct"] == pytest.approx(0.02, rel=1e-6)
    assert result["c_stack_margin_mv"] == pytest.approx(70.0)
    assert result["b_switch_margin_mv"] == pytest.approx(-100.0)
    assert result["c_gm_id"] == pytest.approx(13.0, rel=1e-6)


@pytest.mark.parametrize("worse", [1, 2])
def test_worst_subcell_in_both_orders(worse):
    changes = {"c_i%d_07" % worse: 1.5e-6 * (1 + 4e-4), "c_source%d_05" % worse: 0.040}
    result = cell_dc.figures(readings(**changes), VDD)
    assert result["c_compliance_pct"] == pytest.approx(0.05, rel=1e-6)
    assert result["c_source_margin_mv"] == pytest.approx(40.0)
    assert result["c_stack_margin_mv"] == pytest.approx(40.0)


def test_cascode_margin_sets_the_stack_margin_when_lower():
    result = cell_dc.figures(readings(b_cascode1_05=0.030), VDD)
    assert result["b_stack_margin_mv"] == pytest.approx(30.0)


def test_compliance_is_a_magnitude():
    result = cell_dc.figures(readings(c_i1_07=1.5e-6 * (1 - 3e-4)), VDD)
    assert result["c_compliance1_pct"] == pytest.approx(0.02, rel=1e-6)
    assert result["c_compliance1_pct"] > 0


def test_latch_just_below_threshold_voids():
    with pytest.raises(cell_dc.BenchError, match="latch lost its 1"):
        cell_dc.figures(readings(b_q2_gm=0.8 * VDD - 1e-3), VDD)
    cell_dc.figures(readings(b_q2_gm=0.8 * VDD + 1e-3), VDD)


def test_current_just_past_window_voids():
    with pytest.raises(cell_dc.BenchError, match="not within 20%"):
        cell_dc.figures(readings(c_i2_06=1.5e-6 * 1.2001), VDD)
    cell_dc.figures(readings(c_i2_06=1.5e-6 * 1.1999), VDD)


def test_missing_reading_fails():
    values = readings()
    del values["b_switch2_05"]
    with pytest.raises(cell_dc.BenchError, match="no reading b_switch2_05"):
        cell_dc.read_log(log_text(values))


def test_garbled_reading_fails():
    text = log_text(readings()).replace("c_i1_06             =  1.500000e-06", "c_i1_06             =  nan")
    with pytest.raises(cell_dc.BenchError):
        cell_dc.read_log(text)
    text = log_text(readings()).replace("c_i1_06             =  1.500000e-06", "c_i1_06             =  failed")
    with pytest.raises(cell_dc.BenchError, match="not a number"):
        cell_dc.read_log(text)


def test_main_on_a_folder(tmp_path, capsys):
    (tmp_path / "run.log").write_text("ngspice banner\n" + log_text(readings()))
    assert cell_dc.main(str(tmp_path), VDD) == 0
    assert "c_stack_margin_mv = 70" in capsys.readouterr().out


def test_main_without_log_or_supply(tmp_path, monkeypatch):
    assert cell_dc.main(str(tmp_path), VDD) == 1
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert cell_dc.main(str(tmp_path)) == 2


def test_unsettled_reading_voids_just_past_the_limit():
    final = 1.5e-6
    with pytest.raises(cell_dc.BenchError, match="not settled"):
        cell_dc.figures(readings(c_i1_06_early=final * (1 + 2.1e-5)), VDD)
    cell_dc.figures(readings(c_i1_06_early=final * (1 + 1.9e-5)), VDD)


def test_gm_reading_has_its_own_settling_limit():
    step = 1.5e-6 * (1 + 13e-3)
    cell_dc.figures(readings(c_i2_gm_early=step * (1 + 1.9e-4)), VDD)
    with pytest.raises(cell_dc.BenchError, match="not settled"):
        cell_dc.figures(readings(c_i2_gm_early=step * (1 + 2.1e-4)), VDD)
