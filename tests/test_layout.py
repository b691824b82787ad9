from dataclasses import replace

import pytest

from tanlay import tech
from tanlay.layout import (ACTIVE_GAP, Band, Device, LayoutError, Plan, _assign_tracks, _device_pins,
                           _place_row, _place_rows, draw)
from tanlay.primitives import RtzCell

NARROW = Device("N", "nmos", 500, 130, "D", "G", "S", "VSS")
WIDE = Device("W", "nmoshv", 80000, 4000, "D", "G", "S", "VSS", 8)
LOGIC_P = Device("P", "pmos", 1000, 130, "D", "G", "S", "VDD")
DELAY_P = Device("Q", "pmos", 1000, 2000, "D", "G", "S", "VDD")


def numbered(devices):
    return [replace(device, name="%s%d" % (device.name, index)) for index, device in enumerate(devices)]


def active_span(templates, variant, x):
    (left, _), (right, _) = templates[variant]["active"]
    return x + left, x + right


def worst_tie_distance(items, templates):
    """Largest distance from any point of a MOS's active to its nearest tie; a resistor has no active."""
    ties = sorted(active_span(templates, item.variant, item.x) for item in items if item.kind == "tie")

    def nearest(x):
        return min(max(0, tie_left - x, x - tie_right) for tie_left, tie_right in ties)

    worst = 0
    for item in items:
        if item.kind in ("tie", "rppd"):
            continue
        left, right = active_span(templates, item.variant, item.x)
        # the farthest point is an end of the active or halfway between two ties
        points = [left, right] + [(first[1] + second[0]) / 2 for first, second in zip(ties, ties[1:])
                                  if left <= (first[1] + second[0]) / 2 <= right]
        worst = max(worst, max(nearest(x) for x in points))
    return worst


@pytest.fixture(scope="module")
def rtz_b(templates):
    return RtzCell(4, name="rtz_b").layout(templates)


# track packing

def test_disjoint_segments_share_a_track():
    assert _assign_tracks([("a", 0, 1000), ("b", 2000, 3000)]) == ({"a": 0, "b": 0}, 1)


def test_overlapping_segments_take_two_tracks():
    assert _assign_tracks([("a", 0, 1000), ("b", 500, 3000)]) == ({"a": 0, "b": 1}, 2)


@pytest.mark.parametrize("gap, count", [(tech.METAL_SPACE, 1), (tech.METAL_SPACE - 1, 2)])
def test_track_spacing(gap, count):
    segments = [("a", 0, 1000), ("b", 1000 + gap, 3000)]
    for order in (segments, segments[::-1]):
        assert _assign_tracks(order)[1] == count


def test_packing_ignores_input_order():
    segments = [("a", 0, 1000), ("b", 500, 3000), ("c", 1300, 2000), ("d", 3210, 4000), ("e", 2210, 2600)]
    forward = _assign_tracks(segments)
    assert _assign_tracks(segments[::-1]) == forward
    assert forward[1] == 2


def test_packed_tracks_keep_spacing():
    segments = [("n%d" % index, 300 * index, 300 * index + 700) for index in range(12)]
    assigned, _ = _assign_tracks(segments)
    for first in segments:
        for second in segments:
            if first[0] < second[0] and assigned[first[0]] == assigned[second[0]]:
                low, high = sorted((first, second), key=lambda segment: segment[1])
                assert low[2] + tech.METAL_SPACE <= high[1]


# rows and ties

@pytest.mark.parametrize("weight", [1, 4])
def test_default_rows_within_latchup(templates, weight):
    for band in RtzCell(weight).bands():
        items, _ = _place_row(band, templates)
        assert worst_tie_distance(items, templates) <= tech.LATCHUP_MAX


@pytest.mark.parametrize("pattern", [
    [NARROW] * 40,
    [WIDE] * 7,
    [WIDE, WIDE, NARROW, NARROW, NARROW, WIDE, NARROW, WIDE],
    [NARROW, WIDE, NARROW, NARROW, WIDE, WIDE, WIDE, NARROW],
    [LOGIC_P] * 30 + [DELAY_P] * 5,
])
def test_rows_within_latchup_in_both_orders(templates, pattern):
    for order in (pattern, pattern[::-1]):
        devices = numbered(order)
        kind = "pmos" if devices[0].kind == "pmos" else "nmos"
        band = Band(kind, devices, "VSS" if kind == "nmos" else "VDD")
        items, _ = _place_row(band, templates)
        assert items[0].kind == "tie" and items[-1].kind == "tie"
        assert [item.device for item in items if item.kind != "tie"] == devices
        assert worst_tie_distance(items, templates) <= tech.LATCHUP_MAX


