"""The Verilog of the digital side in Icarus, against the model's vector files."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
WORKED = CASES / "vectors_worked.txt"
NAMES = ("sine", "silence", "full_scale", "overload", "random")
SUMMARY = re.compile(r"^vectors (\S+): (\d+) clocks, (\d+) mismatches$", re.M)


def build(source, folder):
    image = folder / "tb_digital.vvp"
    sources = sorted(str(path) for path in source.glob("*.v"))
    done = subprocess.run(["iverilog", "-g2005", "-Wall", "-s", "tb_digital", "-o", str(image)] + sources,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


def simulate(image, *plusargs):
    return subprocess.run(["vvp", "-n", str(image)] + list(plusargs), capture_output=True, text=True, timeout=120)


def compare(image, vectors):
    """(return code, summary as (name, clocks, mismatches) or None, output)."""
    done = simulate(image, "+vectors=%s" % vectors)
    found = SUMMARY.findall(done.stdout)
    summary = (found[0][0], int(found[0][1]), int(found[0][2])) if len(found) == 1 else None
    return done.returncode, summary, done.stdout + done.stderr


def clock_lines(path):
    return [line for line in path.read_text().splitlines() if not line.startswith("#")]


def vectors(name):
    path = CASES / ("vectors_%s.txt" % name)
    assert path.is_file(), "%s is missing; python -m model.vectors writes it" % path
    return path


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return build(RTL, tmp_path_factory.mktemp("rtl"))


@pytest.mark.parametrize("name", NAMES)
def test_matches_the_model(testbench, name):
    path = vectors(name)
    code, summary, text = compare(testbench, path)
    assert code == 0, text
    assert summary == (name, len(clock_lines(path)), 0), text


def test_matches_the_worked_vectors(testbench):
    code, summary, text = compare(testbench, WORKED)
    assert code == 0, text
    assert summary == ("worked", 7, 0), text


# (line of the worked file, old text, new text, line reported)
GARBLED = {
    "short_db": (2, " 0000000011111111 ", " 000000011111111 ", 2),
    "bit_not_binary": (2, " 00001111", " 00002111", 2),
    "five_fields": (3, " 11110111", "", 3),
    "seven_fields": (3, " 11110111", " 11110111 0", 3),
    "letter_in_x": (6, "-8388608 ", "-83886o8 ", 6),
    "x_out_of_range": (7, "8388607 ", "8388608 ", 7),
    "blank_line": (4, "\n", "\n\n", 5),
    "late_comment": (4, "\n", "\n# a comment between clocks\n", 5),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_file_fails(testbench, tmp_path, name):
    number, old, new, reported = GARBLED[name]
    lines = WORKED.read_text().splitlines(keepends=True)
    assert old in lines[number - 1]
    lines[number - 1] = lines[number - 1].replace(old, new, 1)
    path = tmp_path / "vectors_garbled.txt"
    path.write_text("".join(lines))
    code, summary, text = compare(testbench, path)
    assert code != 0, text
    assert summary is None, text
    assert "vectors garbled: line %d is garbled" % reported in text


def test_missing_file_fails(testbench, tmp_path):
    code, summary, text = compare(testbench, tmp_path / "vectors_none.txt")
    assert code != 0, text
    assert summary is None, text
    assert "cannot open" in text


def test_file_without_clocks_fails(testbench, tmp_path):
    path = tmp_path / "vectors_empty.txt"
    path.write_text("# header only\n")
    code, summary, text = compare(testbench, path)
    assert code != 0, text
    assert summary == ("empty", 0, 0), text


def test_wrong_bit_is_a_mismatch(testbench, tmp_path):
    path = tmp_path / "vectors_wrong.txt"
    path.write_text(WORKED.read_text().replace("0 31 7 3 0111111100000000", "0 31 7 3 0111111100000001"))
    code, summary, text = compare(testbench, path)
    assert code != 0, text
    assert summary == ("wrong", 7, 1), text
    assert "clock 1: x 0 got A 31" in text


@pytest.mark.parametrize("scrambler", ("b", "c"))
def test_stuck_swapper_is_caught(tmp_path, scrambler):
    shutil.copytree(RTL, tmp_path / "rtl")
    patch = FAULTS / ("swapper_stuck_%s.patch" % scrambler)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "rtl" / "butterfly.v").read_text() != (RTL / "butterfly.v").read_text()
    image = build(tmp_path / "rtl", tmp_path)
    for name in ("sine", "random"):
        path = vectors(name)
        code, summary, text = compare(image, path)
        assert code != 0, text
        assert summary is not None and summary[:2] == (name, len(clock_lines(path))), text
        assert summary[2] > 0, text


def test_stream_follows_the_sine_vectors(testbench, tmp_path):
    # the sine vectors and the stream share the -1 dBFS tone from clock 0
    path = tmp_path / "element_bits.txt"
    done = simulate(testbench, "+stream=%s" % path, "+clocks=256", "+tone")
    assert done.returncode == 0, done.stdout + done.stderr
    expected = [" ".join(line.split()[4:]) for line in clock_lines(vectors("sine"))[:256]]
    assert path.read_text().splitlines() == expected
