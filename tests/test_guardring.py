import klayout.db as kdb
import pytest

from tanlay import tech
from tanlay.guardring import ACTIVE_WIDTH, HOLE_MARGIN, GuardRing, RingError


def region(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(kdb.Box(*box))
    result.merge()
    return result


@pytest.mark.parametrize("area", [(0, 0, 20000, 10000), (-5000, 200, 3000, 40000)])
def test_ring_is_closed_around_the_region(area):
    ring = GuardRing(area, clearance=1000)
    active = region(ring.sides())
    assert active.count() == 1
    # one polygon with one hole, and the hole holds the region with its clearance
    polygon = next(active.each())
    assert polygon.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(0))))
    assert hole.bbox() == kdb.Box(*ring.inner)
    assert kdb.Region(kdb.Box(*area)).inside(hole).count() == 1


def test_contacts_sit_inside_the_active_ring_on_grid():
    ring = GuardRing((0, 0, 12340, 5670), clearance=500)
    active = region(ring.sides())
    for box in ring.contacts():
        assert box[2] - box[0] == tech.CONT and box[3] - box[1] == tech.CONT
        assert all(value % 5 == 0 for value in box)
        grown = kdb.Region(kdb.Box(*box)).sized(tech.CONT_POLY_ENCLOSURE)
        assert (grown - active).is_empty()
    assert len(set(ring.contacts())) == len(ring.contacts())


def test_contacts_keep_their_spacing():
    ring = GuardRing((0, 0, 8000, 8000), clearance=500)
    contacts = region(ring.contacts())
    assert contacts.count() == len(ring.contacts())
    assert contacts.space_check(180).count() == 0


def test_outer_edge():
    ring = GuardRing((0, 0, 1000, 1000), clearance=200)
    assert ring.outer == (-200 - ACTIVE_WIDTH, -200 - ACTIVE_WIDTH, 1200 + ACTIVE_WIDTH, 1200 + ACTIVE_WIDTH)


@pytest.mark.parametrize("area, clearance", [
    ((0, 0, 0, 1000), 100),
    ((0, 0, 1000, -10), 100),
    ((0, 0, 1005, 1000), 100),
    ((0, 0, 1000, 1000), 105),
    ((0, 0, 1000, 1000), -10),
])
def test_bad_regions_fail(area, clearance):
    with pytest.raises(RingError):
        GuardRing(area, clearance=clearance)


def test_unknown_kind_fails():
    with pytest.raises(RingError):
        GuardRing((0, 0, 1000, 1000), kind="moat")


# the NWell ring over nBuLay

def test_nwell_ring_draws_its_well_tie_and_buried_layer():
    ring = GuardRing((0, 0, 20000, 10000), clearance=1000, kind="nwell")
    well = region(ring.sides(grow=ring.well_enclosure))
    polygon = next(well.each())
    assert well.count() == 1 and polygon.holes() == 1
    assert polygon.bbox() == kdb.Box(*ring.outer)
    # the NWell starts clearance outside the region, the tie 0.5 um further in and 1 um wide
    hole = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert hole == kdb.Box(-1000, -1000, 21000, 11000)
    assert ring.inner == (-1500, -1500, 21500, 11500)
    assert ring.active_width == 1000
    x0, y0, x1, y1 = ring.buried()
    assert (x0, y0) == (ring.outer[0] + 400, ring.outer[1] + 400)
    assert kdb.Box(*ring.buried()).contains(kdb.Point(-1500, -1500))


def test_ptap_ring_has_no_buried_layer():
    assert GuardRing((0, 0, 1000, 1000)).buried() is None


def test_array_rings_nest_a_micrometre_apart():
    from tanlay.array import DacArray
    inner, isolation, outer = DacArray.rings(None, 100000, 80000)
    well = next(region(isolation.sides(grow=isolation.well_enclosure)).each())
    well_hole = kdb.Polygon(list(well.each_point_hole(0))).bbox()
    assert well_hole.left - inner.outer[0] == -1000
    assert outer.inner[0] - isolation.outer[0] == -1000
    assert kdb.Box(*inner.outer).inside(well_hole)
    assert kdb.Box(*isolation.outer).inside(kdb.Box(*outer.inner))
    assert kdb.Box(*isolation.buried()).inside(kdb.Box(*isolation.outer))


# openings in the nBuLay for wells at another net

def test_opening_leaves_the_margin_around_the_well():
    well = (20000, 20000, 40000, 30000)
    ring = GuardRing((0, 0, 100000, 100000), clearance=1000, kind="nwell", holes=(well,))
    buried = region(ring.buried_boxes())
    opening = kdb.Box(*well).enlarged(HOLE_MARGIN, HOLE_MARGIN)
    assert ((region([ring.buried()]) - buried) ^ kdb.Region(opening)).is_empty()
    assert buried.count() == 1 and next(buried.each()).holes() == 1


def test_ring_without_openings_is_one_box():
    ring = GuardRing((0, 0, 100000, 100000), clearance=1000, kind="nwell")
    assert ring.buried_boxes() == [ring.buried()]


@pytest.mark.parametrize("well", [(-1000, 20000, 10000, 30000), (20000, 20000, 40000, 100700)])
def test_opening_past_the_buried_layer_fails(well):
    ring = GuardRing((0, 0, 100000, 100000), clearance=1000, kind="nwell", holes=(well,))
    with pytest.raises(RingError, match="does not fit"):
        ring.buried_boxes()
