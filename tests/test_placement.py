from collections import Counter

import pytest

from tanlay.placement import DUMMY, CentroidArray, Segment, parse_segment, parse_segments


def place(specs, rows=None, **options):
    return CentroidArray(parse_segments(specs), rows=rows, **options).place()


def active_slots(placement):
    margin = placement.dummies
    return [row[margin:placement.columns - margin] for row in placement.slots[margin:placement.rows - margin]]


def assert_point_symmetric(placement):
    slots = placement.slots
    for row in range(placement.rows):
        for column in range(placement.columns):
            assert slots[row][column] == slots[placement.rows - 1 - row][placement.columns - 1 - column], \
                "slot (%d, %d) has no partner\n%s" % (row, column, "\n".join(placement.text()))


def assert_centred(placement):
    for name in placement.segments:
        assert placement.offset(name) == (0, 0), "%s is off centre\n%s" % (name, "\n".join(placement.text()))


def assert_items_complete(placement):
    for name, segment in placement.segments.items():
        indices = sorted(item.index for item in placement.items if item.group == name)
        assert indices == list(range(segment.count))
        weights = {item.weight for item in placement.items if item.group == name}
        assert weights == {segment.weight}


# shapes that place

SHAPES = [
    (["B:16x4", "C:8x1"], 4, {}),
    (["B:16x4", "C:8x1"], 2, {}),
    (["B:16x4", "C:8x1"], 8, {}),
    (["B:16x4", "C:8x1"], 1, {}),
    (["A:9x1"], 3, {}),
    (["A:6x1"], 2, {}),
    (["A:8x1", "B:16x2", "C:4x1"], 4, {}),
    (["A:6x1", "B:12x1", "C:3x1"], 3, {}),
    (["A:3x1", "B:6x1"], 3, {}),
    (["A:6x1", "B:6x1"], 3, {}),
    (["B:12x4", "C:4x1"], 4, {}),
    (["B:16x4", "C:8x1"], 4, {"widths": {"B": 2}}),
    (["B:15x4", "C:10x1"], 5, {"widths": {"B": 2, "C": 3}}),
]


SHAPE_IDS = ["%s-r%d-%d" % ("-".join(specs), rows, index) for index, (specs, rows, _) in enumerate(SHAPES)]


@pytest.mark.parametrize("specs, rows, options", SHAPES, ids=SHAPE_IDS)
def test_every_group_centred(specs, rows, options):
    placement = place(specs, rows, **options)
    assert_centred(placement)
    assert_point_symmetric(placement)
    assert_items_complete(placement)
    assert len(active_slots(placement)) == rows


@pytest.mark.parametrize("specs, rows, options", SHAPES, ids=SHAPE_IDS)
def test_slot_counts_follow_widths(specs, rows, options):
    placement = place(specs, rows, **options)
    filled = Counter(name for row in placement.slots for name in row if name != DUMMY)
    widths = options.get("widths", {})
    for segment in placement.segments.values():
        assert filled[segment.name] == segment.count * widths.get(segment.name, 1)


def test_wide_cells_take_their_slots():
    placement = place(["B:16x4", "C:8x1"], 4, widths={"B": 2}, dummies=0)
    assert placement.columns == 4 * 2 + 2
    for item in placement.items:
        assert item.width == (2 if item.group == "B" else 1)
        assert placement.slots[item.row][item.column:item.column + item.width] == [item.group] * item.width


# the default array

def test_default_rows_hold_four_b_and_two_c():
    placement = place(["B:16x4", "C:8x1"], 4)
    rows = active_slots(placement)
    assert len(rows) == 4
    for row in rows:
        assert Counter(row) == {"B": 4, "C": 2}
        assert row == ["B", "C", "B", "B", "C", "B"]


def test_default_rows_derived():
    placement = place(["B:16x4", "C:8x1"])
    assert len(active_slots(placement)) == 4
    assert_centred(placement)


def test_report_has_a_line_per_group():
    lines = place(["B:16x4", "C:8x1"], 4).report()
    assert len(lines) == 2
    assert lines[0].split()[:2] == ["B", "16"]
    assert lines[1].split()[:2] == ["C", "8"]
    assert all("(0, 0)" in line for line in lines)


def test_offset_of_unknown_group_fails():
    with pytest.raises(ValueError):
        place(["B:16x4", "C:8x1"], 4).offset("D")


# interleaving

@pytest.mark.parametrize("specs, rows, options", SHAPES, ids=SHAPE_IDS)
def test_no_group_on_one_side_of_a_row(specs, rows, options):
    placement = place(specs, rows, **options)
    for item_row in range(placement.rows):
        items = [item for item in placement.items if item.row == item_row]
        centre = (placement.columns - 1) / 2
        for name in {item.group for item in items}:
            centres = [item.column + (item.width - 1) / 2 - centre for item in items if item.group == name]
            if len(centres) > 1:
                assert min(centres) < 0 < max(centres), "%s sits on one side of row %d" % (name, item_row)


# unequal groups in both orders

