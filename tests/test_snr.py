import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import model
from bench_script import load
from model import FS, RECORD, SETTLE

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "snr.py"
CASES = ROOT / "tests" / "cases"
CURRENTS = CASES / "snr_currents.txt"

# the hand-written log: every B subcell 6 uA and every C subcell 1.5 uA, so the mean of each cell's pair
B_WEIGHT = 6e-6
C_WEIGHT = 1.5e-6
NOISE_BINS = 847


@pytest.fixture(scope="module")
def snr_script():
    module = load("snr", "snr_bench")
    return module


def run_script(script, capsys, *argv):
    code = script.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in out.splitlines())}


def stream_text(db, dc):
    """'DB DC' lines with the highest line first, as in the vector files."""
    clocks = len(db)
    text = np.empty((clocks, 26), dtype=np.uint8)
    text[:, :16] = db[:, ::-1] + ord("0")
    text[:, 16] = ord(" ")
    text[:, 17:25] = dc[:, ::-1] + ord("0")
    text[:, 25] = ord("\n")
    return text.tobytes().decode("ascii")


# closed form, spectrum and sine fit

def test_closed_form():
    assert model.closed_form_snr_db() == pytest.approx(133.3, abs=0.05)
    assert model.closed_form_snr_db(-7.0) == pytest.approx(model.closed_form_snr_db() - 6.0)
    assert model.closed_form_snr_db(bits=7) == pytest.approx(model.closed_form_snr_db() + 20 * math.log10(2))


def test_sine_in_white_noise():
    # a sine of amplitude 1000 in noise of 1 unit rms over 0..fs/2: SNR = 10 log10(5e5 fs/2 / 20 kHz in 847 bins)
    random = np.random.default_rng(3)
    n = np.arange(RECORD)
    y = 1000 * np.sin(2 * np.pi * 43 * n / RECORD + 0.3) + random.standard_normal(RECORD)
    result = model.snr(y)
    assert result.signal == pytest.approx(5e5, rel=1e-4)
    assert result.noise == pytest.approx(NOISE_BINS * 2 / RECORD, rel=0.1)
    assert model.sine_fit_power(y) == pytest.approx(result.signal, rel=1e-4)


def test_added_density_lands_in_the_noise_bins():
    y = 1000 * np.sin(2 * np.pi * 43 * np.arange(RECORD) / RECORD)
    density = 1e-3
    result = model.snr(y, noise_density=density)
    assert result.signal == pytest.approx(5e5, rel=1e-9)
    assert result.noise == pytest.approx(density * FS / RECORD * NOISE_BINS, rel=1e-6)
    with pytest.raises(ValueError):
        model.snr(y, noise_density=-1.0)


def test_short_record_fails():
    with pytest.raises(ValueError):
        model.snr(np.zeros(RECORD - 1))


@pytest.fixture(scope="module")
def ideal():
    streams = model.run(model.tone(-1.0))
    return model.output(streams.DB, streams.DC)


def test_ideal_modulator_meets_closed_form(ideal):
    assert abs(model.snr(ideal).snr_db - 133.3) <= 1.0


def test_sine_fit_agrees_with_the_signal_bins(ideal):
    fitted = model.sine_fit_power(ideal)
    assert abs(10 * math.log10(fitted / model.snr(ideal).signal)) <= 0.1


# bench script

@pytest.fixture(scope="module")
def quiet(tmp_path_factory):
    """A -20 dBFS tone, whose ideal SNR is above 100 dB: its streams, stream file and ideal output in amperes."""
    streams = model.run(model.tone(-20.0))
    path = tmp_path_factory.mktemp("stream") / "stream.txt"
    path.write_text("# element bits, DB[15:0] DC[7:0]\n" + stream_text(streams.DB, streams.DC))
    return streams, path, model.output(streams.DB, streams.DC, B_WEIGHT, C_WEIGHT)


def density_for(y, snr_db):
    result = model.snr(y)
    needed = result.signal / 10 ** (snr_db / 10) - result.noise
    assert needed > 0
    return float(needed / (NOISE_BINS * FS / RECORD))