def test_row_of_every_length_within_latchup(templates):
    for count in range(1, 30):
        items, _ = _place_row(Band("nmos", numbered([NARROW] * count), "VSS"), templates)
        assert worst_tie_distance(items, templates) <= tech.LATCHUP_MAX, count


def test_row_items_do_not_overlap(templates):
    items, _ = _place_row(Band("nmos", numbered([WIDE, NARROW] * 4), "VSS"), templates)
    spans = [active_span(templates, item.variant, item.x) for item in items]
    kinds = ["nmos" if item.kind == "tie" else item.device.kind for item in items]
    for (_, right), (left, _), pair in zip(spans, spans[1:], zip(kinds, kinds[1:])):
        assert left - right >= ACTIVE_GAP[pair]


def test_band_refuses_other_kind():
    with pytest.raises(LayoutError):
        Band("nmos", [NARROW, LOGIC_P], "VSS")
    with pytest.raises(LayoutError):
        Band("pmos", [NARROW], "VDD")
    with pytest.raises(LayoutError):
        Band("cmos", [], "VSS")


# switches under their drivers

def aligned_plan(templates, align):
    """A switch whose gate driver is the last of a long row of drivers."""
    drivers = numbered([NARROW] * 40)
    drivers[-1] = replace(drivers[-1], d="Z")
    switch = Device("SW", "nmos", 4000, 130, "OUT", "Z", "TAIL", "VSS")
    plan = Plan("aligned", [Band("nmos", [switch], "VSS", align_gates=align), Band("nmos", drivers, "VSS")],
                templates, {}, 0, ())
    _place_rows(plan)
    return plan


def gate_xs(plan, net):
    return [x for items in plan.rows for item in items if item.device
            for pin_net, x, _ in _device_pins(plan.templates, item) if pin_net == net]


def test_aligned_switch_sits_under_its_driver(templates):
    plan = aligned_plan(templates, True)
    switch, driver = sorted(gate_xs(plan, "Z"))
    assert abs(switch - driver) <= 2000
    assert worst_tie_distance(plan.rows[0], templates) <= tech.LATCHUP_MAX


def test_unaligned_switch_stays_at_the_left(templates):
    plan = aligned_plan(templates, False)
    switch, driver = sorted(gate_xs(plan, "Z"))
    assert driver - switch > 50000


# a small two-band circuit

def small_bands(flip=False):
    low = [Device("N1", "nmos", 500, 130, "Y", "A", "VSS", "VSS"),
           Device("N2", "nmos", 4000, 130, "Z", "Y", "VSS", "VSS")]
    high = [Device("P1", "pmos", 1000, 130, "Y", "A", "VDD", "VDD")]
    if flip:
        return [Band("pmos", high, "VDD"), Band("nmos", low[::-1], "VSS")]
    return [Band("nmos", low, "VSS"), Band("pmos", high, "VDD")]


PORTS = ["A", "Y", "Z", "VDD", "VSS"]


@pytest.mark.parametrize("flip", [False, True])
def test_draw_labels_every_port(templates, flip):
    drawn = draw("small", small_bands(flip), PORTS, templates)
    labels = [(text.text, text.layer[0]) for text in drawn.design.texts.values()]
    assert sorted(labels) == sorted((port, "Metal3") for port in PORTS)
    assert drawn.devices == 3 and drawn.ties == 4


def test_draw_takes_widest_row_and_tallest_device(templates):
    straight = draw("small", small_bands(), PORTS, templates)
    flipped = draw("small", small_bands(flip=True), PORTS, templates)
    rows = [_place_row(band, templates)[1] for band in small_bands()]
    assert straight.width == flipped.width == max(rows)
    assert straight.bands[0][1] == flipped.bands[1][1] == 4000


def test_draw_refuses_port_without_terminal(templates):
    with pytest.raises(LayoutError, match="VBN"):
        draw("small", small_bands(), PORTS + ["VBN"], templates)


def test_draw_refuses_missing_inputs(templates):
    with pytest.raises(LayoutError):
        draw("small", [], PORTS, templates)
    partial = {name: entry for name, entry in templates.items() if name != "nmos_w4000_l130"}
    with pytest.raises(LayoutError, match="no template"):
        draw("small", small_bands(), PORTS, partial)


def test_draw_refuses_missing_tie_template(templates):
    partial = {name: entry for name, entry in templates.items() if not name.startswith("ptap1")}
    with pytest.raises(LayoutError):
        draw("small", small_bands(), PORTS, partial)


# spines

def test_spines_never_conflict(rtz_b):
    spines = list(rtz_b.spines.items())
    assert spines
    for index, (net, (x, span)) in enumerate(spines):
        assert 0 <= x <= rtz_b.width, net
        for other, (other_x, other_span) in spines[index + 1:]:
            overlap = span[0] <= other_span[1] and other_span[0] <= span[1]
            assert not (overlap and abs(x - other_x) < tech.TRACK_PITCH), (net, other)


