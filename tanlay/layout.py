"""Row-and-channel layout engine on laygo2.

A cell is a stack of bands. Each band is one row of devices of one kind with
its own well ties, a channel below it for sources and drains and a channel
above it for gates. Every terminal rises on a Metal2 stub to its net's Metal3
track in that channel, and a net that lives in more than one channel is joined
by a Metal4 spine.
"""
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, Text
from laygo2.object.template import NativeInstanceTemplate

from . import tech

UNIT = tech.GRID_STEP

# vertical geometry of a band, nm from its row baseline
VIA1_PAD = 310                                        # Metal1 square under a Via1, a step above M1.d (0.09 um2)
SD_PAD_BOTTOM = -450                                  # source and drain pads hang below the active
SD_PAD_Y = SD_PAD_BOTTOM + VIA1_PAD // 2
GATE_HEAD = tech.CONT + 2 * tech.CONT_POLY_ENCLOSURE  # poly square around the gate contact
GATE_VIA_ABOVE = 380                                  # gate contact centre above the active
FIRST_SD_TRACK = -760                                 # Metal3 track nearest the band, below it
FIRST_GATE_TRACK = 840                                # Metal3 track nearest the band, above the active
# Metal2 stubs end 0.145 um past their tracks, so 0.52 um between neighbouring channels keeps
# the stub ends of two bands 0.23 um apart, a Metal2 space (0.21 um) and a grid step or two
CHANNEL_GAP = 520
EXTENSION = tech.grids()["routing"]["m2m3"]["extension"]
MIN_WIRE = tech.METAL_AREA // tech.METAL_WIDTH + 1

# gaps between the actives of neighbouring items in a row, by their kinds
# (rppd: its pSD, SalBlock and EXTBlock reach 0.2 um past the body, and two SalBlocks need 0.42 um (Sal.b))
# The nmosHV PCell draws ThickGateOx 0.27 um past its active (TGO.a). Two thick-oxide neighbours at the
# thin-oxide gap overlap their ThickGateOx by 0.12 um, so it merges and TGO.e (0.86 um) has no gap to judge.
ACTIVE_GAP = {
    ("nmos", "nmos"): 420,
    ("pmos", "pmos"): 360,
    ("rppd", "rppd"): 1000,
    ("nmos", "rppd"): 600,
    ("rppd", "nmos"): 600,
    ("nmoshv", "nmoshv"): 420,   # merged ThickGateOx (TGO.a, TGO.e)
    ("nmoshv", "nmos"): 540,     # TGO.a 0.27 + TGO.b 0.27
    ("nmos", "nmoshv"): 540,     # TGO.a 0.27 + TGO.b 0.27
    ("nmoshv", "rppd"): 600,     # Sal.d 0.20 past the rppd's reach, which also meets pSD.j1 (0.40)
    ("rppd", "nmoshv"): 600,     # Sal.d 0.20 past the rppd's reach, which also meets pSD.j1 (0.40)
    ("pmoshv", "pmoshv"): 360,   # merged ThickGateOx, as for nmoshv
    ("pmoshv", "pmos"): 540,     # TGO.a 0.27 + TGO.b 0.27
    ("pmos", "pmoshv"): 540,     # TGO.a 0.27 + TGO.b 0.27
}
# kinds that a band of each kind may hold
BAND_KINDS = {"nmos": ("nmos", "nmoshv", "rppd"), "pmos": ("pmos", "pmoshv")}
# also clears ThickGateOx beside a tie (TGO.a 0.27 + TGO.b 0.27)
TIE_ACTIVE_GAP = 600
# no active farther than this from a tie of its row, 5 um inside LU.a and LU.b
TIE_REACH = tech.LATCHUP_MAX - 5000

TIE_VARIANT = {"nmos": ("ptap1", 780, 780, 1), "pmos": ("ntap1", 1000, 1000, 1)}
# pins that land in the channel below a row; the rest (gates) land above it
LOWER_PINS = {"S": "s", "D": "d", "PLUS": "d", "MINUS": "s"}

