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
PAD = 310
PAD_Y = -295
PAD_BOTTOM = -450
GATE_VIA_ABOVE = 380
HEAD = 300
SD_TRACK0 = -760
GATE_TRACK0 = 840
BAND_CLEARANCE = 520
EXTENSION = tech.grids()["routing"]["m2m3"]["extension"]
MIN_WIRE = tech.METAL_AREA // tech.METAL_WIDTH + 1

# gaps between neighbouring items in a row, by their kinds
GAP = {
    ("nmos", "nmos"): 420,
    ("pmos", "pmos"): 360,
}
TIE_GAP = 600
TIE_EVERY = 15000
WELL_MARGIN = 310

TIE_VARIANT = {"nmos": ("ptap1", 780, 780), "pmos": ("ntap1", 1000, 1000)}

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

    @property
    def variant(self):
        return tech.variant_name(self.kind, self.w, self.l)


@dataclass
class Band:
    kind: str
    devices: list
    tie: str

    def __post_init__(self):
        if self.kind not in TIE_VARIANT:
            raise LayoutError("band kind must be nmos or pmos, not %r" % self.kind)
        for device in self.devices:
            if device.kind != self.kind:
                raise LayoutError("%s is %s in a %s band" % (device.name, device.kind, self.kind))


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    channel: int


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


def variants_of(bands):
    """Every template variant that the bands need, ties included."""
    needed = set()
    for band in bands:
        needed.add(TIE_VARIANT[band.kind])
        for device in band.devices:
            tech.check_size(device.w, device.l)
            needed.add((device.kind, device.w, device.l))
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


