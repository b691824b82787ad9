import math
import subprocess

import pytest

from bench_script import load

bench = load("unit_stack")
BenchError = bench.BenchError

UNIT = 1.5e-6
BANDWIDTH = bench.BAND_HZ[1] - bench.BAND_HZ[0]


def readings(**changes):
    """A clean run: 1.5 uA units, 60/70 mV margins, 0.02% compliance, white noise of 1e-25 A^2/Hz."""
    values = {"source_fingers": 8, "source_w": 80e-6, "source_l": 4e-6, "res_w": 1e-6, "res_l": 29e-6, "res_b": 5,
              "vbn": 0.21, "vcas": 0.47, "reference_drain": 0.56, "c_deg": 0.07, "c_src": 0.23, "c_tail": 0.456,
              "b_tail": 0.468, "source_vdsat": 0.11, "cascode_vdsat": 0.12, "source_gm": 30 * UNIT,
              "source_gmb": 4 * UNIT, "noise_current": UNIT, "noise_band": 1e-25 * BANDWIDTH,
              "noise_1k": 1e-25, "noise_10k": 1e-25}
    for cell, weight in (("c", 1), ("b", 4)):
        for suffix in ("", "_low"):
            values["%s_source_margin%s" % (cell, suffix)] = 0.060
            values["%s_cascode_margin%s" % (cell, suffix)] = 0.070
            values["%s_current_05%s" % (cell, suffix)] = weight * UNIT * (1 - 1e-4)
            values["%s_current_06%s" % (cell, suffix)] = weight * UNIT
            values["%s_current_07%s" % (cell, suffix)] = weight * UNIT * (1 + 1e-4)
    for order in range(1, 10):
        values["noise_k%d" % order] = 1e-25
        values["frequency_k%d" % order] = order * bench.CLOCK_HZ
    values.update(changes)
    return values


def log_text(values):
    return "\n".join("%s = %.10e" % (name, value) for name, value in values.items()) + "\n"


def test_white_noise_folds_to_half_its_band():
    # a quarter from the band and a quarter from all odd harmonics together
    harmonics = {order: 1e-25 for order in bench.ODD_HARMONICS}
    assert bench.folded_power(1e-25 * BANDWIDTH, harmonics) == pytest.approx(0.5e-25 * BANDWIDTH, rel=1e-12)


def test_harmonics_past_the_ninth_take_the_ninths_density():
    harmonics = {1: 0.0, 3: 0.0, 5: 0.0, 7: 0.0, 9: 1e-24}
    # weights of 9 and beyond: 1/4 - 2/pi^2 (1 + 1/9 + 1/25 + 1/49)
    weight = 0.25 - 2 / math.pi ** 2 * (1 + 1 / 9 + 1 / 25 + 1 / 49)
    assert bench.folded_power(0.0, harmonics) == pytest.approx(weight * 1e-24 * BANDWIDTH, rel=1e-12)


def test_a_missing_harmonic_fails():
    with pytest.raises(BenchError, match="harmonic 7"):
        bench.folded_power(1e-21, {1: 1e-25, 3: 1e-25, 5: 1e-25, 9: 1e-25})


def test_snr_by_hand_and_just_past_the_aim():
    signal = 64 * UNIT * 10 ** (-1 / 20) / math.sqrt(2)
    power = signal ** 2 / (144 * 10 ** (103 / 10))
    assert bench.units_snr_db(power, UNIT) == pytest.approx(103.0, abs=1e-9)
    assert bench.units_snr_db(1.01 * power, UNIT) < bench.UNITS_SNR_DB


def test_compliance_by_hand():
    assert bench.compliance_pct(0.9999, 1.0, 1.0002) == pytest.approx(0.03, rel=1e-9)
    assert bench.compliance_pct(1.0002, 1.0, 0.9999) == pytest.approx(0.03, rel=1e-9)


def test_rppd_size_of_five_bends():
    width, length = bench.rppd_size_um(1.0, 29.0, 5)
    assert width == pytest.approx(1.006)
    assert length == pytest.approx(6 * 29 + 5 * (2 / 1.85 * 1.006 + 0.18))


def test_pelgrom_of_the_source_alone():
    # no loop gain, one 10 x 10 um finger at gm/Id 20
    expected = 100 * math.sqrt((20 * 3.9e-3 / 10) ** 2 + (0.5e-2 / 10) ** 2 + (4e-3 / 10) ** 2 + (2e-3 / 10) ** 2)
    assert bench.pelgrom_sigma_pct(20, 0.0, 1, 10, 10, 1, 100, 0) == pytest.approx(expected, rel=1e-12)


def test_pelgrom_of_a_thick_oxide_source():
    # the kit's hv coefficients: 7 mV um, 0.5 % um, 3 nm of width and length
    expected = 100 * math.sqrt((20 * 7e-3 / 10) ** 2 + (0.5e-2 / 10) ** 2 + (3e-3 / 10) ** 2 + (3e-3 / 10) ** 2)
    assert bench.pelgrom_sigma_pct(20, 0.0, 1, 10, 10, 1, 100, 0, "hv") == pytest.approx(expected, rel=1e-12)