# Metal5 straps over a strapped net's Metal3 tracks, joined to them by Via3 and Via4 stacks,
# and TopMetal1 straps across them
STRAP_PITCH = 5000
STRAP_WIDTH = 1000
STRAP_GAP = 600
STACK_PAD = 760
TOP_STRAP_WIDTH = 5000
TOP_STRAP_PITCH = 30000
EDGES = ("bottom", "top")


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    w: int
    l: int
    d: str
    g: str
    s: str
    b: str
    count: int = 1

    @property
    def variant(self):
        return tech.variant_name(self.kind, self.w, self.l, self.count)

    @property
    def key(self):
        """(kind, w, l, count): fingers of a MOS, bends of an rppd."""
        return (self.kind, self.w, self.l, self.count)

    def check(self):
        if self.kind == "rppd":
            tech.check_resistor(self.w, self.l, self.count)
        else:
            tech.check_fingers(self.w, self.l, self.count, self.kind)


@dataclass
class Band:
    """A row of devices of one well kind with its ties; clearance is extra room above and below
    the row, and indent the x at which the row starts.

    A band with align_gates is placed after the others, and each of its devices sits no further
    left than the median x of its gate net's terminals in them, so that its gate wire stays short.
    """
    kind: str
    devices: list
    tie: str
    clearance: int = 0
    indent: int = 0
    align_gates: bool = False

    def __post_init__(self):
        if self.kind not in TIE_VARIANT:
            raise LayoutError("band kind must be nmos or pmos, not %r" % self.kind)
        for label, value in (("clearance", self.clearance), ("indent", self.indent)):
            if not isinstance(value, int) or value < 0 or value % tech.GRID_STEP:
                raise LayoutError("band %s must be a whole number of nm, 0 or more, on the %d nm grid, not %r"
                                  % (label, tech.GRID_STEP, value))
        for device in self.devices:
            if device.kind not in BAND_KINDS[self.kind]:
                raise LayoutError("%s is %s in a %s band" % (device.name, device.kind, self.kind))


@dataclass
class Placed:
    """A device, or a well tie with no device, at x in its band's row."""
    kind: str
    variant: str
    device: object
    x: int


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    channel: int


@dataclass
class Plan:
    """What the steps of draw() work out, in order: rows, terminals, spines, tracks, baselines."""
    name: str
    bands: list
    templates: dict
    edges: dict
    edge_reach: int
    buses: tuple
    rows: list = field(default_factory=list)
    width: int = 0
    terminals: list = field(default_factory=list)
    channels_of: dict = field(default_factory=dict)
    xs_of: dict = field(default_factory=dict)
    spines: dict = field(default_factory=dict)
    extents: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    counts: dict = field(default_factory=dict)
    baselines: list = field(default_factory=list)
    track_y: dict = field(default_factory=dict)
    height: int = 0
    wells: list = field(default_factory=list)

    @property
    def channel_count(self):
        return 2 * len(self.bands)

    def edge_y(self, side):
        return -self.edge_reach if side == "bottom" else self.height + self.edge_reach


@dataclass
class Drawn:
    design: object
    width: int
    height: int
    devices: int
    ties: int
    bands: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    spines: dict = field(default_factory=dict)
    variants: set = field(default_factory=set)
    straps: list = field(default_factory=list)
    stacks: int = 0
    wells: list = field(default_factory=list)


def variants_of(bands):
    """Every template variant that the bands need, ties included."""
    needed = set()
    for band in bands:
        needed.add(TIE_VARIANT[band.kind])
        for device in band.devices:
            device.check()
            needed.add(device.key)
    return needed


def _routing_grid(name, entry, via):
    step = OneDimGrid(name=name + "_step", scope=[0, entry["step"]], elements=[0])
    mapping = lambda value: CircularMapping([value])
    layer = lambda name: CircularMapping([[name, "drawing"]], dtype=object)
    return RoutingGrid(
        name=name, vgrid=step, hgrid=step,
        vwidth=mapping(entry["width"]), hwidth=mapping(entry["width"]),
        vextension=mapping(entry["extension"]), hextension=mapping(entry["extension"]),
        vlayer=layer(entry["vertical"]), hlayer=layer(entry["horizontal"]),
        pin_vlayer=layer(entry["vertical"]), pin_hlayer=layer(entry["horizontal"]),
        viamap=CircularMappingArray(elements=[[via]], dtype=object),
        primary_grid="vertical",
        vextension0=mapping(entry["extension"]), hextension0=mapping(entry["extension"]),
    )


def _grid_point(x, y):
    if x % UNIT or y % UNIT:
        raise LayoutError("point (%d, %d) is off the %d nm grid" % (x, y, UNIT))
    return [x // UNIT, y // UNIT]


def box(design, layer, x0, y0, x1, y1):
    design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))


