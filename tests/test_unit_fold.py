import math

import numpy as np
import pytest

from bench_script import load

unit_fold = load("unit_fold")

VDD = 1.08
CLOCK = 6.144e6
BAND_FREQUENCIES = [47 * 10 ** (index / 5) for index in range(15)]
FLAT = 1e-24


def log_text(c_density=FLAT, b_density=4 * FLAT, **changes):
    """A clean log: both units on OUTA, flat power densities (A^2/Hz) in band and at the harmonics."""
    values = {"vbn_v": 0.29, "vcas_v": 0.48}
    for cell, density in (("c", c_density), ("b", b_density)):
        weight = unit_fold.WEIGHTS[cell]
        values["%s_current" % cell] = weight * 1.5e-6
        values["%s_latch" % cell] = VDD
        values["%s_gain" % cell] = weight * 1.5e-6 * 10
        for index, frequency in enumerate(BAND_FREQUENCIES):
            values["%s_band_frequency_%d" % (cell, index)] = frequency
            values["%s_band_noise_%d" % (cell, index)] = math.sqrt(density)
        for k in unit_fold.HARMONICS:
            values["%s_harmonic_frequency_%d" % (cell, k)] = k * CLOCK
            values["%s_harmonic_noise_%d" % (cell, k)] = math.sqrt(density)
    for name, value in changes.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    return "".join("%s = %s\n" % (name, value if isinstance(value, str) else "%.12g" % value)
                   for name, value in values.items())


def test_weights_add_up_to_a_half():
    weights = sum(map(unit_fold.harmonic_weight, unit_fold.HARMONICS)) + unit_fold.TAIL_WEIGHT
    assert 0.25 + weights == pytest.approx(0.5)
    # the harmonics past the ninth carry about 5% of the first's weight
    assert unit_fold.TAIL_WEIGHT / unit_fold.harmonic_weight(1) == pytest.approx(0.05, abs=0.002)


def test_flat_density_folds_to_half_the_band():
    width = 20e3 - 47
    harmonics = {k: FLAT for k in unit_fold.HARMONICS}
    assert unit_fold.folded_power(FLAT * width, harmonics) == pytest.approx(0.5 * FLAT * width, rel=1e-12)


def test_flat_density_through_the_log():
    result = unit_fold.figures(log_text(), VDD)
    per_unit = 0.5 * FLAT * (20e3 - 47)
    assert result["c_fold_pa"] == pytest.approx(1e12 * math.sqrt(per_unit), rel=1e-9)
    # the B subcell's four units share its density
    assert result["b_fold_pa"] == pytest.approx(1e12 * math.sqrt(per_unit), rel=1e-9)
    assert result["c_fold_ratio"] == pytest.approx(1.0, rel=1e-9)
    assert result["c_harmonic9_ratio"] == pytest.approx(1.0, rel=1e-9)
    signal = 64 * 1.5e-6 * 10 ** (-1 / 20) / math.sqrt(2)
    snr = 20 * math.log10(signal / math.sqrt(72 * 2 * per_unit))
    assert result["units_snr_db"] == pytest.approx(snr, abs=1e-9)


def test_one_over_f_integrates_exactly():
    frequency = [10.0, 1e3, 1e5]
    density = [1e-22 / f for f in frequency]
    assert unit_fold.band_power(frequency, density) == pytest.approx(1e-22 * math.log(20e3 / 47), rel=1e-12)


def test_harmonic_weights_by_hand():
    # 1 at the first harmonic alone: 2 / pi^2 of the band width
    harmonics = {k: 0.0 for k in unit_fold.HARMONICS}
    harmonics[1] = 1.0
    assert unit_fold.folded_power(0.0, harmonics) == pytest.approx(2 / math.pi ** 2 * (20e3 - 47))
    harmonics = {k: 0.0 for k in unit_fold.HARMONICS}
    harmonics[9] = 1.0
    assert unit_fold.folded_power(0.0, harmonics) == pytest.approx((0.25 - sum(
        2 / (math.pi * k) ** 2 for k in (1, 3, 5, 7))) * (20e3 - 47))


@pytest.mark.parametrize("noisier", ["c", "b"])
def test_worse_cell_in_both_orders(noisier):
    densities = {"c_density": FLAT, "b_density": 4 * FLAT}
    densities["%s_density" % noisier] *= 2
    result = unit_fold.figures(log_text(**densities), VDD)
    quieter = "b" if noisier == "c" else "c"
    worse = result["%s_units_snr_db" % quieter] - 10 * math.log10(2)
    assert result["%s_units_snr_db" % noisier] == pytest.approx(worse)
    assert result["units_snr_db"] == result["%s_units_snr_db" % noisier]


