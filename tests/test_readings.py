import pytest

from bench_script import load

readings = load("readings")


def test_last_reading_of_each_name_wins():
    text = "a = 1\nb = 2.5e-3\na = 3\nnoise line\n"
    assert readings.read_readings(text, ["a", "b"]) == {"a": 3.0, "b": 2.5e-3}


@pytest.mark.parametrize("text, message", [
    ("a = 1\n", "no reading b"),
    ("a = 1\nb = failed\n", "not a number"),
    ("a = 1\nb = inf\n", "not finite"),
    ("", "no reading a"),
])
def test_missing_or_garbled_readings_fail(text, message):
    with pytest.raises(readings.BenchError, match=message):
        readings.read_readings(text, ["a", "b"])


# the shared main of the post scripts

def test_post_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text("a = 2\n")
    assert readings.post_main("tool", str(tmp_path), 1.08, lambda text, vdd: {"twice": 2 * vdd}) == 0
    assert capsys.readouterr().out == "twice = 2.16\n"


def test_post_main_without_log_fails(tmp_path, capsys):
    assert readings.post_main("tool", str(tmp_path), 1.08, lambda text, vdd: {}) == 1
    assert "tool: no simulator log" in capsys.readouterr().err


def test_post_main_without_supply_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "run.log").write_text("a = 2\n")
    assert readings.post_main("tool", str(tmp_path), None, lambda text, vdd: {}) == 2
    monkeypatch.setenv("SIGNOFF_VDD", "one")
    assert readings.post_main("tool", str(tmp_path), None, lambda text, vdd: {}) == 2


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", ""])
def test_post_main_with_a_supply_that_is_no_number_fails(tmp_path, capsys, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    (tmp_path / "run.log").write_text("a = 2\n")
    assert readings.post_main("tool", str(tmp_path), None, lambda text, vdd: {"a": vdd}) == 2
    assert capsys.readouterr().err == "tool: SIGNOFF_VDD is not set to a number\n"


def test_post_main_fails_on_a_bench_error(tmp_path, capsys):
    (tmp_path / "run.log").write_text("garbled\n")

    def broken(text, vdd):
        raise readings.BenchError("no reading a")

    assert readings.post_main("tool", str(tmp_path), 1.08, broken) == 1
    assert "tool: no reading a" in capsys.readouterr().err


def test_simulate_fails_on_a_failed_run(tmp_path):
    (tmp_path / ".spiceinit").write_text("")
    with pytest.raises(readings.BenchError, match="ngspice exited"):
        readings.simulate(tmp_path, "broken", "broken deck\nX1 a b nosuchcell\n.end\n")
    assert (tmp_path / "broken.log").exists()
