"""Columns of an nfet below a mirrored pfet, with their rings and wiring.

Each column holds at most one nfet and one pfet. The pfets sit in one nwell
inside an n+ ring, and the whole cell inside a p+ ring. Every connection
leaves its terminal on a met3 strap; a net with terminals at more than one x
runs on a met2 track in the band between the two rows, so no two nets ever
cross on one layer.
"""

from dataclasses import dataclass, field

import klayout.db as db

from shimtile import devices, tech
from shimtile.cells import guardring
from shimtile.draw import Drawing, new_layout, to_dbu
from shimtile.draw import rule_dbu as r

RAILS = {"nfet": "vss", "pfet": "vdd"}


RING = 410
GAP = 300
SLOT = 650
TRACK = 300
TRACK_PITCH = 650
STRAP = r("via2.1a") + 2 * r("m3.4")
PAD2 = r("via2.1a") + 2 * r("via2.5")
PAD1 = r("via.1a") + 2 * r("via.5a")


@dataclass
class Device:
    kind: str
    w: float
    gate: str
    drain: str
    source: str
    nf: int = 1
    l: float = 0.15
    shorted: bool = False
    drains: str = "plate"


@dataclass
class Column:
    n: Device = None
    p: Device = None


@dataclass
class Terminal:
    net: str
    x: int
    y: int
    row: str
    box: db.Box = None
    layer: str = "met1"


@dataclass
class Cell:
    drawing: Drawing
    terminals: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    straps: dict = field(default_factory=dict)


def via_stack(drawing, x, y, bottom):
    """Cuts from met1, met2 or met3 (bottom) up to a met3 landing, centred on (x, y)."""
    if bottom == "met1":
        half = PAD1 // 2
        drawing.box("met1", x - half, y - half, x + half, y + half)
        drawing.cuts("via", db.Box(x - half, y - half, x + half, y + half), "via.5a")
    if bottom in ("met1", "met2"):
        half = PAD2 // 2
        pad = drawing.box("met2", x - half, y - half, x + half, y + half)
        drawing.cuts("via2", pad, "via2.5")
    half = STRAP // 2
    drawing.box("met3", x - half, y - half, x + half, y + half)


def place_device(drawing, device, name, x, y, mirror):
    mos = devices.draw(drawing.layout, device.kind, device.w, device.l, device.nf,
                       name=name, pins=False, well=False, shorted=device.shorted, drains=device.drains)
    trans = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
    drawing.cell.insert(db.CellInstArray(mos.cell.cell_index(), trans))
    return mos, trans