def test_band_just_short_of_its_edges_fails():
    with pytest.raises(unit_fold.BenchError, match="covers"):
        unit_fold.figures(log_text(c_band_frequency_14=20e3 * (1 - 2e-5)), VDD)
    unit_fold.figures(log_text(c_band_frequency_14=20e3), VDD)
    with pytest.raises(unit_fold.BenchError, match="covers"):
        unit_fold.figures(log_text(b_band_frequency_0=47 * (1 + 2e-5)), VDD)


def test_missing_points_fail():
    with pytest.raises(unit_fold.BenchError, match="misses a point"):
        unit_fold.figures(log_text(c_band_frequency_6=None, c_band_noise_6=None), VDD)
    with pytest.raises(unit_fold.BenchError, match="has no noise"):
        unit_fold.figures(log_text(b_band_noise_3=None), VDD)
    with pytest.raises(unit_fold.BenchError, match="harmonics"):
        unit_fold.figures(log_text(b_harmonic_frequency_7=None, b_harmonic_noise_7=None), VDD)
    with pytest.raises(unit_fold.BenchError, match="no reading c_gain"):
        unit_fold.figures(log_text(c_gain=None), VDD)


def test_harmonic_off_its_frequency_fails():
    with pytest.raises(unit_fold.BenchError, match="harmonic 5"):
        unit_fold.figures(log_text(c_harmonic_frequency_5=5 * CLOCK * (1 + 2e-5)), VDD)
    unit_fold.figures(log_text(c_harmonic_frequency_5=5 * CLOCK * (1 + 0.5e-5)), VDD)


@pytest.mark.parametrize("name, value", [
    ("c_band_noise_4", "nan"),
    ("c_band_noise_4", "failed"),
    ("b_harmonic_noise_9", "inf"),
    ("b_latch", "garbage"),
])
def test_garbled_reading_fails(name, value):
    with pytest.raises(unit_fold.BenchError):
        unit_fold.figures(log_text(**{name: value}), VDD)


def test_zero_density_fails():
    with pytest.raises(unit_fold.BenchError, match="zero"):
        unit_fold.figures(log_text(c_harmonic_noise_3=0.0), VDD)


@pytest.mark.parametrize("name, value, message", [
    ("c_band_noise_4", -1e-12, "rtz_c reads -1e-12 A/sqrt\\(Hz\\) at in-band point 4"),
    ("b_band_noise_0", -2e-12, "rtz_b reads -2e-12 A/sqrt\\(Hz\\) at in-band point 0"),
    ("c_band_noise_14", 0.0, "rtz_c reads 0 A/sqrt\\(Hz\\) at in-band point 14"),
])
def test_negative_or_zero_band_noise_fails(name, value, message):
    with pytest.raises(unit_fold.BenchError, match=message):
        unit_fold.figures(log_text(**{name: value}), VDD)


def test_latch_just_below_threshold_voids():
    with pytest.raises(unit_fold.BenchError, match="latch"):
        unit_fold.figures(log_text(b_latch=0.8 * VDD - 1e-3), VDD)
    unit_fold.figures(log_text(b_latch=0.8 * VDD + 1e-3), VDD)


def test_current_just_past_window_voids():
    with pytest.raises(unit_fold.BenchError, match="not within 20%"):
        unit_fold.figures(log_text(c_current=1.5e-6 * 1.2001), VDD)
    unit_fold.figures(log_text(c_current=1.5e-6 * 1.1999), VDD)


def test_unit_steered_away_voids():
    current = 6e-6
    with pytest.raises(unit_fold.BenchError, match="not on OUTA"):
        unit_fold.figures(log_text(b_gain=current * 0.99), VDD)
    unit_fold.figures(log_text(b_gain=current * 1.01), VDD)


def test_main_on_a_folder(tmp_path, capsys):
    (tmp_path / "run.log").write_text("ngspice banner\n" + log_text())
    assert unit_fold.main(str(tmp_path), VDD) == 0
    assert "units_snr_db = " in capsys.readouterr().out


def test_main_without_log_or_supply(tmp_path, monkeypatch):
    assert unit_fold.main(str(tmp_path), VDD) == 1
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert unit_fold.main(str(tmp_path)) == 2


# cross-check script

unit_fold_check = load("unit_fold_check")


def test_tone_bins_are_distinct_and_floor_bins_unused():
    bins = [m for _, _, m in unit_fold_check.TONES]
    assert len(set(bins)) == len(bins)
    assert not set(bins) & set(unit_fold_check.FLOOR_BINS)


