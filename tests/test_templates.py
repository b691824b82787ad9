import os
import subprocess

import pytest

from tanlay import tech

GENERATOR = os.path.join(tech.TECH_DIR, "gen_templates.py")
TINY = [("nmos", 500, 130), ("pmos", 1000, 130), ("ptap1", 780, 780), ("ntap1", 1000, 1000)]


def run_generator(variants, out, limits=None):
    command = ["klayout", "-zz", "-r", GENERATOR, "-rd", "variants=%s" % variants, "-rd", "out=%s" % out,
               "-rd", "limits=%s" % (tech.limits() if limits is None else limits)]
    return subprocess.run(command, env=dict(os.environ, KLAYOUT_PATH=tech.klayout_path()),
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("tech")
    # one variant twice, to see that repeats are drawn once
    return out, tech.generate_templates(TINY + TINY[:1], str(out))


# a good run

def test_generator_draws_each_variant(generated):
    out, templates = generated
    assert sorted(templates) == sorted(tech.variant_name(*variant) for variant in TINY)
    assert sorted(os.listdir(out)) == ["devices.gds", "grids.yaml", "templates.yaml"]


def test_generated_pins(generated):
    _, templates = generated
    for name, entry in templates.items():
        expected = {"S", "D", "G"} if entry["kind"] in ("nmos", "pmos") else {"B"}
        assert set(entry["pins"]) == expected, name
        (left, bottom), (right, top) = entry["bbox"]
        for pin, ((x0, y0), (x1, y1)) in entry["pins"].items():
            assert left <= x0 < x1 <= right and bottom <= y0 < y1 <= top, (name, pin)


def test_mos_source_left_of_drain(generated):
    _, templates = generated
    for name, entry in templates.items():
        if entry["kind"] in ("nmos", "pmos"):
            source, drain, gate = (entry["pins"][pin] for pin in ("S", "D", "G"))
            assert source[1][0] <= gate[0][0] and gate[1][0] <= drain[0][0], name
            assert gate[1][0] - gate[0][0] == entry["l"], name


def test_generated_match_committed(generated, templates):
    _, fresh = generated
    for name, entry in fresh.items():
        assert templates[name] == entry, name


# refused variant files

@pytest.mark.parametrize("case, line", [("variants_bad_kind.txt", 3), ("variants_bad_size.txt", 3)])
def test_generator_refuses_garbled_file(cases, tmp_path, case, line):
    path = os.path.join(cases, case)
    result = run_generator(path, tmp_path / "out")
    assert result.returncode != 0
    assert result.stderr.startswith("gen_templates: %s:%d:" % (path, line))
    assert not (tmp_path / "out" / "templates.yaml").exists()


def test_generator_refuses_missing_file(tmp_path):
    result = run_generator(tmp_path / "none.txt", tmp_path / "out")
    assert result.returncode != 0
    assert "no variants file" in result.stderr
    assert not (tmp_path / "out" / "templates.yaml").exists()


def test_generator_refuses_width_past_kit_limit(cases, tmp_path):
    result = run_generator(os.path.join(cases, "variants_too_wide.txt"), tmp_path / "out")
    assert result.returncode != 0
    assert not (tmp_path / "out" / "templates.yaml").exists()


def test_generate_templates_raises_on_failure(tmp_path):
    with pytest.raises(tech.TechError, match="sizes must be positive"):
        tech.generate_templates([("nmos", 0, 130)], str(tmp_path))
    assert os.listdir(tmp_path) == []


# environment

def test_generate_templates_without_klayout(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tech.TechError, match="klayout is not on PATH"):
        tech.generate_templates(TINY, str(tmp_path / "out"))
    assert os.listdir(tmp_path / "out") == []


def test_klayout_path_without_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.TechError):
        tech.klayout_path()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.TechError):
        tech.klayout_path()


# loading templates

def test_load_committed(templates):
    assert "nmos_w10000_l10000" in templates


@pytest.mark.parametrize("case", ["templates_garbled.yaml", "templates_no_devices.yaml"])
def test_load_refuses_garbled(cases, case):
    with pytest.raises(tech.TechError):
        tech.load_templates(os.path.join(cases, case))


def test_load_refuses_missing(tmp_path):
    with pytest.raises(tech.TechError):
        tech.load_templates(str(tmp_path / "templates.yaml"))


def test_load_refuses_scalar_entry(cases):
    with pytest.raises(tech.TechError):
        tech.load_templates(os.path.join(cases, "templates_scalar_entry.yaml"))


def test_load_refuses_mos_without_gate(cases):
    with pytest.raises(tech.TechError):
        tech.load_templates(os.path.join(cases, "templates_no_gate.yaml"))


@pytest.mark.parametrize("limits, message", [("", "garbled limits"), ("300,130,10000", "limits must be"),
                                             ("300,130,ten,10", "garbled limits"), ("300,0,10000,10", "limits must be")])
def test_missing_or_garbled_limits_fail(cases, tmp_path, limits, message):
    result = run_generator(os.path.join(cases, "variants_bad_size.txt"), str(tmp_path), limits=limits)
    assert result.returncode != 0
    assert message in result.stderr