@pytest.mark.parametrize("specs", [["B:16x4", "C:8x1"], ["C:8x1", "B:16x4"], ["B:12x4", "C:4x1"],
                                   ["C:4x1", "B:12x4"], ["A:4x1", "B:8x2", "C:4x1"], ["C:4x1", "B:8x2", "A:4x1"]])
@pytest.mark.parametrize("rows", [None, 4])
def test_group_order_keeps_properties(specs, rows):
    forward = place(specs, rows)
    backward = place(list(reversed(specs)), rows)
    for placement in (forward, backward):
        assert_centred(placement)
        assert_point_symmetric(placement)
    assert (forward.rows, forward.columns) == (backward.rows, backward.columns)
    for ahead, behind in zip(active_slots(forward), active_slots(backward)):
        assert Counter(ahead) == Counter(behind)


@pytest.mark.parametrize("specs", [["A:3x1", "B:9x1"], ["B:9x1", "A:3x1"]])
def test_two_odd_groups_refused_in_both_orders(specs):
    with pytest.raises(ValueError, match="middle row"):
        place(specs, 3)


# limits

def test_just_inside_odd_rows():
    placement = place(["A:3x1", "B:6x1"], 3)
    assert_centred(placement)
    middle = active_slots(placement)[1]
    assert middle[len(middle) // 2] == "A"


@pytest.mark.parametrize("specs, rows", [
    (["B:17x4", "C:8x1"], 4),
    (["B:16x4", "C:9x1"], 4),
    (["B:16x4", "C:8x1"], 16),
    (["B:16x4", "C:8x1"], 3),
    (["A:5x1"], 2),
    (["A:3x1", "B:3x1"], 3),
    (["A:3x1", "B:3x1"], None),
    (["A:1x1", "B:1x1"], None),
])
def test_past_the_limit_refused(specs, rows):
    with pytest.raises(ValueError) as error:
        place(specs, rows)
    assert "\n" not in str(error.value)


# dummies

@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_dummy_ring(dummies):
    placement = place(["B:16x4", "C:8x1"], 4, dummies=dummies)
    assert (placement.rows, placement.columns) == (4 + 2 * dummies, 6 + 2 * dummies)
    for row in range(placement.rows):
        for column in range(placement.columns):
            border = min(row, column, placement.rows - 1 - row, placement.columns - 1 - column) < dummies
            assert (placement.slots[row][column] == DUMMY) == border
    assert all(dummies <= item.row < placement.rows - dummies for item in placement.items)
    assert all(dummies <= item.column < placement.columns - dummies for item in placement.items)
    assert_centred(placement)


def test_no_dummies_leaves_no_dummy_slot():
    placement = place(["B:16x4", "C:8x1"], 4, dummies=0)
    assert not any(DUMMY in row for row in placement.slots)


# segment specs

def test_segment_parsed():
    assert parse_segment("B:16x4") == Segment("B", 16, 4)
    assert parse_segment(" C_1:8x1 ") == Segment("C_1", 8, 1)


@pytest.mark.parametrize("text", [
    "", "B", "B16x4", ":16x4", "1B:16x4", "B C:16x4", "B-1:16x4", "dummy:4x1",
    "B:", "B:16", "B:16x", "B:x4", "B:16X4", "B:16x4x2", "B:16:4", "B:16.0x4", "B:abcx4", "B:16xq",
    "B:0x4", "B:16x0", "B:-16x4", "B:16x-4", "B:+16x4", "B: 16x4", "B:16x 4", "B:\u00b2x4",
])
def test_garbled_segment_refused(text):
    with pytest.raises(ValueError) as error:
        parse_segment(text)
    assert "\n" not in str(error.value)


def test_segment_must_be_text():
    with pytest.raises(ValueError):
        parse_segment(16)


@pytest.mark.parametrize("specs", [["B:16x4", "B:8x1"], ["B:16x4", "C:8x1", "B:16x4"]])
def test_duplicate_names_refused(specs):
    with pytest.raises(ValueError, match="more than once"):
        parse_segments(specs)


def test_duplicate_segments_refused_by_placer():
    with pytest.raises(ValueError, match="more than once"):
        CentroidArray([Segment("B", 16, 4), Segment("B", 8, 1)], rows=4)


# arguments

@pytest.mark.parametrize("segments, options", [
    ([], {}),
    ([Segment("B", 0, 4)], {}),
    ([Segment("B", 16, 0)], {}),
    ([Segment("B", 16.0, 4)], {}),
    ([Segment("", 16, 4)], {}),
    ([Segment(DUMMY, 16, 4)], {}),
    ([Segment("B", 16, 4)], {"rows": 0}),
    ([Segment("B", 16, 4)], {"rows": True}),
    ([Segment("B", 16, 4)], {"dummies": -1}),
    ([Segment("B", 16, 4)], {"widths": {"C": 1}}),
    ([Segment("B", 16, 4)], {"widths": {"B": 0}}),
])
def test_bad_arguments_refused(segments, options):
    with pytest.raises(ValueError) as error:
        CentroidArray(segments, **options).place()
    assert "\n" not in str(error.value)
