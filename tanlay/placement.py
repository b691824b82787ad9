"""Common-centroid placement of cell groups on a grid of slots, with dummy rows and columns around it."""
import math
import re
from collections import namedtuple
from fractions import Fraction

DUMMY = "dummy"

Segment = namedtuple("Segment", "name count weight")

# a placed cell, by slot row and column of the whole map (dummies included) from the bottom left
Item = namedtuple("Item", "group index weight row column width")

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WHOLE = re.compile(r"[0-9]+")


class PlacementError(ValueError):
    pass


def check_name(name, where):
    if not isinstance(name, str) or not name:
        raise PlacementError("%s has no group name" % where)
    if not NAME.fullmatch(name):
        raise PlacementError("group name %r in %s must be letters, digits and underscores, not starting with a digit"
                             % (name, where))
    if name == DUMMY:
        raise PlacementError("group name %r in %s is reserved for dummy slots" % (name, where))


def check_whole(value, what, where, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PlacementError("%s in %s must be a whole number of %d or more, not %r" % (what, where, least, value))


def parse_segment(text):
    """Segment from text such as B:16x4, a group of 16 cells of weight 4."""
    if not isinstance(text, str):
        raise PlacementError("a segment is text such as B:16x4, not %r" % (text,))
    spec = text.strip()
    where = "segment %r" % text
    if ":" not in spec:
        raise PlacementError("%s has no colon and should read NAME:COUNTxWEIGHT, such as B:16x4" % where)
    name, sizes = spec.split(":", 1)
    check_name(name, where)
    fields = sizes.split("x")
    if len(fields) != 2:
        raise PlacementError("%s needs COUNTxWEIGHT after the colon, such as 16x4" % where)
    values = []
    for what, field in zip(("count", "weight"), fields):
        if not WHOLE.fullmatch(field) or int(field) < 1:
            raise PlacementError("%s in %s must be a whole number of 1 or more, not %r" % (what, where, field))
        values.append(int(field))
    return Segment(name, *values)


def parse_segments(texts):
    segments = [parse_segment(text) for text in texts]
    check_unique(segments)
    return segments


def check_unique(segments):
    seen = set()
    for segment in segments:
        if segment.name in seen:
            raise PlacementError("group %s is given more than once" % segment.name)
        seen.add(segment.name)


def row_sequence(per_row, widths):
    """Groups of one row, each spread evenly along it and mirrored about the row centre."""
    length = sum(per_row[name] * widths[name] for name in per_row)
    middle = Fraction(length, 2)
    keyed = []
    for order, name in enumerate(per_row):
        count = per_row[name]
        for index in range(count):
            position = Fraction(2 * index + 1, 2 * count) * length
            # break ties the other way past the middle, so the row comes out as a palindrome
            keyed.append((position, order if position <= middle else -order, name))
    return [name for _, _, name in sorted(keyed)]


class Placement:
    """Slot map of a placed array, bottom row first, and the cells placed on it."""

    def __init__(self, segments, slots, items, dummies):
        self.segments = {segment.name: segment for segment in segments}
        self.slots = slots
        self.items = items
        self.dummies = dummies
        self.rows = len(slots)
        self.columns = len(slots[0])

    def offset(self, name):
        """Centroid of a group less the array centre, (x, y) in slots."""
        if name not in self.segments:
            raise PlacementError("no group named %r in this placement" % (name,))
        chosen = [item for item in self.items if item.group == name]
        x = sum(item.column + Fraction(item.width - 1, 2) for item in chosen) / len(chosen)
        y = Fraction(sum(item.row for item in chosen), len(chosen))
        return x - Fraction(self.columns - 1, 2), y - Fraction(self.rows - 1, 2)

    def report(self):
        lines = []
        width = max(len(name) for name in self.segments)
        for name, segment in self.segments.items():
            x, y = self.offset(name)
            lines.append("%-*s %4d cells of weight %d, centroid offset (%s, %s) slots"
                         % (width, name, segment.count, segment.weight, x, y))
        return lines

    def text(self):
        """Slot map as lines, top row first, dummies as dots."""
        width = max(len(name) for name in self.segments)
        lines = []
        for row in reversed(self.slots):
            names = ["." if name == DUMMY else name for name in row]
            lines.append(" ".join(name.ljust(width) for name in names).rstrip())
        return lines


class CentroidArray:
    """Places groups of cells so that every group's centroid lies at the centre of the array.

    Each group is spread over the rows in equal shares, so every row holds the same mix of groups. The
    rows below the centre are the rows above it reversed, which puts a partner of the same group at
    (R-1-r, C-1-c) for every cell at (r, c). A cell takes widths[group] slots (1 unless given), and
    without rows the placer picks the row count whose active region is closest to square.
    """

    def __init__(self, segments, rows=None, widths=None, dummies=1):
        self.segments = list(segments)
        if not self.segments:
            raise PlacementError("the array needs at least one group")
        for segment in self.segments:
            where = "group %s" % (segment.name,)
            check_name(segment.name, where)
            check_whole(segment.count, "count", where)
            check_whole(segment.weight, "weight", where)
        check_unique(self.segments)

        names = [segment.name for segment in self.segments]
        self.widths = dict.fromkeys(names, 1)
        for name, width in (widths or {}).items():
            if name not in self.widths:
                raise PlacementError("slot width given for %r, which is not one of the groups %s"
                                     % (name, ", ".join(names)))
            check_whole(width, "slot width", "group %s" % name)
            self.widths[name] = width

        if rows is not None:
            check_whole(rows, "row count", "the array")
        check_whole(dummies, "dummy count", "the array", least=0)
        self.rows = rows
        self.dummies = dummies

    def describe(self):
        return ", ".join("%s:%dx%d" % segment for segment in self.segments)

    def refusal(self, rows):
        """Why the groups cannot be placed on this many rows, or None."""
        for segment in self.segments:
            if segment.count % rows:
                return "group %s has %d cells, which do not fill %d rows evenly" % (segment.name, segment.count, rows)
        if rows % 2:
            odd = [segment.name for segment in self.segments if segment.count // rows % 2]
            if len(odd) > 1:
                # the middle row maps onto itself, and only one group can own its centre slot
                return ("groups %s each have an odd number of cells per row, but with %d rows the middle row "
                        "can centre only one group" % (" and ".join(odd), rows))
        return None

    def columns_for(self, rows):
        return sum(segment.count // rows * self.widths[segment.name] for segment in self.segments)

    def choose_rows(self):
        common = 0
        for segment in self.segments:
            common = math.gcd(common, segment.count)
        fitting = [rows for rows in range(1, common + 1) if common % rows == 0 and self.refusal(rows) is None]
        if not fitting:
            raise PlacementError("%s cannot be placed point-symmetrically on any row count" % self.describe())
        return min(fitting, key=lambda rows: (abs(math.log(self.columns_for(rows) / rows)), rows))

    def place(self):
        rows = self.rows or self.choose_rows()
        reason = self.refusal(rows)
        if reason:
            raise PlacementError(reason)

        per_row = {segment.name: segment.count // rows for segment in self.segments}
        sequence = row_sequence(per_row, self.widths)
        active = [list(sequence) for _ in range(rows)]
        for row in range(rows // 2):
            active[rows - 1 - row] = list(reversed(sequence))

        # cells are numbered row by row from the bottom left of the active region
        margin = self.dummies
        columns = self.columns_for(rows) + 2 * margin
        slots = [[DUMMY] * columns for _ in range(rows + 2 * margin)]
        weights = {segment.name: segment.weight for segment in self.segments}
        counters = dict.fromkeys(per_row, 0)
        items = []
        for row, groups in enumerate(active):
            column = margin
            for name in groups:
                width = self.widths[name]
                items.append(Item(name, counters[name], weights[name], row + margin, column, width))
                counters[name] += 1
                slots[row + margin][column:column + width] = [name] * width
                column += width
        return Placement(self.segments, slots, items, margin)