def build(layout, name, columns, ports, probes=()):
    """Draws the columns, wires every net and labels the ports given by name.

    Nets named in probes get a text label but no pin, so that a bench can
    reach them in the extracted netlist.
    """
    drawing = Drawing(layout, name)
    cell = Cell(drawing)

    n_devices = [c.n for c in columns if c.n]
    p_devices = [c.p for c in columns if c.p]
    n_tallest = max((to_dbu(d.w) // d.nf for d in n_devices), default=0)
    p_tallest = max((to_dbu(d.w) // d.nf for d in p_devices), default=0)

    reaches = [devices.reach(length) for length in {d.l for d in n_devices + p_devices}]
    bar_reach = max(reach for reach, _ in reaches)
    source_reach = max(reach for _, reach in reaches)

    # a net whose terminals stand at more than one x needs a track, and the
    # band height follows from the tracks, so they come first
    rows = _left_edge({net: (low, high) for net, (low, high) in _spans(columns).items()
                       if low != high and net not in RAILS.values()})
    band_bottom = n_tallest + bar_reach + GAP
    band_top = band_bottom + (max(rows.values()) + 1 if rows else 0) * TRACK_PITCH
    nring_inner_bottom = band_top + GAP + RING
    p_origin = nring_inner_bottom + GAP + p_tallest + bar_reach
    nring_inner_top = p_origin + source_reach + GAP
    for net, row in rows.items():
        cell.tracks[net] = band_bottom + row * TRACK_PITCH + TRACK // 2

    # rail sides that a gate can be tied to, from each row
    cell.rails = {
        ("nfet", "vdd"): nring_inner_bottom - RING // 2,
        ("pfet", "vdd"): nring_inner_top + RING // 2,
        ("nfet", "vss"): -source_reach - GAP - RING // 2,
        ("pfet", "vss"): nring_inner_top + RING + _nwell_reach() + RING // 2,
    }

    # columns
    x = 0
    right_edges = []
    for number, column in enumerate(columns):
        x = _place_column(cell, column, number, x, p_origin)
        right_edges.append(x)
        x += GAP

    # rings
    left = min(t.x for t in cell.terminals) - SLOT
    right = max(right_edges) + GAP
    if p_devices:
        inner = db.Box(left, nring_inner_bottom, right, nring_inner_top)
        guardring.draw_ring(drawing, inner, RING, "n", "vdd", pin="vdd" in ports)
        nwell_reach = _nwell_reach()
        outer_left, outer_right = left - RING - nwell_reach, right + RING + nwell_reach
        outer_top = nring_inner_top + RING + nwell_reach
    else:
        outer_left, outer_right, outer_top = left, right, band_top + GAP
    inner = db.Box(outer_left, -source_reach - GAP, outer_right, outer_top)
    guardring.draw_ring(drawing, inner, RING, "p", "vss", pin="vss" in ports)

    # rails
    for terminal in cell.terminals:
        if terminal.net in ("vss", "vdd") and terminal.row in ("nsource", "psource"):
            _rail_stub(drawing, terminal, -source_reach - GAP, nring_inner_top)

    _wire(cell, ports)
    for net in probes:
        strap = cell.straps[net]
        layer = "met2" if net in cell.tracks else "met3"
        centre = strap.center()
        drawing.label(layer, net, centre.x, centre.y)
    return cell


def _nwell_reach():
    return guardring.ring_extent("n", RING) + guardring.ring_gap("n", "p")


def _spans(columns):
    """The x span of each net's terminals, from a dry run of the placement.

    x places do not depend on the heights of the rows, so a scratch layout
    gives them before the band is sized.
    """
    scratch = Cell(Drawing(new_layout(), "scratch"))
    scratch.rails = {(kind, rail): 0 for kind in RAILS for rail in RAILS.values()}
    x = 0
    for number, column in enumerate(columns):
        x = _place_column(scratch, column, number, x, 0) + GAP
    spans = {}
    for terminal in scratch.terminals:
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    return spans


def _left_edge(spans):
    """Track row of each net: nets whose spans stay apart share a row."""
    rows = {}
    ends = []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for row, end in enumerate(ends):
            if end + PAD2 + GAP <= low:
                rows[net] = row
                ends[row] = high
                break
        else:
            rows[net] = len(ends)
            ends.append(high)
    return rows


def _split(column):
    return bool(column.n and column.p and column.n.gate != column.p.gate)


def _place_column(cell, column, number, x, p_origin):
    """Places one column from x and records its terminals; returns its right edge."""
    drawing = cell.drawing
    split = _split(column)
    device_x = x + (2 if split else 1) * SLOT + GAP
    gate_slots = {"pfet": x + SLOT // 2, "nfet": x + (SLOT if split else 0) + SLOT // 2}

    right = device_x
    sources = {}
    for device, mirror in ((column.n, False), (column.p, True)):
        if device is None:
            continue
        y = p_origin if mirror else 0
        mos, trans = place_device(drawing, device, f"{drawing.cell.name}_c{number}{device.kind[0]}",
                                  device_x, y, mirror)
        polarity = devices.polarity(device.kind)
        right = max(right, device_x + mos.diff.right)
        row = "p" if mirror else "n"

        gate_bar = trans * mos.gate_bar
        slot = gate_slots[polarity]
        drawing.box("met1", slot - PAD1 // 2, gate_bar.bottom, gate_bar.left + 5, gate_bar.top)
        cell.terminals.append(Terminal(device.gate, slot, gate_bar.center().y, row + "gate"))
        if device.gate in ("vss", "vdd"):
            cell.terminals.append(Terminal(device.gate, slot, cell.rails[(polarity, device.gate)], "ring"))

        plate = trans * mos.drain_plate
        drain_x = plate.left + 130
        drain_y = plate.top - PAD2 // 2 if not mirror else plate.bottom + PAD2 // 2
        cell.terminals.append(Terminal(device.drain, drain_x, drain_y, row + "drain",
                                       layer="met2" if device.drains == "plate" else "met3"))

        if not device.shorted:
            bar = trans * mos.source_bar
            sources[row] = (device.source, bar)
    for row, (net, bar) in sources.items():
        if net in ("vss", "vdd"):
            cell.terminals.append(Terminal(net, bar.center().x, bar.center().y, row + "source", bar))
            continue
        slot = right + GAP + SLOT // 2
        drawing.box("met1", bar.right - 5, bar.bottom, slot + PAD1 // 2, bar.top)
        cell.terminals.append(Terminal(net, slot, bar.center().y, row + "source"))
    if any(net not in ("vss", "vdd") for net, _ in sources.values()):
        right += GAP + SLOT
    return right


def _rail_stub(drawing, terminal, bottom, top):
    bar = terminal.box
    if terminal.row == "nsource":
        drawing.box("met1", bar.left, bottom, bar.right, bar.bottom + 5)
    else:
        drawing.box("met1", bar.left, bar.top - 5, bar.right, top)


def _wire(cell, ports):
    drawing = cell.drawing
    by_net = {}
    for terminal in cell.terminals:
        if terminal.net in ("vss", "vdd") and terminal.row.endswith("source"):
            continue
        key = (terminal.net, terminal.x) if terminal.net in ("vss", "vdd") else terminal.net
        by_net.setdefault(key, []).append(terminal)

    half = STRAP // 2
    spans = []
    for key, terminals in by_net.items():
        net = terminals[0].net
        for terminal in terminals:
            via_stack(drawing, terminal.x, terminal.y, terminal.layer)
        if net in cell.tracks:
            y = cell.tracks[net]
            xs = [t.x for t in terminals]
            track = drawing.box("met2", min(xs) - PAD2 // 2, y - TRACK // 2, max(xs) + PAD2 // 2, y + TRACK // 2)
            for terminal in terminals:
                low, high = sorted((terminal.y, y))
                spans.append((terminal.x, low - half, high + half, net))
                drawing.box("met3", terminal.x - half, low - half, terminal.x + half, high + half)
            # drops less than a cut pitch apart share one array, so their cuts never touch
            for low, high in _clusters(sorted({t.x for t in terminals}), PAD2 + r("via2.2")):
                span = db.Box(low - PAD2 // 2, y - TRACK // 2, high + PAD2 // 2, y + TRACK // 2)
                if span.width() - 2 * r("via2.4") < 2 * r("via2.1a") + r("via2.2"):
                    drawing.cuts("via2", span, "via2.4")
                    continue
                # drops this far apart leave a met3 gap under the space rule and cannot enclose
                # two cuts between them, so a met3 bridge over the track joins them and holds the cuts
                bridge = drawing.box("met3", low - half, y - half, high + half, y + half)
                drawing.cuts("via2", bridge, enclosure=(r("via2.5"), r("m3.4")))
            cell.straps[net] = track
            if net in ports:
                drawing.pin("met2", net, track)
        else:
            xs = {t.x for t in terminals}
            if len(xs) != 1:
                raise ValueError(f"net {net} has terminals at {sorted(xs)} and no track")
            x = terminals[0].x
            low = min(t.y for t in terminals) - half
            high = max(t.y for t in terminals) + half
            least = int(-(-tech.rule("m3.6") * 1e6 // STRAP))
            if high - low < least:
                grow = (least - (high - low) + 9) // 10 * 5
                low, high = low - grow, high + grow
            spans.append((x, low, high, net))
            strap = drawing.box("met3", x - half, low, x + half, high)
            cell.straps[net] = strap
            if net in ports and net not in ("vss", "vdd"):
                drawing.pin("met3", net, strap)
    _check_spans(spans)


def _clusters(xs, reach):
    """Runs of sorted x places whose neighbours stand closer than reach, as (first, last)."""
    runs = []
    for x in xs:
        if runs and x - runs[-1][1] < reach:
            runs[-1][1] = x
        else:
            runs.append([x, x])
    return [tuple(run) for run in runs]


def _check_spans(spans):
    """Straps of two nets must keep met3 spacing, end to end as well as side by side."""
    space = r("m3.2")
    for index, (x, low, high, net) in enumerate(spans):
        for other_x, other_low, other_high, other in spans[index + 1:]:
            if (net != other and abs(x - other_x) < STRAP + space
                    and low < other_high + space and other_low < high + space):
                raise ValueError(f"straps of {net} and {other} meet near x = {x / 1000} um")