def _place_row(band, templates, targets=None):
    """Places one band's devices left to right with ties, returns the placed items and the row's end.

    targets maps device names to the x that the middle of their active should reach at least.
    """
    tie = tech.variant_name(*TIE_VARIANT[band.kind])
    targets = targets or {}
    items = []
    cursor = band.indent
    last_tie_right = None

    def width_of(variant):
        active = templates[variant]["active"]
        return active[1][0] - active[0][0]

    def add(kind, variant, device, floor=None):
        nonlocal cursor, last_tie_right
        if items:
            if "tie" in (kind, items[-1].kind):
                cursor += TIE_ACTIVE_GAP
            else:
                cursor += ACTIVE_GAP[(kind, items[-1].kind)]
        if floor is not None:
            cursor = max(cursor, floor)
        items.append(Placed(kind, variant, device, cursor - templates[variant]["active"][0][0]))
        cursor += width_of(variant)
        if kind == "tie":
            last_tie_right = cursor

    add("tie", tie, None)
    for device in band.devices:
        floor = None
        if device.name in targets:
            floor = -(-(targets[device.name] - width_of(device.variant) // 2) // UNIT) * UNIT
        step = cursor + ACTIVE_GAP[(device.kind, device.kind)]
        start = step if floor is None else max(step, floor)
        jumped = start > step
        far = start + width_of(device.variant) - last_tie_right > TIE_REACH
        # a resistor has no active, so latch-up does not ask for a tie near it
        if device.kind != "rppd" and (items[-1].kind != "tie" or jumped) and far:
            # the tie goes right beside a device that jumps ahead, not at the end of the gap
            tie_floor = floor - TIE_ACTIVE_GAP - width_of(tie) if jumped else None
            add("tie", tie, None, tie_floor)
        add(device.kind, device.variant, device, floor)
    add("tie", tie, None)
    return items, cursor


def _spine_conflict(x, span, placed):
    for other_x, other_span in placed:
        if abs(other_x - x) < tech.TRACK_PITCH and span[0] <= other_span[1] and other_span[0] <= span[1]:
            return True
    return False


def _assign_tracks(segments):
    """Left-edge packing of (net, left, right) on tracks; returns net -> track."""
    track_ends = []
    assigned = {}
    for net, left, right in sorted(segments, key=lambda item: (item[1], item[2], item[0])):
        for index, end in enumerate(track_ends):
            if end + tech.METAL_SPACE <= left:
                track_ends[index] = right
                assigned[net] = index
                break
        else:
            assigned[net] = len(track_ends)
            track_ends.append(right)
    return assigned, len(track_ends)


def top_straps(design, width, straps, bottom, top):
    """TopMetal1 straps from bottom to top across the Metal5 straps, with a TopVia1 at each crossing.

    Returns the straps' centres, the first and the last at the drawing's edges.
    """
    if not straps:
        raise LayoutError("no Metal5 straps to cross")
    count = max(width // TOP_STRAP_PITCH, 1) + 1
    step = (width - TOP_STRAP_WIDTH) // (count - 1) // 10 * 10
    centres = []
    for index in range(count):
        x = TOP_STRAP_WIDTH // 2 + index * step
        box(design, "TopMetal1", x - TOP_STRAP_WIDTH // 2, bottom, x + TOP_STRAP_WIDTH // 2, top)
        for low, high in straps:
            y = (low + high) // 2 // 10 * 10
            half = tech.TOP_VIA // 2
            box(design, "TopVia1", x - half, y - half, x + half, y + half)
        centres.append(x)
    return centres


def _check(name, bands, templates, edges, edge_reach):
    if not bands:
        raise LayoutError("%s has no bands" % name)
    for net, side in edges.items():
        if side not in EDGES:
            raise LayoutError("edge of %s must be bottom or top, not %r" % (net, side))
    if edges and edge_reach <= 0:
        raise LayoutError("nets on an edge need an edge_reach above 0")
    for band in bands:
        tie = tech.variant_name(*TIE_VARIANT[band.kind])
        if tie not in templates:
            raise LayoutError("no template for the %s band's tie %s" % (band.kind, tie))
        for device in band.devices:
            device.check()
            if device.variant not in templates:
                raise LayoutError("no template for %s (%s)" % (device.variant, device.name))


def _grids():
    """The 5 nm placement grid and the Metal1-2, Metal2-3 and Metal3-4 routing grids."""
    place_grid = PlacementGrid(
        name="fine", vgrid=OneDimGrid(name="x", scope=[0, UNIT], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, UNIT], elements=[0]))
    routing = {}
    for grid_name, entry in tech.grids()["routing"].items():
        via = NativeInstanceTemplate(libname="tanlay", cellname=entry["via"],
                                     bbox=np.array([[-tech.VIA // 2] * 2, [tech.VIA // 2] * 2]))
        routing[grid_name] = _routing_grid(grid_name, entry, via)
    return place_grid, routing["m1m2"], routing["m2m3"], routing["m3m4"]


def _device_pins(templates, item):
    """(net, x, lower) of every pin of a placed device, lower for a pin in the channel below its row."""
    for pin, boxes in templates[item.variant]["pins"].items():
        for pin_box in boxes:
            x = item.x + (pin_box[0][0] + pin_box[1][0]) // 2
            if pin in LOWER_PINS:
                yield getattr(item.device, LOWER_PINS[pin]), x, True
            else:
                yield item.device.g, x, False


def _gate_targets(plan, band):
    """The median x of each device's gate net over the terminals of the rows placed so far."""
    xs = {}
    for items in plan.rows:
        for item in items or ():
            if item.device is not None:
                for net, x, _ in _device_pins(plan.templates, item):
                    xs.setdefault(net, []).append(x)
    return {device.name: int(np.median(xs[device.g])) for device in band.devices if device.g in xs}


def _place_rows(plan):
    """Step 1: every band's row, left to right, the bands that align their gates last."""
    plan.rows = [None] * len(plan.bands)
    order = sorted(range(len(plan.bands)), key=lambda index: plan.bands[index].align_gates)
    for index in order:
        band = plan.bands[index]
        targets = _gate_targets(plan, band) if band.align_gates else None
        items, right = _place_row(band, plan.templates, targets)
        plan.rows[index] = items
        plan.width = max(plan.width, right)


def _find_terminals(plan):
    """Step 2: every source, drain, gate and tie as a terminal in its channel, x only."""
    for index, (band, items) in enumerate(zip(plan.bands, plan.rows)):
        sd_channel, gate_channel = 2 * index, 2 * index + 1
        for item in items:
            if item.kind == "tie":
                pin_box = plan.templates[item.variant]["pins"]["B"][0]
                x = item.x + (pin_box[0][0] + pin_box[1][0]) // 2
                plan.terminals.append(Terminal(band.tie, x, SD_PAD_Y, sd_channel))
                continue
            top = plan.templates[item.variant]["active"][1][1]
            for net, x, lower in _device_pins(plan.templates, item):
                if lower:
                    plan.terminals.append(Terminal(net, x, SD_PAD_Y, sd_channel))
                else:
                    plan.terminals.append(Terminal(net, x, top + GATE_VIA_ABOVE, gate_channel))
    for terminal in plan.terminals:
        plan.channels_of.setdefault(terminal.net, set()).add(terminal.channel)
        plan.xs_of.setdefault(terminal.net, []).append(terminal.x)


def _span(plan, nets):
    """The channels that the spine of nets crosses, -1 and the channel count standing for the edges."""
    low = min(min(plan.channels_of[net]) for net in nets)
    high = max(max(plan.channels_of[net]) for net in nets)
    if any(plan.edges.get(net) == "bottom" for net in nets):
        low = -1
    if any(plan.edges.get(net) == "top" for net in nets):
        high = plan.channel_count
    return (low, high)


def _place_spines(plan):
    """Step 3: a Metal4 spine for each net in more than one channel, on an edge or in a bus."""
    bused = [net for bus in plan.buses for net in bus]
    for net in list(plan.edges) + bused:
        if net not in plan.channels_of:
            raise LayoutError("net %s has no terminal in %s" % (net, plan.name))
    if len(set(bused)) != len(bused):
        raise LayoutError("a net is in more than one bus")
    groups = [tuple(bus) for bus in plan.buses]
    groups += [(net,) for net, channels in plan.channels_of.items()
               if net not in bused and (len(channels) > 1 or net in plan.edges)]
    groups.sort(key=lambda nets: (-(_span(plan, nets)[1] - _span(plan, nets)[0]), nets))
    placed = []
    for nets in groups:
        span = _span(plan, nets)
        centre = int(np.median(sum((plan.xs_of[net] for net in nets), []))) // UNIT * UNIT
        centre -= (len(nets) - 1) * tech.TRACK_PITCH // 2 // UNIT * UNIT
        for step in range(0, 4000):
            offset = ((step + 1) // 2) * tech.TRACK_PITCH * (1 if step % 2 else -1)
            candidates = [centre + offset + index * tech.TRACK_PITCH for index in range(len(nets))]
            if candidates[0] < 0 or candidates[-1] > plan.width:
                continue
            if not any(_spine_conflict(candidate, span, placed) for candidate in candidates):
                break
        else:
            raise LayoutError("no room for the Metal4 spine of %s" % " ".join(nets))
        for net, candidate in zip(nets, candidates):
            plan.spines[net] = (candidate, span)
            placed.append((candidate, span))


def _pack_tracks(plan):
    """Step 4: each net's Metal3 segment in each of its channels, packed onto tracks."""
    segments = {channel: {} for channel in range(plan.channel_count)}
    for terminal in plan.terminals:
        low, high = segments[terminal.channel].get(terminal.net, (terminal.x, terminal.x))
        segments[terminal.channel][terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net, (x, span) in plan.spines.items():
        for channel in plan.channels_of[net]:
            low, high = segments[channel][net]
            segments[channel][net] = (min(low, x), max(high, x))
    for channel, nets in segments.items():
        spans = []
        for net, (low, high) in nets.items():
            left, right = low - EXTENSION, high + EXTENSION
            if right - left < MIN_WIRE:
                grow = (MIN_WIRE - (right - left) + 2 * UNIT - 1) // (2 * UNIT) * UNIT
                left, right = left - grow, right + grow
            plan.extents[(channel, net)] = (left, right)
            spans.append((net, left, right))
        plan.tracks[channel], plan.counts[channel] = _assign_tracks(spans)


def _stack_bands(plan):
    """Step 5: each band's baseline and the y of its tracks, bottom up."""
    floor = 0
    for index, items in enumerate(plan.rows):
        floor += plan.bands[index].clearance
        sd_channel, gate_channel = 2 * index, 2 * index + 1
        height = max(plan.templates[item.variant]["active"][1][1] for item in items)
        base = floor - FIRST_SD_TRACK + tech.TRACK_PITCH * max(plan.counts[sd_channel] - 1, 0)
        plan.baselines.append((base, height))
        for net, track in plan.tracks[sd_channel].items():
            plan.track_y[(sd_channel, net)] = base + FIRST_SD_TRACK - tech.TRACK_PITCH * track
        for net, track in plan.tracks[gate_channel].items():
            plan.track_y[(gate_channel, net)] = base + height + FIRST_GATE_TRACK + tech.TRACK_PITCH * track
        top = base + height + FIRST_GATE_TRACK + tech.TRACK_PITCH * max(plan.counts[gate_channel] - 1, 0)
        floor = top + CHANNEL_GAP + plan.bands[index].clearance
    plan.height = floor - CHANNEL_GAP - plan.bands[-1].clearance + EXTENSION


def _draw_pads(design, grid12, item, pins, x_pin, base, top):
    """Metal1 pads and Via1 of one item's terminals, and the poly head of a device's gate."""
    if item.kind == "tie":
        pin_box = pins["B"][0]
        centre = x_pin(pin_box)
        box(design, "Metal1", centre - VIA1_PAD // 2, base + SD_PAD_BOTTOM, centre + VIA1_PAD // 2,
            base + pin_box[0][1] + VIA1_PAD // 2)
        design.via(grid=grid12, mn=_grid_point(centre, base + SD_PAD_Y))
        return
    for pin in [pin for pin in pins if pin in LOWER_PINS]:
        for pin_box in pins[pin]:
            centre = x_pin(pin_box)
            box(design, "Metal1", centre - VIA1_PAD // 2, base + SD_PAD_BOTTOM, centre + VIA1_PAD // 2,
                base + SD_PAD_BOTTOM + VIA1_PAD)
            box(design, "Metal1", pin_box[0][0] + item.x, base + SD_PAD_BOTTOM, pin_box[1][0] + item.x,
                max(base + pin_box[0][1] + tech.M1_WIDTH, base + SD_PAD_BOTTOM + VIA1_PAD))
            design.via(grid=grid12, mn=_grid_point(centre, base + SD_PAD_Y))
    for pin_box in pins.get("G", []):
        centre = x_pin(pin_box)
        via_y = top + GATE_VIA_ABOVE
        bridge = min(item.device.l, GATE_HEAD)
        half, cut, pad = GATE_HEAD // 2, tech.CONT // 2, VIA1_PAD // 2
        box(design, "GatPoly", centre - bridge // 2, top, centre + bridge // 2, via_y)
        box(design, "GatPoly", centre - half, via_y - half, centre + half, via_y + half)
        box(design, "Cont", centre - cut, via_y - cut, centre + cut, via_y + cut)
        box(design, "Metal1", centre - pad, via_y - pad, centre + pad, via_y + pad)
        design.via(grid=grid12, mn=_grid_point(centre, via_y))


def _draw_devices(plan, design, place_grid, grid12):
    """Step 6: device and tie instances, their pads and gate heads, and the PMOS rows' NWell."""
    device_templates = {
        variant: NativeInstanceTemplate(libname="devices", cellname=variant, bbox=np.array(entry["bbox"]))
        for variant, entry in plan.templates.items()
    }
    for index, (band, items) in enumerate(zip(plan.bands, plan.rows)):
        base, row_height = plan.baselines[index]
        for item in items:
            name = item.device.name if item.device else "tie_%d_%d" % (index, item.x)
            design.place(inst=device_templates[item.variant].generate(name=name), grid=place_grid,
                         mn=_grid_point(item.x, base))
            top = base + plan.templates[item.variant]["active"][1][1]
            x_pin = lambda box, x=item.x: x + (box[0][0] + box[1][0]) // 2
            _draw_pads(design, grid12, item, plan.templates[item.variant]["pins"], x_pin, base, top)
        if band.kind == "pmos":
            margin = tech.NWELL_ACTIVE_ENCLOSURE
            if any(item.device and item.device.kind in tech.THICK_KINDS for item in items):
                margin = tech.NWELL_THICK_ACTIVE_ENCLOSURE
            left = min(item.x + plan.templates[item.variant]["active"][0][0] for item in items) - margin
            right = max(item.x + plan.templates[item.variant]["active"][1][0] for item in items) + margin
            box(design, "NWell", left, base - margin, right, base + row_height + margin)
            plan.wells.append((band.tie, (left, base - margin, right, base + row_height + margin)))


def _draw_routes(plan, design, grid23, grid34):
    """Step 7: Metal2 stubs, Metal3 tracks and Metal4 spines, edge spines run to their edge."""
    for terminal in plan.terminals:
        y_pad = plan.baselines[terminal.channel // 2][0] + terminal.y
        y_track = plan.track_y[(terminal.channel, terminal.net)]
        design.route(grid=grid23, mn=[_grid_point(terminal.x, y_pad), _grid_point(terminal.x, y_track)])
        design.via(grid=grid23, mn=_grid_point(terminal.x, y_track))
    for (channel, net), (left, right) in plan.extents.items():
        y = plan.track_y[(channel, net)]
        design.route(grid=grid23, mn=[_grid_point(left + EXTENSION, y), _grid_point(right - EXTENSION, y)])
    for net, (x, span) in plan.spines.items():
        ys = sorted(plan.track_y[(channel, net)] for channel in plan.channels_of[net])
        ends = ys + ([plan.edge_y(plan.edges[net])] if net in plan.edges else [])
        design.route(grid=grid34, mn=[_grid_point(x, min(ends)), _grid_point(x, max(ends))])
        for y in ys:
            design.via(grid=grid34, mn=_grid_point(x, y))


def _stack_places(plan, channel, left, right):
    """Where Via3 and Via4 stacks can rise from a track, STRAP_PITCH apart, clear of the spines."""
    # a spine that ends in the next channel still reaches within a pad's half height
    blocked = [x for x, (low, high) in plan.spines.values() if low - 1 <= channel <= high + 1]
    free = lambda x: all(abs(x - other) >= tech.TRACK_PITCH for other in blocked)
    low, high = left + EXTENSION, right - EXTENSION
    first = -(-low // STRAP_PITCH) * STRAP_PITCH
    places = [x for x in range(first, high + 1, STRAP_PITCH) if free(x)]
    if not places:
        # a track shorter than the pitch takes one stack as near its middle as it can
        middle = (low + high) // 2 // UNIT * UNIT
        nearest = sorted(range(low // UNIT * UNIT + UNIT, high + 1, UNIT), key=lambda x: abs(x - middle))
        places = [x for x in nearest if free(x)][:1]
    return places


def _draw_straps(plan, design, straps):
    """Step 8: Via3 and Via4 stacks from the strapped tracks, and the Metal5 straps over them."""
    rows = []
    stacks = 0
    for (channel, net), (left, right) in sorted(plan.extents.items()):
        if net not in straps:
            continue
        y = plan.track_y[(channel, net)]
        places = _stack_places(plan, channel, left, right)
        for x in places:
            for cut in ("Via3", "Via4"):
                box(design, cut, x - tech.VIA // 2, y - tech.VIA // 2, x + tech.VIA // 2, y + tech.VIA // 2)
            box(design, "Metal4", x - tech.METAL_WIDTH // 2, y - STACK_PAD // 2,
                x + tech.METAL_WIDTH // 2, y + STACK_PAD // 2)
            stacks += 1
        if places:
            rows.append((y - STRAP_WIDTH // 2, y + STRAP_WIDTH // 2))
    merged = []
    for low, high in sorted(rows):
        if merged and low - merged[-1][1] < STRAP_GAP:
            merged[-1] = (merged[-1][0], max(high, merged[-1][1]))
        else:
            merged.append((low, high))
    for low, high in merged:
        box(design, "Metal5", 0, low, plan.width, high)
    return merged, stacks


def _draw_labels(plan, design, ports, probes, label_layer):
    """Step 9: port and probe labels, on each net's first track or at the end of its edge spine."""
    labels = [(port, port) for port in ports] + sorted((probes or {}).items())
    for net_name, text in labels:
        if net_name in plan.edges:
            x = plan.spines[net_name][0]
            design.append(Text(xy=np.array([x, plan.edge_y(plan.edges[net_name])]), layer=["Metal4", "text"],
                               text=text))
            continue
        found = [(channel, net) for (channel, net) in plan.extents if net == net_name]
        if not found:
            raise LayoutError("net %s has no terminal in %s" % (net_name, plan.name))
        channel, net = min(found)
        left, right = plan.extents[(channel, net)]
        x = (left + right) // 2 // UNIT * UNIT
        design.append(Text(xy=np.array([x, plan.track_y[(channel, net)]]), layer=[label_layer, "text"], text=text))


def draw(name, bands, ports, templates, label_layer="Metal3", probes=None, edges=None, edge_reach=0,
         buses=(), straps=()):
    """Places and routes the bands into a laygo2 Design named name.

    probes maps inner nets to the names that label them, so that benches can
    reach them after extraction where the cell is too symmetric for LVS to
    name them. edges maps nets to "bottom" or "top": their Metal4 spines run
    edge_reach past the band stack on that side and carry the port label at
    the end. Each bus is a tuple of nets whose spines run side by side over
    the same channels. The Metal3 tracks of the nets in straps rise to Metal5
    straps across the whole width.
    """
    edges = dict(edges or {})
    _check(name, bands, templates, edges, edge_reach)
    plan = Plan(name, bands, templates, edges, edge_reach, tuple(buses))
    _place_rows(plan)
    _find_terminals(plan)
    _place_spines(plan)
    _pack_tracks(plan)
    _stack_bands(plan)

    design = Design(name=name, libname="tanlay")
    place_grid, grid12, grid23, grid34 = _grids()
    _draw_devices(plan, design, place_grid, grid12)
    _draw_routes(plan, design, grid23, grid34)
    strap_rows, stacks = _draw_straps(plan, design, straps)
    _draw_labels(plan, design, ports, probes, label_layer)

    placed = [item for items in plan.rows for item in items]
    return Drawn(
        design=design, width=plan.width, height=plan.height,
        devices=sum(len(band.devices) for band in bands),
        ties=sum(1 for item in placed if item.kind == "tie"),
        bands=plan.baselines, tracks=plan.counts, spines=plan.spines, straps=strap_rows, stacks=stacks,
        wells=plan.wells,
        variants={item.device.key if item.device else TIE_VARIANT[band.kind]
                  for band, items in zip(bands, plan.rows) for item in items},
    )
