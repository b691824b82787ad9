import re

import pytest

from tanlay import netlist, tech
from tanlay.layout import Device
from tanlay.primitives import (CascodeMirror, ClockDelay, Inverter, Nand2, PrimitiveError, RetimingLatch,
                               PhaseGenerator, RtzCell, SteeringPair, SwitchDriver)


def size_nm(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    assert match, "size %r is not in um" % text
    return round(float(match.group(1)) * 1000)


def mos_lines(text):
    """(name, w of one finger, l) in nm of every MOS line."""
    found = []
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = dict(field.split("=", 1) for field in line.split() if "=" in field)
            fingers = int(fields["ng"])
            width = size_nm(fields["w"])
            assert width % fingers == 0, line
            found.append((line.split()[0], width // fingers, size_nm(fields["l"])))
    return found


def subckt_ports(text, name):
    heads = [line.split() for line in text.splitlines() if line.startswith(".subckt %s " % name)]
    assert len(heads) == 1, "%s is defined %d times" % (name, len(heads))
    return tuple(heads[0][2:])


def flat_count(text, name):
    """MOS devices under one subckt, instances expanded."""
    bodies = {}
    current = None
    for line in text.splitlines():
        if line.startswith(".subckt "):
            current = line.split()[1]
            bodies[current] = []
        elif line.startswith(".ends"):
            current = None
        elif current and line.startswith("X"):
            bodies[current].append(line.split())

    def count(cell):
        total = 0
        for fields in bodies[cell]:
            total += 1 if fields[0].startswith(("XM", "XR")) else count(fields[-1])
        return total

    return count(name)


def default_cells():
    return [RtzCell(1, name="rtz_c"), RtzCell(4, name="rtz_b")]


# port order

@pytest.mark.parametrize("primitive", [
    CascodeMirror(), SteeringPair(1), SteeringPair(4), RetimingLatch(), ClockDelay(), PhaseGenerator(), SwitchDriver(1),
    SwitchDriver(4), Inverter(), Nand2(), RtzCell(1), RtzCell(4),
], ids=lambda primitive: primitive.cell_name)
def test_subckt_ports_follow_class(primitive):
    assert subckt_ports(primitive.netlist(), primitive.cell_name) == primitive.ports


def test_mirror_without_cascode_drops_vcas():
    mirror = CascodeMirror(cascode=False)
    assert mirror.ports_used == ("OUT", "VBN", "VSS")
    assert subckt_ports(mirror.netlist(), mirror.cell_name) == mirror.ports_used
    assert "VCAS" not in mirror.netlist()


@pytest.mark.parametrize("cell", default_cells() + [RtzCell(1, cascode=False)], ids=lambda cell: cell.cell_name)
def test_instances_match_their_subckts(cell):
    text = cell.netlist()
    for line in text.splitlines():
        if line.startswith("X") and not line.startswith(("XM", "XR")):
            fields = line.split()
            assert len(fields) - 2 == len(subckt_ports(text, fields[-1])), line


# device sizes

def test_steering_width_scales_with_weight():
    sizes = {weight: {(w, l) for _, w, l in mos_lines(SteeringPair(weight).netlist())} for weight in (1, 4)}
    assert sizes == {1: {(1000, 130)}, 4: {(4000, 130)}}
    assert len(mos_lines(SteeringPair(4).netlist())) == 3


def test_mirror_sizes():
    mirror = CascodeMirror()
    sizes = {name: (w, l) for name, w, l in mos_lines(mirror.netlist())}
    # one source of eight 10 um fingers, each width here is a finger's
    assert sizes == {"XMS0": (10000, 4000), "XMC": (10000, 4000)}
    assert [line for line in mirror.netlist().splitlines() if line.startswith("XR")] == [
        "XRR DEG VSS VSS rppd w=1u l=4.79u b=29 m=1"]


def test_old_series_stack_still_draws():
    mirror = CascodeMirror(unit_w=10000, unit_l=20000, fingers=1, resistor=None, cascode_l=2000)
    sizes = {name: (w, l) for name, w, l in mos_lines(mirror.netlist())}
    assert sizes == {"XMS0": (10000, 10000), "XMS1": (10000, 10000), "XMC": (10000, 2000)}


def test_driver_sizes_by_weight():
    for weight, n_w, p_w in ((1, 500, 1000), (4, 1000, 2000)):
        lines = mos_lines(SwitchDriver(weight).netlist())
        drive_n = {w for name, w, _ in lines if name.endswith("_N")}
        drive_p = {w for name, w, _ in lines if name.endswith("_P")}
        assert (drive_n, drive_p) == ({n_w}, {p_w})


# source segments

@pytest.mark.parametrize("unit_l, segments, length", [
    (30000, 3, 10000),
    (25000, 4, 6250),
    (10000, 1, 10000),
])
def test_segment_split(unit_l, segments, length):
    mirror = CascodeMirror(unit_l=unit_l)
    assert (mirror.segments, mirror.segment_l) == (segments, length)
    stack = [l for name, _, l in mos_lines(mirror.netlist()) if name.startswith("XMS")]
    assert stack == [length] * segments


def test_segment_split_just_over_ten():
    mirror = CascodeMirror(unit_l=10010)
    assert mirror.segments > 1
    assert mirror.segment_l <= tech.MAX_SIZE
    assert mirror.segments * mirror.segment_l == 10010


def test_explicit_segments_limit():
    assert CascodeMirror(unit_l=20000, segments=2).segment_l == 10000
    with pytest.raises(PrimitiveError):
        CascodeMirror(unit_l=20020, segments=2)


def test_unsplittable_length_is_a_primitive_error():
    with pytest.raises(PrimitiveError):
        CascodeMirror(unit_l=10090)


@pytest.mark.parametrize("unit_l", [0, -10000, 30005])
def test_bad_unit_length(unit_l):
    with pytest.raises(PrimitiveError):
        CascodeMirror(unit_l=unit_l)


# kit limits

@pytest.mark.parametrize("cell", default_cells(), ids=lambda cell: cell.cell_name)
def test_every_line_within_kit_limits(cell):
    lines = mos_lines(cell.netlist())
    assert lines
    for name, w, l in lines:
        assert tech.MIN_FINGER_WIDTH <= w <= tech.MAX_SIZE, name
        assert tech.MIN_LENGTH <= l <= tech.MAX_SIZE, name


@pytest.mark.parametrize("w, l", [(10000, 130), (300, 10000), (300, 130)])
def test_check_size_accepts_limits(w, l):
    tech.check_size(w, l)


@pytest.mark.parametrize("w, l", [(10010, 130), (300, 10010), (290, 130), (300, 120), (3405, 130), (300, 135)])
def test_check_size_refuses(w, l):
    with pytest.raises(tech.TechError):
        tech.check_size(w, l)


def test_oversized_parts_refused():
    CascodeMirror(unit_w=10000, fingers=1)
    CascodeMirror(unit_w=40000, fingers=4)
    with pytest.raises(tech.TechError):
        CascodeMirror(unit_w=40040, fingers=4)
    SteeringPair(10)
    with pytest.raises(tech.TechError):
        CascodeMirror(unit_w=10010, fingers=1)
    with pytest.raises(tech.TechError):
        SteeringPair(11)
    with pytest.raises(PrimitiveError):
        SteeringPair(0)


# garbled devices and ports

def test_device_line_refuses_garbage():
    with pytest.raises(netlist.NetlistError):
        netlist.device_line(Device("T", "ptap1", 780, 780, "A", "B", "C", "VSS"))
    with pytest.raises(tech.TechError):
        netlist.device_line(Device("T", "nmos", 10010, 130, "A", "B", "C", "VSS"))


def test_repeated_port_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.subckt("x", ["A", "B", "A"], [])


# device counts

@pytest.mark.parametrize("weight, count", [(1, 94), (4, 112)])
def test_device_count(weight, count):
    cell = RtzCell(weight)
    assert len(cell.devices()) == count
    assert flat_count(cell.netlist(), cell.cell_name) == count
    drawn = [device for band in cell.bands() for device in band.devices]
    assert sorted(drawn, key=repr) == sorted(cell.devices(), key=repr)


def test_weight_refused():
    for weight in (0, 1.5, "1"):
        with pytest.raises(PrimitiveError):
            RtzCell(weight)