def test_remainder_factor_matches_the_ideal_weights():
    past = 0.25 - sum(unit_fold.harmonic_weight(k) for k in range(1, 16, 2))
    assert unit_fold_check.remainder_factor() * unit_fold.harmonic_weight(15) == pytest.approx(past, rel=1e-12)


def clocked_folder(folder, floor_share):
    """A clocked run whose tones reach OUTA with the ideal weights, a flat static gain and one floor bin."""
    period = 1 / CLOCK
    parameters = {"period": period, "settle": 5, "window": 64}
    window_time = 64 * period
    time = np.linspace(0, 69.5 * period, 80000)
    current = np.full_like(time, -1.5e-6)
    weakest = 1 / (15 * math.pi)
    for k, side, m in unit_fold_check.TONES:
        gain = 0.5 if k == 0 else (1 / (math.pi * k) if k % 2 else 0.0)
        current += unit_fold_check.AMPLITUDE * gain * np.sin(2 * math.pi * m / window_time * time)
    floor_bin = unit_fold_check.FLOOR_BINS[0]
    floor = unit_fold_check.AMPLITUDE * floor_share * weakest
    current += floor * np.cos(2 * math.pi * floor_bin / window_time * time)
    np.savetxt(folder / "clocked.txt", np.column_stack([time, current]), header="time i(vouta)", comments="")
    frequency = np.logspace(3, np.log10(2e8), 200)
    np.savetxt(folder / "static_ac_tail.txt", np.column_stack([frequency, np.ones(200), np.zeros(200)]),
               header="frequency i(vouta) i(vouta)", comments="")
    return parameters


def test_ratios_of_ideal_tones(tmp_path):
    parameters = clocked_folder(tmp_path, 0.5 * unit_fold_check.FLOOR_SHARE)
    ratios, _ = unit_fold_check.measured_ratios(str(tmp_path), "tail", parameters)
    assert ratios[(0, 1)] == pytest.approx(0.25, rel=1e-3)
    assert ratios[(3, -1)] == pytest.approx(1 / (3 * math.pi) ** 2, rel=1e-3)


def test_floor_just_past_its_limit_voids(tmp_path):
    parameters = clocked_folder(tmp_path, 1.05 * unit_fold_check.FLOOR_SHARE)
    with pytest.raises(unit_fold.BenchError, match="floor"):
        unit_fold_check.measured_ratios(str(tmp_path), "tail", parameters)
    parameters = clocked_folder(tmp_path, 0.95 * unit_fold_check.FLOOR_SHARE)
    unit_fold_check.measured_ratios(str(tmp_path), "tail", parameters)


def test_short_clocked_run_fails(tmp_path):
    parameters = clocked_folder(tmp_path, 0.0)
    parameters["window"] = 66
    with pytest.raises(unit_fold.BenchError, match="before its window ends"):
        unit_fold_check.measured_ratios(str(tmp_path), "tail", parameters)


RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t2.0e-12
 1\t2.0e3
\t1.0e-12
"""


def test_raw_file_read_and_truncated(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    assert list(unit_fold_check.read_raw(str(path))["onoise_spectrum"]) == [2e-12, 1e-12]
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(unit_fold.BenchError, match="holds 5 values, not 6"):
        unit_fold_check.read_raw(str(path))


def test_devices_above_the_total_fail():
    raw = {"frequency": np.array([1e3]), "onoise_spectrum": np.array([1e-12])}
    for _, _, device in unit_fold_check.LOCATIONS.values():
        if device:
            raw["onoise_n.%s.nsg13_lv_nmos" % device] = np.array([0.7e-12])
    with pytest.raises(unit_fold.BenchError, match="more than the total"):
        unit_fold_check.contributions(raw)


def test_noise_sources_of_a_device_are_not_counted_twice():
    raw = {"frequency": np.array([1e3]), "onoise_spectrum": np.array([1e-12])}
    for _, _, device in unit_fold_check.LOCATIONS.values():
        if device:
            raw["onoise_n.%s.nr1" % device] = np.array([0.3e-12])
            raw["onoise_n.%s.nr1_body" % device] = np.array([0.2e-12])
    _, parts = unit_fold_check.contributions(raw)
    devices = [location for location, (_, _, device) in unit_fold_check.LOCATIONS.items() if device]
    assert parts[devices[0]][0] == pytest.approx(0.09e-24)
    assert parts["tail"][0] == pytest.approx((1 - 0.09 * len(devices)) * 1e-24)