def test_pass_at_100_db_and_fail_below(snr_script, quiet, capsys):
    _, path, y = quiet
    assert model.snr(y).snr_db > 105
    for target, expected in ((100.0, 1), (99.99, 0)):
        code, out, err = run_script(snr_script, capsys, "--log", CURRENTS, "--stream", path,
                                    "--noise-density", repr(density_for(y, target)))
        assert code == 0, err
        result = figures(out)
        assert result["snr_db"] == pytest.approx(target, abs=1e-9)
        assert result["snr_pass"] == expected
        # equal elements: the thermometer lines give the same output
        assert result["snr_off_db"] == result["snr_db"]
        assert result["unit_current"] == 1.5e-6


def test_subcell_currents_in_either_order(snr_script, quiet, capsys, tmp_path):
    _, path, _ = quiet
    text = CURRENTS.read_text()
    results = []
    for first, second in ((6.3e-6, 5.7e-6), (5.7e-6, 6.3e-6)):
        log = tmp_path / ("run_%g.txt" % first)
        changed = text.replace("i_b3_1 = 6.000000e-06", "i_b3_1 = %g" % first)
        changed = changed.replace("i_b3_2 = 6.000000e-06", "i_b3_2 = %g" % second)
        changed = changed.replace("i_c0_1 = 1.500000e-06", "i_c0_1 = %g" % (first / 4))
        changed = changed.replace("i_c0_2 = 1.500000e-06", "i_c0_2 = %g" % (second / 4))
        log.write_text(changed)
        code, out, err = run_script(snr_script, capsys, "--log", log, "--stream", path)
        assert code == 0, err
        results.append(figures(out))
    # the cell weight is the sum of its subcells, and the unit current is subcell 1 of C cell 0
    assert results[0]["snr_db"] == results[1]["snr_db"]
    assert results[0]["snr_off_db"] == results[1]["snr_off_db"]
    assert results[0]["unit_current"] == pytest.approx(6.3e-6 / 4)
    assert results[1]["unit_current"] == pytest.approx(5.7e-6 / 4)


def test_scrambling_shapes_mismatch(snr_script, quiet):
    # 1% random mismatch: the thermometer lines put it into harmonics, the scramblers spread it
    streams = quiet[0]
    random = np.random.default_rng(7)
    currents = {name: (6e-6 if name.startswith("i_b") else 1.5e-6) * (1 + 0.01 * random.standard_normal())
                for name in snr_script.current_names()}
    result = snr_script.figures(currents, streams.DB, streams.DC)
    assert result["snr_db"] > result["snr_off_db"] + 10


# the -1 dBFS stream of the Verilog, made as `make stream` makes it