def test_pelgrom_of_the_resistor_alone():
    # a huge loop gain leaves the resistor of 1.006 x 100 um
    expected = 100 * math.sqrt((1.5e-2 / math.sqrt(100.6)) ** 2 + (0.01 / 10 / 1.006) ** 2
                               + (0.01 / math.sqrt(1.006) / 100) ** 2)
    assert bench.pelgrom_sigma_pct(20, 1e9, 1, 10, 10, 1, 100, 0) == pytest.approx(expected, rel=1e-6)


def test_clean_readings_by_hand():
    result = bench.stack_figures(readings())
    assert result["unit_ua"] == pytest.approx(1.5)
    assert result["gm_id"] == pytest.approx(30 / (1 - 1e-4))
    # (30 + 4) x 1.5 uA x 0.07 V / 1.4999 uA
    assert result["loop_gain"] == pytest.approx(34 * 0.07 / (1 - 1e-4))
    assert result["source_margin_mv"] == pytest.approx(60.0)
    assert result["cascode_margin_mv"] == pytest.approx(70.0)
    assert result["margin_sum_mv"] == pytest.approx(130.0)
    assert result["compliance_pct"] == pytest.approx(0.02, rel=1e-6)
    assert result["fold_ratio"] == pytest.approx(1.0)
    # white 1e-25 A^2/Hz folds to the band figure, 72 units in 19953 Hz
    signal = 64 * UNIT * 10 ** (-1 / 20) / math.sqrt(2)
    assert result["units_snr_db"] == pytest.approx(20 * math.log10(signal / math.sqrt(72e-25 * BANDWIDTH)))


@pytest.mark.parametrize("lower", ["c", "b"])
def test_worst_cell_in_both_orders(lower):
    changes = {"%s_source_margin" % lower: 0.049, "%s_cascode_margin_low" % lower: 0.030,
               "%s_current_07" % lower: (4 if lower == "b" else 1) * UNIT * (1 + 4e-4)}
    result = bench.stack_figures(readings(**changes))
    assert result["source_margin_mv"] == pytest.approx(49.0)
    assert result["cascode_margin_low_mv"] == pytest.approx(30.0)
    assert result["compliance_pct"] == pytest.approx(0.05, rel=1e-6)
    assert result["margin_sum_mv"] == pytest.approx(119.0)


def test_noise_point_off_its_harmonic_fails():
    with pytest.raises(BenchError, match="noise point 3"):
        bench.stack_figures(readings(frequency_k3=3.01 * bench.CLOCK_HZ))


def test_noise_unit_off_the_c_unit_fails():
    with pytest.raises(BenchError, match="noise unit"):
        bench.stack_figures(readings(noise_current=UNIT * 1.001))


def test_broken_bias_fails():
    with pytest.raises(BenchError, match="bias is broken"):
        bench.stack_figures(readings(b_current_06=4 * UNIT * 1.03))


def test_missing_reading_fails():
    values = readings()
    del values["noise_k5"]
    with pytest.raises(BenchError, match="noise_k5"):
        bench.read_readings(log_text(values), bench.STACK_NAMES)


def test_garbled_reading_fails():
    text = log_text(readings()).replace("c_cascode_margin = ", "c_cascode_margin = x")
    with pytest.raises(BenchError, match="not a number"):
        bench.read_readings(text, bench.STACK_NAMES)


def test_sample_sigma_by_hand():
    currents = [UNIT * (1 + 0.002 * (-1) ** index) for index in range(bench.SAMPLES)]
    result = bench.sample_figures(currents, UNIT)
    # +-0.2% in equal numbers: stdev with n - 1 is 0.2% x sqrt(200 / 199)
    assert result["sigma_pct"] == pytest.approx(0.2 * math.sqrt(200 / 199), rel=1e-9)
    assert result["mean_ua"] == pytest.approx(1.5)


def test_one_sample_short_fails():
    with pytest.raises(BenchError, match="199 mismatch samples"):
        bench.sample_figures([UNIT] * (bench.SAMPLES - 1), UNIT)


def test_samples_off_the_unit_fail():
    with pytest.raises(BenchError, match="off the unit"):
        bench.sample_figures([UNIT * 1.011] * bench.SAMPLES, UNIT)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_both_orders(order):
    rows = {key: {"margin": value} for key, value in zip(order, (48.0, 52.0))}
    assert bench.worst(rows, "margin") == (48.0, order[0])
    assert bench.worst(rows, "margin", lowest=False) == (52.0, order[1])


def test_worst_of_nothing_fails():
    with pytest.raises(BenchError):
        bench.worst({}, "margin")


def verdict_rows(**changes):
    figures = bench.stack_figures(readings())
    figures.update(changes)
    return {("tt", "res_typ", 1.08): figures}


def verdict(stack, label, sigma=0.2):
    samples = {("tt", "res_typ"): {"sigma_pct": sigma}}
    found = {row[0]: row for row in bench.verdicts(stack, samples)}
    return found[label]


