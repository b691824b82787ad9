import klayout.db as kdb
import pytest

from tanlay import tech
from tanlay.guardring import ACTIVE_WIDTH, GuardRing, RingError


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