@pytest.fixture(scope="module")
def verilog_stream(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    image = folder / "tb_digital.vvp"
    path = folder / "element_bits.txt"
    sources = sorted(str(source) for source in (ROOT / "rtl").glob("*.v"))
    done = subprocess.run(["iverilog", "-g2005", "-Wall", "-s", "tb_digital", "-o", str(image)] + sources,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    done = subprocess.run(["vvp", "-n", str(image), "+stream=%s" % path, "+clocks=%d" % (SETTLE + RECORD), "+tone"],
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%d clocks of the -1 dBFS tone" % (SETTLE + RECORD) in done.stdout, done.stdout
    return path


def test_verilog_stream_meets_closed_form(snr_script, verilog_stream, capsys):
    code, out, err = run_script(snr_script, capsys, "--log", CURRENTS, "--stream", verilog_stream)
    assert code == 0, err
    result = figures(out)
    assert abs(result["snr_db"] - 133.3) <= 1.0, "snr_db = %.2f" % result["snr_db"]
    assert result["snr_off_db"] == result["snr_db"]


# failures

def short_stream(tmp_path, clocks=100):
    path = tmp_path / "short.txt"
    path.write_text("0000000011111111 00001111\n" * clocks)
    return path


def expect_failure(snr_script, capsys, message, *argv):
    code, out, err = run_script(snr_script, capsys, *argv)
    assert code != 0
    assert out == ""
    assert len(err.splitlines()) == 1
    assert message in err


def test_missing_log_fails(snr_script, capsys, tmp_path):
    expect_failure(snr_script, capsys, "cannot read the log", "--log", tmp_path / "run.log",
                   "--stream", short_stream(tmp_path))


@pytest.mark.parametrize("old, new, message", [
    ("i_b7_2 = 6.000000e-06", "i_b7_2 = failed", "not a number"),
    ("i_c3_1 = 1.500000e-06", "i_c3_1 = nan", "not finite"),
    ("i_c3_1 = 1.500000e-06", "i_c3_1 = inf", "not finite"),
    ("i_b0_1 = 6.000000e-06", "i_b0_1 = -6e-06", "not positive"),
    ("i_c7_2 = 1.500000e-06\n", "", "47 subcell currents"),
    ("i_c7_2 = 1.500000e-06\n", "i_c7_2 = 1.5e-06\ni_c8_1 = 1.5e-06\n", "49 subcell currents"),
    ("i_b15_2 = 6.000000e-06\n", "i_b16_1 = 6e-06\n", "unexpected subcell currents i_b16_1 in place of i_b15_2"),
])
def test_garbled_log_fails(snr_script, capsys, tmp_path, old, new, message):
    text = CURRENTS.read_text()
    assert old in text
    log = tmp_path / "run.txt"
    log.write_text(text.replace(old, new))
    expect_failure(snr_script, capsys, message, "--log", log, "--stream", short_stream(tmp_path))


def test_empty_log_fails(snr_script, capsys, tmp_path):
    log = tmp_path / "run.txt"
    log.write_text("")
    expect_failure(snr_script, capsys, "0 subcell currents", "--log", log, "--stream", short_stream(tmp_path))


def test_missing_stream_fails(snr_script, capsys, tmp_path, monkeypatch):
    monkeypatch.delenv("SNR_STREAM", raising=False)
    expect_failure(snr_script, capsys, "cannot read the stream", "--log", CURRENTS, "--stream", tmp_path / "none")
    expect_failure(snr_script, capsys, "no stream given", "--log", CURRENTS)


@pytest.mark.parametrize("line", ["0000000011111111 0000111", "000000001111111x 00001111", "0000000011111111"])
def test_garbled_stream_fails(snr_script, capsys, tmp_path, line):
    path = short_stream(tmp_path)
    path.write_text(path.read_text() + line + "\n")
    expect_failure(snr_script, capsys, "stream line 101", "--log", CURRENTS, "--stream", path)


def test_short_stream_fails(snr_script, capsys, tmp_path):
    path = short_stream(tmp_path, SETTLE + RECORD - 1)
    expect_failure(snr_script, capsys, "has %d clocks" % (SETTLE + RECORD - 1), "--log", CURRENTS, "--stream", path)


def test_paths_from_the_environment(snr_script, capsys, tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(CURRENTS.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SNR_STREAM", str(short_stream(tmp_path, 5)))
    expect_failure(snr_script, capsys, "has 5 clocks")


def test_bad_noise_density_fails(snr_script, capsys, tmp_path):
    for density in ("-1e-20", "inf", "loud"):
        expect_failure(snr_script, capsys, "noise density", "--log", CURRENTS, "--stream", short_stream(tmp_path),
                       "--noise-density=" + density)


def test_exit_code_from_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--log", str(tmp_path / "run.log"),
                             "--stream", str(tmp_path / "stream.txt")], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_added_noise_power_and_relative_noise(snr_script, quiet):
    streams, _, y = quiet
    currents = {name: (6e-6 if name.startswith("i_b") else 1.5e-6) for name in snr_script.current_names()}
    clean = model.snr(y)
    result = snr_script.figures(currents, streams.DB, streams.DC, noise_power=clean.signal * 1e-10)
    assert result["snr_db"] == pytest.approx(10 * math.log10(clean.signal / (clean.noise + clean.signal * 1e-10)),
                                             abs=0.006)
    # a noise that scales with the signal reads the same as a power of that share
    relative = snr_script.figures(currents, streams.DB, streams.DC, relative_noise=1e-10)
    assert relative["snr_db"] == result["snr_db"]
    assert result["units_snr_db"] == pytest.approx(100.0)
    assert result["snr_mismatch_db"] == pytest.approx(clean.snr_db)


@pytest.mark.parametrize("name, value", [("noise_power", -1e-20), ("relative_noise", float("nan"))])
def test_bad_added_noise_fails(snr_script, quiet, name, value):
    streams = quiet[0]
    currents = {name: 1e-6 for name in snr_script.current_names()}
    with pytest.raises(snr_script.BenchError, match="not a finite, non-negative number"):
        snr_script.figures(currents, streams.DB, streams.DC, **{name: value})
