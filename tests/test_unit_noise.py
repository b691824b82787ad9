import math

import numpy as np
import pytest

from bench_script import load


@pytest.fixture
def unit_noise(tmp_path, monkeypatch):
    module = load("unit_noise")
    monkeypatch.setattr(module, "RESULTS", tmp_path)
    return module


def test_flat_density_integrates_by_hand(unit_noise):
    # 1 pA/rtHz from 0 to 10 kHz is 1 pA x sqrt(1e4) = 100 pA rms
    frequency = np.linspace(0, 1e4, 101)
    assert unit_noise.rms(frequency, np.full(101, 1e-12)) == pytest.approx(1e-10, rel=1e-9)


def test_log_interpolation_of_a_slope(unit_noise):
    # a 1/f power density falls by sqrt(10) per decade in amplitude
    frequency = np.array([1e2, 1e4])
    density = np.array([1e-11, 1e-12])
    assert unit_noise.at(frequency, density, 1e3) == pytest.approx(1e-11 / math.sqrt(10), rel=1e-9)


def test_db_of_a_ratio(unit_noise):
    assert unit_noise.db(1e5) == pytest.approx(100.0)
    assert unit_noise.db(0.5e5) < 100.0


def test_missing_results_fail(unit_noise):
    with pytest.raises(OSError):
        unit_noise.main()


def test_garbled_operating_point_fails(unit_noise, tmp_path):
    (tmp_path / "unit_noise_op.txt").write_text("unit_current\n")
    with pytest.raises(ValueError):
        unit_noise.main()
