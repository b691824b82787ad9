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
