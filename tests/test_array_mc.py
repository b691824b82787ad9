import pytest

from bench_script import load

array_mc = load("array_mc")
CLOCK = 6.144e6


def table(path, rows):
    path.write_text("".join(" %.6e  %.6e\n" % row for row in rows))
    return array_mc.noise_table(path)


def tables(tmp_path, diff=1e-12, total=2e-12, harmonic=None):
    """White noise of the difference from 47 Hz to 110 MHz, or another density from 1 MHz up."""
    steps = [47.0 * 10 ** (index / 5) for index in range(33)]
    rows = [(f, harmonic if harmonic and f > 1e6 else diff) for f in steps]
    return {"diff": table(tmp_path / "d.dat", rows),
            "sum": table(tmp_path / "s.dat", [(47.0 * 10 ** (index / 2), total) for index in range(7)])}


def test_white_noise_folds_to_its_in_band_power(tmp_path):
    # white noise: a quarter in band and 2/(pi k)^2 at each odd k add up to half, twice for the two subcells
    units, gate = array_mc.noise_parts(tables(tmp_path), current_sum=1e-4)
    width = 20e3 - 47.0
    assert units == pytest.approx(2 * 0.5 * 1e-24 * width, rel=1e-6)
    assert gate == pytest.approx((4e-24 - 1e-24) * width / 1e-8, rel=1e-6)


def test_more_noise_at_the_harmonics_folds_more(tmp_path):
    quiet, _ = array_mc.noise_parts(tables(tmp_path), current_sum=1e-4)
    loud, _ = array_mc.noise_parts(tables(tmp_path, harmonic=2e-12), current_sum=1e-4)
    assert loud / quiet == pytest.approx((0.25 + 4 * 0.25) / 0.5, rel=1e-6)


@pytest.mark.parametrize("total", [1e-12, 0.999e-12])
def test_a_sum_no_noisier_than_the_difference_fails(tmp_path, total):
    with pytest.raises(array_mc.BenchError, match="no noisier than"):
        array_mc.noise_parts(tables(tmp_path, total=total), current_sum=1e-4)


@pytest.mark.parametrize("output, cut, message", [
    ("sum", 2, "sweep of the sum covers"),
    ("diff", 3, "sweep of the difference covers"),
])
def test_a_sweep_short_of_its_range_fails(tmp_path, output, cut, message):
    found = tables(tmp_path)
    found[output] = found[output][:-cut]
    with pytest.raises(array_mc.BenchError, match=message):
        array_mc.noise_parts(found, current_sum=1e-4)


def test_falling_frequencies_fail(tmp_path):
    found = tables(tmp_path)
    found["diff"][3], found["diff"][4] = found["diff"][4], found["diff"][3]
    with pytest.raises(array_mc.BenchError, match="do not rise"):
        array_mc.noise_parts(found, current_sum=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "wrote no"),
    ("", "holds no noise points"),
    (" 4.7e+01  1.2e-12  3\n", "garbled line 1"),
    (" 4.7e+01  x\n", "garbled line 1"),
    (" 4.7e+01  nan\n", "no positive, finite noise"),
    (" 4.7e+01  1.2e-12\n inf  1.1e-12\n", "line 2 of"),
    (" 4.7e+01  0\n", "no positive, finite noise"),
])
def test_missing_or_garbled_noise_table_fails(tmp_path, text, message):
    path = tmp_path / "noise_diff_band.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(array_mc.BenchError, match=message):
        array_mc.noise_table(path)


def test_probe_currents_from_the_log():
    log = "i(vsw_xc0_tail1_outa) = 1.5e-06\ni(vvdd) = -2e-4\nI(VSW_XB1_TAIL2_DUMP) = 6e-06\n"
    assert array_mc.probe_currents(log) == {"sw_xc0_tail1_outa": 1.5e-6, "sw_xb1_tail2_dump": 6e-6}


@pytest.mark.parametrize("value, message", [("six", "garbled"), ("nan", "not finite")])
def test_garbled_probe_current_fails(value, message):
    with pytest.raises(array_mc.BenchError, match=message):
        array_mc.probe_currents("i(vsw_xc0_tail1_outa) = %s\n" % value)


def test_deck_runs_the_operating_point_then_the_noise_pair():
    trimmed = {"lines": ["X1 a vbn b vss sg13_lv_nmos l=4u ng=8 w=8e-05"], "capacitors": ["C0 0 a 1e-15"],
               "probes": ["sw_xc0_tail1_outa"]}
    text = array_mc.deck(trimmed, "/h.spice", 1.08, {"vbn": 0.64})
    lines = text.splitlines()
    assert ".nodeset v(vbn)=0.64" in lines and "LHOLD vbnhold vbn 1e12" in lines
    order = [line for line in lines if line == "op" or line.startswith(("print", "noise"))]
    assert order[0] == "op" and order[1] == "print i(vsw_xc0_tail1_outa)"
    assert [line.split()[1] for line in order[2:]] == ["v(ndiff)", "v(nsum)"]


@pytest.mark.parametrize("argv", [["one", "two"], []])
def test_command_with_missing_inputs_fails(argv, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert array_mc.main(argv) in (1, 2)
    assert "array_mc" in capsys.readouterr().err


def test_command_without_vdd_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert array_mc.main([str(tmp_path / "n"), str(tmp_path / "h"), str(tmp_path)]) == 2
    assert "SIGNOFF_VDD" in capsys.readouterr().err