@pytest.mark.parametrize("margin, meets", [(49.99, False), (50.01, True)])
def test_margin_just_either_side_of_the_aim(margin, meets):
    assert verdict(verdict_rows(source_margin_mv=margin), "source margin, mV")[4] is meets


@pytest.mark.parametrize("change, meets", [(0.0501, False), (0.0499, True)])
def test_compliance_just_either_side_of_the_aim(change, meets):
    assert verdict(verdict_rows(compliance_pct=change), "compliance, %")[4] is meets


@pytest.mark.parametrize("sigma, meets", [(0.2501, False), (0.2499, True)])
def test_sigma_just_either_side_of_the_aim(sigma, meets):
    assert verdict(verdict_rows(), "sigma of one unit, %", sigma)[4] is meets


def test_deck_for_a_mismatch_run():
    text = bench.deck_text(bench.DECK.read_text(), "ss", "res_wcs", 1.32, 200, (0.25, 0.51))
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in text.splitlines()
    assert ".lib cornerRES.lib res_wcs_mismatch" in text.splitlines()
    assert ".param vdd=1.32 samples=200 vbn_hold=0.25 vcas_hold=0.51" in text.splitlines()


def test_committed_deck_has_its_own_finger_count():
    template = bench.DECK.read_text()
    assert bench.deck_text(template, "tt", "res_typ", 1.08) == template.replace(
        ".param vdd=1.08 samples=0 vbn_hold=0.22 vcas_hold=0.49", ".param vdd=1.08 samples=0 vbn_hold=0 vcas_hold=0")


def test_fingers_follow_the_parameter():
    text = bench.deck_text(bench.DECK.read_text(), "tt", "res_typ", 1.08,
                           settings={"source_fingers": "4", "source_w": "40u", "source_l": "8u"})
    fingers = [line for line in text.splitlines() if line.startswith("XS")]
    assert [line.split()[0] for line in fingers] == ["XS0", "XS1", "XS2", "XS3"]
    assert "source_w=40u source_l=8u source_fingers=4" in text


def test_thick_oxide_source_deck():
    text = bench.deck_text(bench.DECK.read_text(), "ss", "res_typ", 1.08, 200, (0.6, 0.5), source="hv")
    lines = text.splitlines()
    assert ".lib cornerMOShv.lib mos_ss_mismatch" in lines and ".lib cornerMOSlv.lib mos_ss_mismatch" in lines
    fingers = [line for line in lines if line.startswith("XS")]
    assert fingers and all(" sg13_hv_nmos " in line for line in fingers)
    assert "xs0.nsg13_lv_nmos" not in text and "@n.xc.xs0.nsg13_hv_nmos[vdss]" in text
    # the cascode and switches stay thin oxide
    assert "@n.xc.xcas.nsg13_lv_nmos[vdss]" in text and " sg13_hv_nmos " not in text.split("XCAS", 1)[1].split("\n", 1)[0]


def test_unknown_source_oxide_fails():
    with pytest.raises(BenchError, match="no source oxide"):
        bench.deck_text(bench.DECK.read_text(), "tt", "res_typ", 1.08, source="nokit")


def test_deck_without_a_thick_oxide_line_fails():
    template = bench.DECK.read_text().replace(".lib cornerMOShv.lib mos_tt\n", "")
    with pytest.raises(BenchError, match="each MOS oxide"):
        bench.deck_text(template, "tt", "res_typ", 1.08)


@pytest.mark.parametrize("settings, message", [({"res_length": "9u"}, "no .param res_length"),
                                               ({"vdd": "1.2"}, "set by the run")])
def test_bad_settings_fail(settings, message):
    with pytest.raises(BenchError, match=message):
        bench.deck_text(bench.DECK.read_text(), "tt", "res_typ", 1.08, settings=settings)


def test_deck_without_a_corner_line_fails():
    template = bench.DECK.read_text().replace(".lib cornerRES.lib res_typ\n", "")
    with pytest.raises(BenchError, match="resistor .lib line"):
        bench.deck_text(template, "tt", "res_typ", 1.08)


@pytest.mark.parametrize("output, code, message", [
    ("vbn = 0.2\nError: no such vector vcas\n", 0, "no such vector"),
    ("Note: Transient op started\nvbn = 0.2\n", 0, "fell back"),
    ("vbn = 0.2\n", 1, "exited with 1")])
def test_a_failed_simulation_fails(tmp_path, monkeypatch, output, code, message):
    def fake_run(*args, **kwargs):
        return subprocess.CompletedProcess(args, code, stdout=output)
    monkeypatch.setattr(bench.subprocess, "run", fake_run)
    with pytest.raises(BenchError, match=message):
        bench.simulate(tmp_path / "run", "deck", "init")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    def absent(*args, **kwargs):
        raise FileNotFoundError("ngspice")
    monkeypatch.setattr(bench.subprocess, "run", absent)
    with pytest.raises(BenchError, match="not on the PATH"):
        bench.simulate(tmp_path / "run", "deck", "init")


def test_no_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert bench.main([]) == 2


def test_bad_setting_stops_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert bench.main(["--set", "res_length=9u", "--out", str(tmp_path)]) == 2


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert bench.main(["--out", str(tmp_path)]) == 2