def test_rtz_b_counts(rtz_b):
    assert rtz_b.devices == 112
    # gate channels of the four MOS tile bands, each above its resistor band
    assert rtz_b.spines["VBN"][1] == (3, 15)


def test_rtz_without_cascode_draws(templates):
    drawn = RtzCell(1, cascode=False).layout(templates)
    assert drawn.devices == 94 - 2


# edge pins, buses and straps

def edge_bands():
    """Three bands, so that a net of the middle band has channels below and above it."""
    return [Band("nmos", [Device("N1", "nmos", 500, 130, "Y", "A", "VSS", "VSS")], "VSS"),
            Band("nmos", [Device("N2", "nmos", 500, 130, "Z", "Y", "VSS", "VSS"),
                          Device("N3", "nmos", 500, 130, "W", "Y", "VSS", "VSS")], "VSS"),
            Band("pmos", [Device("P1", "pmos", 1000, 130, "Y", "A", "VDD", "VDD")], "VDD")]


EDGE_PORTS = ["A", "Y", "Z", "W", "VDD", "VSS"]


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_edge_net_reaches_its_edge_and_is_labelled_there(templates, side):
    drawn = draw("edge", edge_bands(), EDGE_PORTS, templates, edges={"Z": side}, edge_reach=3000)
    x, span = drawn.spines["Z"]
    assert span == ((-1, 2) if side == "bottom" else (2, 6))
    label = next(text for text in drawn.design.texts.values() if text.text == "Z")
    assert label.layer[0] == "Metal4"
    assert label.xy[1] == (-3000 if side == "bottom" else drawn.height + 3000)
    assert label.xy[0] == x


def test_bus_spines_sit_side_by_side_over_one_span(templates):
    drawn = draw("bus", edge_bands(), EDGE_PORTS, templates, edges={"Z": "bottom", "W": "bottom"},
                 edge_reach=3000, buses=[("Z", "W")])
    (z, z_span), (w, w_span) = drawn.spines["Z"], drawn.spines["W"]
    assert z_span == w_span == (-1, 2)
    assert w - z == tech.TRACK_PITCH


@pytest.mark.parametrize("kwargs, message", [
    ({"edges": {"Z": "left"}, "edge_reach": 1000}, "bottom or top"),
    ({"edges": {"Z": "top"}}, "edge_reach"),
    ({"edges": {"Q": "top"}, "edge_reach": 1000}, "no terminal"),
    ({"buses": [("Z", "Q")]}, "no terminal"),
    ({"buses": [("Z", "W"), ("W", "Y")]}, "more than one bus"),
])
def test_bad_edges_and_buses_fail(templates, kwargs, message):
    with pytest.raises(LayoutError, match=message):
        draw("bad", edge_bands(), EDGE_PORTS, templates, **kwargs)


def test_straps_cover_every_track_of_their_net(templates):
    drawn = draw("strapped", edge_bands(), EDGE_PORTS, templates, straps=("VSS",))
    vss_tracks = [box for box in drawn.design.rects.values()
                  if box.layer[0] == "Metal3" and box.xy[0][1] == box.xy[1][1]]
    assert drawn.straps and drawn.stacks > 0
    for low, high in drawn.straps:
        assert high - low >= 1000
    # straps never closer than the wide-metal spacing
    for (_, first_high), (second_low, _) in zip(drawn.straps, drawn.straps[1:]):
        assert second_low - first_high >= 600
    assert vss_tracks


def metal_boxes(drawn, layer):
    boxes = []
    for rect in drawn.design.rects.values():
        if rect.layer[0] != layer:
            continue
        (x0, y0), (x1, y1) = rect.xy
        boxes.append((min(x0, x1) - rect.hextension, min(y0, y1) - rect.vextension,
                      max(x0, x1) + rect.hextension, max(y0, y1) + rect.vextension))
    return boxes


def test_stack_pads_keep_their_spacing_to_spines(templates):
    import klayout.db as kdb
    drawn = draw("strapped", edge_bands(), EDGE_PORTS, templates, straps=("VSS",),
                 edges={"Y": "bottom", "Z": "top"}, edge_reach=2000)
    region = kdb.Region()
    for box in metal_boxes(drawn, "Metal4"):
        region.insert(kdb.Box(*(int(value) for value in box)))
    region.merge()
    assert region.space_check(tech.METAL_SPACE).count() == 0
    assert region.width_check(tech.METAL_WIDTH).count() == 0


def test_cells_draw_no_straps(rtz_b):
    assert rtz_b.stacks == 0 and rtz_b.straps == []