def _box(design, layer, x0, y0, x1, y1):
    design.append(Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"]))


def _place_row(band, templates):
    """Places one band's devices left to right with ties, returns items and their x."""
    tie_kind, tie_w, tie_l = TIE_VARIANT[band.kind]
    tie = tech.variant_name(tie_kind, tie_w, tie_l)
    items = []
    cursor = 0
    last_tie_right = None

    def add(kind, variant, device):
        nonlocal cursor, last_tie_right
        active = templates[variant]["active"]
        width = active[1][0] - active[0][0]
        if items:
            previous_kind = items[-1][0]
            if "tie" in (kind, previous_kind):
                cursor += TIE_GAP
            else:
                cursor += GAP[(kind, previous_kind)]
        items.append((kind, variant, device, cursor - active[0][0]))
        cursor += width
        if kind == "tie":
            last_tie_right = cursor

    add("tie", tie, None)
    for device in band.devices:
        width = templates[device.variant]["active"][1][0] - templates[device.variant]["active"][0][0]
        projected = cursor + GAP[(device.kind, device.kind)] + width
        if items[-1][0] != "tie" and projected - last_tie_right > TIE_EVERY:
            add("tie", tie, None)
        add(device.kind, device.variant, device)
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
        _box(design, "TopMetal1", x - TOP_STRAP_WIDTH // 2, bottom, x + TOP_STRAP_WIDTH // 2, top)
        for low, high in straps:
            y = (low + high) // 2 // 10 * 10
            half = tech.TOP_VIA // 2
            _box(design, "TopVia1", x - half, y - half, x + half, y + half)
        centres.append(x)
    return centres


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
    if not bands:
        raise LayoutError("%s has no bands" % name)
    edges = dict(edges or {})
    for net, side in edges.items():
        if side not in EDGES:
            raise LayoutError("edge of %s must be bottom or top, not %r" % (net, side))
    if edges and edge_reach <= 0:
        raise LayoutError("nets on an edge need an edge_reach above 0")
    design = Design(name=name, libname="tanlay")
    place_grid = PlacementGrid(
        name="fine", vgrid=OneDimGrid(name="x", scope=[0, UNIT], elements=[0]),
        hgrid=OneDimGrid(name="y", scope=[0, UNIT], elements=[0]))
    table = tech.grids()
    routing = {}
    for grid_name, entry in table["routing"].items():
        via = NativeInstanceTemplate(libname="tanlay", cellname=entry["via"],
                                     bbox=np.array([[-tech.VIA // 2] * 2, [tech.VIA // 2] * 2]))
        routing[grid_name] = _routing_grid(grid_name, entry, via)
    grid12, grid23, grid34 = routing["m1m2"], routing["m2m3"], routing["m3m4"]
    device_templates = {
        variant: NativeInstanceTemplate(libname="devices", cellname=variant, bbox=np.array(entry["bbox"]))
        for variant, entry in templates.items()
    }
    for band in bands:
        tie = tech.variant_name(*TIE_VARIANT[band.kind])
        if tie not in templates:
            raise LayoutError("no template for the %s band's tie %s" % (band.kind, tie))
        for device in band.devices:
            if device.variant not in templates:
                raise LayoutError("no template for %s (%s)" % (device.variant, device.name))

    # 1. rows, left to right
    rows = []
    width = 0
    for band in bands:
        items, right = _place_row(band, templates)
        rows.append(items)
        width = max(width, right)

    # 2. terminals, x only
    terminals = []
    for index, (band, items) in enumerate(zip(bands, rows)):
        sd_channel, gate_channel = 2 * index, 2 * index + 1
        for kind, variant, device, x in items:
            pins = templates[variant]["pins"]
            if kind == "tie":
                box = pins["B"]
                terminals.append(Terminal(band.tie, x + (box[0][0] + box[1][0]) // 2, PAD_Y, sd_channel))
                continue
            for pin, net in (("S", device.s), ("D", device.d)):
                box = pins[pin]
                terminals.append(Terminal(net, x + (box[0][0] + box[1][0]) // 2, PAD_Y, sd_channel))
            box = pins["G"]
            top = templates[variant]["active"][1][1]
            terminals.append(Terminal(device.g, x + (box[0][0] + box[1][0]) // 2, top + GATE_VIA_ABOVE, gate_channel))

    # 3. spines for nets in more than one channel, on an edge or in a bus
    channels_of = {}
    xs_of = {}
    for terminal in terminals:
        channels_of.setdefault(terminal.net, set()).add(terminal.channel)
        xs_of.setdefault(terminal.net, []).append(terminal.x)
    channel_count = 2 * len(bands)
    bused = [net for bus in buses for net in bus]
    for net in list(edges) + bused:
        if net not in channels_of:
            raise LayoutError("net %s has no terminal in %s" % (net, name))
    if len(set(bused)) != len(bused):
        raise LayoutError("a net is in more than one bus")

    def span_of(nets):
        low = min(min(channels_of[net]) for net in nets)
        high = max(max(channels_of[net]) for net in nets)
        if any(edges.get(net) == "bottom" for net in nets):
            low = -1
        if any(edges.get(net) == "top" for net in nets):
            high = channel_count
        return (low, high)

    groups = [tuple(bus) for bus in buses]
    groups += [(net,) for net, chans in channels_of.items()
               if net not in bused and (len(chans) > 1 or net in edges)]
    groups.sort(key=lambda nets: (-(span_of(nets)[1] - span_of(nets)[0]), nets))
    spines = {}
    placed = []
    for nets in groups:
        span = span_of(nets)
        centre = int(np.median(sum((xs_of[net] for net in nets), []))) // UNIT * UNIT
        centre -= (len(nets) - 1) * tech.TRACK_PITCH // 2 // UNIT * UNIT
        for step in range(0, 4000):
            offset = ((step + 1) // 2) * tech.TRACK_PITCH * (1 if step % 2 else -1)
            candidates = [centre + offset + index * tech.TRACK_PITCH for index in range(len(nets))]
            if candidates[0] < 0 or candidates[-1] > width:
                continue
            if not any(_spine_conflict(candidate, span, placed) for candidate in candidates):
                break
        else:
            raise LayoutError("no room for the Metal4 spine of %s" % " ".join(nets))
        for net, candidate in zip(nets, candidates):
            spines[net] = (candidate, span)
            placed.append((candidate, span))

    # 4. Metal3 segments and tracks per channel
    segments = {channel: {} for channel in range(channel_count)}
    for terminal in terminals:
        low, high = segments[terminal.channel].get(terminal.net, (terminal.x, terminal.x))
        segments[terminal.channel][terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net, (x, span) in spines.items():
        for channel in channels_of[net]:
            low, high = segments[channel][net]
            segments[channel][net] = (min(low, x), max(high, x))
    extents = {}
    tracks = {}
    counts = {}
    for channel, nets in segments.items():
        spans = []
        for net, (low, high) in nets.items():
            left, right = low - EXTENSION, high + EXTENSION
            if right - left < MIN_WIRE:
                grow = (MIN_WIRE - (right - left) + 2 * UNIT - 1) // (2 * UNIT) * UNIT
                left, right = left - grow, right + grow
            extents[(channel, net)] = (left, right)
            spans.append((net, left, right))
        tracks[channel], counts[channel] = _assign_tracks(spans)

    # 5. band heights and baselines, bottom up
    baselines = []
    track_y = {}
    floor = 0
    for index, (band, items) in enumerate(zip(bands, rows)):
        sd_channel, gate_channel = 2 * index, 2 * index + 1
        height = max(templates[variant]["active"][1][1] for _, variant, _, _ in items)
        base = floor - SD_TRACK0 + tech.TRACK_PITCH * max(counts[sd_channel] - 1, 0)
        baselines.append((base, height))
        for net, track in tracks[sd_channel].items():
            track_y[(sd_channel, net)] = base + SD_TRACK0 - tech.TRACK_PITCH * track
        for net, track in tracks[gate_channel].items():
            track_y[(gate_channel, net)] = base + height + GATE_TRACK0 + tech.TRACK_PITCH * track
        top = base + height + GATE_TRACK0 + tech.TRACK_PITCH * max(counts[gate_channel] - 1, 0)
        floor = top + BAND_CLEARANCE
    height_total = floor - BAND_CLEARANCE + EXTENSION

    # 6. devices, ties, pads and gate heads
    for index, (band, items) in enumerate(zip(bands, rows)):
        base, row_height = baselines[index]
        for kind, variant, device, x in items:
            instance = device_templates[variant].generate(name=(device.name if device else "tie_%d_%d" % (index, x)))
            design.place(inst=instance, grid=place_grid, mn=_grid_point(x, base))
            pins = templates[variant]["pins"]
            if kind == "tie":
                box = pins["B"]
                centre = x + (box[0][0] + box[1][0]) // 2
                _box(design, "Metal1", centre - PAD // 2, base + PAD_BOTTOM, centre + PAD // 2, base + box[0][1] + PAD // 2)
                design.via(grid=grid12, mn=_grid_point(centre, base + PAD_Y))
                continue
            for pin in ("S", "D"):
                box = pins[pin]
                centre = x + (box[0][0] + box[1][0]) // 2
                _box(design, "Metal1", centre - PAD // 2, base + PAD_BOTTOM, centre + PAD // 2, base + PAD_BOTTOM + PAD)
                _box(design, "Metal1", box[0][0] + x, base + PAD_BOTTOM, box[1][0] + x, base + box[0][1] + tech.M1_WIDTH)
                design.via(grid=grid12, mn=_grid_point(centre, base + PAD_Y))
            box = pins["G"]
            centre = x + (box[0][0] + box[1][0]) // 2
            top = base + templates[variant]["active"][1][1]
            via_y = top + GATE_VIA_ABOVE
            bridge = min(device.l, HEAD)
            _box(design, "GatPoly", centre - bridge // 2, top, centre + bridge // 2, via_y)
            _box(design, "GatPoly", centre - HEAD // 2, via_y - HEAD // 2, centre + HEAD // 2, via_y + HEAD // 2)
            _box(design, "Cont", centre - tech.CONT // 2, via_y - tech.CONT // 2, centre + tech.CONT // 2, via_y + tech.CONT // 2)
            _box(design, "Metal1", centre - PAD // 2, via_y - PAD // 2, centre + PAD // 2, via_y + PAD // 2)
            design.via(grid=grid12, mn=_grid_point(centre, via_y))
        if band.kind == "pmos":
            left = min(x + templates[variant]["active"][0][0] for _, variant, _, x in items) - WELL_MARGIN
            right = max(x + templates[variant]["active"][1][0] for _, variant, _, x in items) + WELL_MARGIN
            _box(design, "NWell", left, base - WELL_MARGIN, right, base + row_height + WELL_MARGIN)

    # 7. stubs, tracks and spines
    for terminal in terminals:
        band = terminal.channel // 2
        y_pad = baselines[band][0] + terminal.y
        y_track = track_y[(terminal.channel, terminal.net)]
        design.route(grid=grid23, mn=[_grid_point(terminal.x, y_pad), _grid_point(terminal.x, y_track)])
        design.via(grid=grid23, mn=_grid_point(terminal.x, y_track))
    for (channel, net), (left, right) in extents.items():
        y = track_y[(channel, net)]
        design.route(grid=grid23, mn=[_grid_point(left + EXTENSION, y), _grid_point(right - EXTENSION, y)])
    edge_y = {"bottom": -edge_reach, "top": height_total + edge_reach}
    for net, (x, span) in spines.items():
        ys = sorted(track_y[(channel, net)] for channel in channels_of[net])
        ends = ys + ([edge_y[edges[net]]] if net in edges else [])
        design.route(grid=grid34, mn=[_grid_point(x, min(ends)), _grid_point(x, max(ends))])
        for y in ys:
            design.via(grid=grid34, mn=_grid_point(x, y))

    # 8. Via3 and Via4 stacks from the strapped tracks, and the Metal5 straps
    strap_rows = []
    stacks = 0
    for (channel, net), (left, right) in sorted(extents.items()):
        if net not in straps:
            continue
        y = track_y[(channel, net)]
        # a spine that ends in the next channel still reaches within a pad's half height
        blocked = [x for x, (low, high) in spines.values() if low - 1 <= channel <= high + 1]
        free = lambda x: all(abs(x - other) >= tech.TRACK_PITCH for other in blocked)
        low, high = left + EXTENSION, right - EXTENSION
        first = -(-low // STRAP_PITCH) * STRAP_PITCH
        places = [x for x in range(first, high + 1, STRAP_PITCH) if free(x)]
        if not places:
            # a track shorter than the pitch takes one stack as near its middle as it can
            middle = (low + high) // 2 // UNIT * UNIT
            nearest = sorted(range(low // UNIT * UNIT + UNIT, high + 1, UNIT), key=lambda x: abs(x - middle))
            places = [x for x in nearest if free(x)][:1]
        for x in places:
            for cut in ("Via3", "Via4"):
                _box(design, cut, x - tech.VIA // 2, y - tech.VIA // 2, x + tech.VIA // 2, y + tech.VIA // 2)
            _box(design, "Metal4", x - tech.METAL_WIDTH // 2, y - STACK_PAD // 2,
                 x + tech.METAL_WIDTH // 2, y + STACK_PAD // 2)
            stacks += 1
        if places:
            strap_rows.append((y - STRAP_WIDTH // 2, y + STRAP_WIDTH // 2))
    straps_drawn = []
    for low, high in sorted(strap_rows):
        if straps_drawn and low - straps_drawn[-1][1] < STRAP_GAP:
            straps_drawn[-1] = (straps_drawn[-1][0], max(high, straps_drawn[-1][1]))
        else:
            straps_drawn.append((low, high))
    for low, high in straps_drawn:
        _box(design, "Metal5", 0, low, width, high)

    # 9. port and probe labels, on the first track of each net or at the end of its edge spine
    labels = [(port, port) for port in ports] + sorted((probes or {}).items())
    for net_name, text in labels:
        if net_name in edges:
            x = spines[net_name][0]
            design.append(Text(xy=np.array([x, edge_y[edges[net_name]]]), layer=["Metal4", "text"], text=text))
            continue
        found = [(channel, net) for (channel, net) in extents if net == net_name]
        if not found:
            raise LayoutError("net %s has no terminal in %s" % (net_name, name))
        channel, net = min(found)
        left, right = extents[(channel, net)]
        x = (left + right) // 2 // UNIT * UNIT
        design.append(Text(xy=np.array([x, track_y[(channel, net)]]), layer=[label_layer, "text"], text=text))

    return Drawn(
        design=design, width=width, height=height_total,
        devices=sum(len(band.devices) for band in bands),
        ties=sum(1 for items in rows for item in items if item[0] == "tie"),
        bands=baselines, tracks=counts, spines=spines, straps=straps_drawn, stacks=stacks,
        variants={(templates[v]["kind"], templates[v]["w"], templates[v]["l"]) for items in rows for _, v, _, _ in items},
    )
