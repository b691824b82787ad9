import os
import subprocess

import pytest

from tanlay import tech

GENERATOR = os.path.join(tech.TECH_DIR, "gen_templates.py")
TINY = [("nmos", 500, 130), ("pmos", 1000, 130), ("ptap1", 780, 780), ("ntap1", 1000, 1000),
        ("nmos", 2000, 500, 4), ("rppd", 500, 1000, 3)]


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
        assert set(entry["pins"]) == set(tech.PINS[entry["kind"]]), name
        (left, bottom), (right, top) = entry["bbox"]
        for pin, boxes in entry["pins"].items():
            for (x0, y0), (x1, y1) in boxes:
                assert left <= x0 < x1 <= right and bottom <= y0 < y1 <= top, (name, pin)


def test_mos_source_left_of_drain(generated):
    _, templates = generated
    for name, entry in templates.items():
        if entry["kind"] in ("nmos", "pmos"):
            (source,), (drain,), (gate,) = (entry["pins"][pin][:1] for pin in ("S", "D", "G"))
            assert source[1][0] <= gate[0][0] and gate[1][0] <= drain[0][0], name
            assert gate[1][0] - gate[0][0] == entry["l"], name


def test_fingers_alternate_source_and_drain(generated):
    _, templates = generated
    entry = templates["nmos_w2000_l500_ng4"]
    assert entry["ng"] == 4
    assert [len(entry["pins"][pin]) for pin in ("S", "D", "G")] == [3, 2, 4]
    strips = sorted(entry["pins"]["S"] + entry["pins"]["D"])
    for gate, (left, right) in zip(sorted(entry["pins"]["G"]), zip(strips, strips[1:])):
        assert left[1][0] <= gate[0][0] and gate[1][0] <= right[0][0]
    # one finger is 0.5 um wide, the device 2 um in all
    assert entry["active"][1][1] - entry["active"][0][1] == 500


def test_resistor_contacts_at_the_bottom(generated):
    _, templates = generated
    entry = templates["rppd_w500_l1000_b3"]
    assert entry["b"] == 3
    (plus,), (minus,) = entry["pins"]["PLUS"], entry["pins"]["MINUS"]
    assert plus[1][0] < minus[0][0]
    # four segments of 1 um stand above the contacts
    assert max(plus[1][1], minus[1][1]) <= 0 < entry["active"][1][1] - 1000


def test_generated_match_committed(generated, templates):
    _, fresh = generated
    shared = [name for name in fresh if name in templates]
    # the finger and resistor variants of the tiny set are not in the cells
    assert len(shared) >= 4
    for name in shared:
        assert templates[name] == fresh[name], name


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


@pytest.mark.parametrize("line, message", [
    ("rppd 490 1000 3", "rppd W = 490 nm is outside"),
    ("rppd 500 490 3", "rppd L = 490 nm is outside"),
    ("rppd 500 1000010 3", "rppd L = 1000010 nm is outside"),
    ("rppd 500 1000 101", "bends must be odd, from 1 to 100"),
    ("rppd 500 1000 2", "bends must be odd"),
    ("rppd 500 1000", "an rppd needs its bends"),
    ("nmos 40040 1000 4", "W = 10010 nm is outside"),
    ("nmos 2000 1000 3", "not whole fingers"),
    ("nmos 2000 1000 65", "not whole fingers"),
])
def test_generator_refuses_variant_past_pcell_limit(tmp_path, line, message):
    path = tmp_path / "variants.txt"
    path.write_text(line + "\n")
    result = run_generator(str(path), tmp_path / "out")
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "out" / "templates.yaml").exists()


def test_load_refuses_pin_that_is_not_a_list(cases):
    with pytest.raises(tech.TechError, match="not a list of boxes"):
        tech.load_templates(os.path.join(cases, "templates_pin_box.yaml"))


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
    assert "nmoshv_w80000_l4000_ng8" in templates and "rppd_w1000_l4790_b29" in templates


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


@pytest.mark.parametrize("limits, message", [
    ("", "garbled limits"), ("300,130,10000,10,64,500,1000000", "limits must be"),
    ("300,130,ten,10,64,500,1000000,100", "garbled limits"), ("300,0,10000,10,64,500,1000000,100", "limits must be")])
def test_missing_or_garbled_limits_fail(cases, tmp_path, limits, message):
    result = run_generator(os.path.join(cases, "variants_bad_size.txt"), str(tmp_path), limits=limits)
    assert result.returncode != 0
    assert message in result.stderr
