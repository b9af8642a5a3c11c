"""The 7-bit array drawn on unit cells that carry their own inverters, with a buffer for each bit's control."""

import math

import klayout.db as db

from shimtile import place, route
from shimtile.blocks.cdac7 import drop_onto_plate, labels, landing
from shimtile.cells import cmos, guardring, tgate, unitinv
from shimtile.cells.site import snap
from shimtile.cells.cmos import Column, Device
from shimtile.draw import Drawing, to_dbu
from shimtile.draw import rule_dbu as r

CONTROLS = tuple(route.CONTROLS[bit] for bit in route.BITS)
INPUTS = tuple("d" + bit[1:] for bit in route.BITS)
PORTS = ("top",) + INPUTS + ("vref", "vdd", "vss")
BLOCK_PORTS = ("vin", "top", "sample") + INPUTS + ("vref", "vdd", "vss")
# room between the ring and the channel for the top wire's turn from met5 to met4
TOP_ZONE = 2400

# each buffer drives its bit's inverter gates and line at this fan-out, pfet twice the nfet
FANOUT = 4
# a line counts as gate width: about 0.04 fF per um of met1 or met2 line against about 1.7 fF per um of gate
LINE_AS_GATE = 0.025
FINGER = 2.5
CHANNEL_PITCH = 700


def name_for(w):
    return "carray7d_" + f"{w:g}".replace(".", "p")


def line_lengths(plan):
    """um of met2 line and met3 trunk of each control in the array, from the route plan."""
    lengths = {net: 0.0 for net in CONTROLS}
    for shape in plan.shapes:
        if shape.net in lengths and shape.layer == "met2":
            lengths[shape.net] += max(shape.box.width(), shape.box.height()) / 1000
    for net, heights in plan.trunks.items():
        lengths[net] += (max(heights) - min(heights)) / 1000 + 20.0
    return lengths


def buffer_sizes(plan):
    """(wn, wp, nf) of each bit's buffer, in bit order from the MSB."""
    units = {net: 0 for net in CONTROLS}
    for driver in plan.drivers.values():
        if driver.control in units:
            units[driver.control] += 1
    lengths = line_lengths(plan)
    sizes = []
    for net in CONTROLS:
        load = units[net] * (unitinv.WN + unitinv.WP) + LINE_AS_GATE * lengths[net]
        wn = max(0.42, math.ceil(load / FANOUT / 3 / 0.01) * 0.01)
        nf = max(1, math.ceil(2 * wn / FINGER))
        wn = max(wn, 0.42 * nf)
        wn = math.ceil(wn / nf / 0.005) * 0.005 * nf
        sizes.append((round(wn, 3), round(2 * wn, 3), nf))
    return sizes


def switch_columns(point):
    """The sampling switch with its buffer and dummies at a sizing point, as cdac7_strip draws it."""
    return tgate.columns(w=point["switch_w_um"], nf=point["switch_nf"], finger=point["finger_um"],
                         stage=point["stage_um"], pass_gate=point["pass_gate_um"], flavour="lvt",
                         dummy=tuple(point["dummy_shares"]), p_length=point["p_length_um"],
                         wiring=point["switch_wiring"], driver=point["driver_ratio"], balance=point["balance"],
                         dummy_nf=point["dummy_nf"])


def buffers(layout, name, sizes, switch=None):
    """One inverter column for each bit in bit order, d = 1 pulling its control line low, after the
    sampling switch of a sizing point where one is given."""
    columns = switch_columns(switch) if switch else []
    columns += [Column(n=Device("nfet", wn, gate=d, drain=c, source="vss", nf=nf),
                       p=Device("pfet", wp, gate=d, drain=c, source="vdd", nf=nf))
                for d, c, (wn, wp, nf) in zip(INPUTS, CONTROLS, sizes)]
    ports = INPUTS + CONTROLS + ("vdd", "vss") + (tgate.PORTS[:3] if switch else ())
    return cmos.build(layout, name, columns, ports, probes=tgate.PROBES if switch else ())


def _units(drawing, layout, plan, w):
    g = plan.grid
    cells = {}
    for site in place.sites():
        row = site[1]
        driver = plan.drivers[site]
        gate = route.TIED if driver.control == route.TIED else plan.lines[(row, driver.control)]
        key = (plan.mirrored[row], gate, driver.output)
        if key not in cells:
            name = drawing.cell.name + unitinv.name_for(w, *key)[len("unitinv"):]
            cells[key] = unitinv.draw(layout, w, name, mirrored=key[0], gate=gate, output=key[2], pins=False)
        drawing.place(cells[key].cell, *g.origin(site))


def _rails(drawing, plan, left, right, strap_x):
    """vss rails out to the guard ring on both sides; vref rails out to a met2 strap on the right."""
    g = plan.grid
    frame = unitinv.frame(g)
    edge = place.RING * g.pitch_x + g.pitch_x // 2
    half = unitinv.RAIL // 2
    vref = []
    for boundary in range(2 * place.RING + 2):
        y = frame.bottom + (boundary - place.RING) * g.pitch_y
        if boundary % 2 == 0:
            drawing.box("met1", left, y - half, -edge, y + half)
            drawing.box("met1", edge, y - half, right, y + half)
        else:
            vref.append(y)
            cut = r("via.1a") // 2
            pad = cut + r("via.5a")
            drawing.box("met1", edge, y - half, strap_x + pad, y + half)
            drawing.box("via", strap_x - cut, y - cut, strap_x + cut, y + cut)
    return vref


def _bottom_ties(drawing, plan):
    """The dummies of the lowest row join their plates, on vss, to the vss rail below them."""
    g = plan.grid
    frame = unitinv.frame(g)
    _, x_drain = unitinv.columns()
    cut = r("via.1a") // 2
    pad_x, pad_y = cut + r("m2.4"), cut + r("m2.5")
    row = -place.RING
    rail = frame.bottom + row * g.pitch_y
    landing = frame.bottom + frame.landing + row * g.pitch_y
    for (i, j), unit in plan.units.items():
        if j != row or unit.plate != route.VSS:
            continue
        x = i * g.pitch_x + x_drain
        drawing.box("met2", x - pad_x, rail - pad_y, x + pad_x, landing)
        drawing.box("via", x - cut, rail - cut, x + cut, rail + cut)


def draw(layout, w, name=None, switch=None):
    """carray7d of w um unit cells: the array, its trunks and vref strap inside a p+ ring, and the
    bit buffers below it, wired across a channel of met2 rows.

    With switch, a sizing point, the sampling switch and its buffer stand at the left end of the
    buffers' row, and top runs to it, so the cell is the whole DAC with the ports of cdac7.
    """
    placed = place.placement()
    plan = route.route_driven(placed, w)
    g = plan.grid
    drawing = Drawing(layout, name or name_for(w))
    _units(drawing, layout, plan, w)
    for shape in plan.shapes:
        box = shape.box
        drawing.box(shape.layer, box.left, box.bottom, box.right, box.top)
    _bottom_ties(drawing, plan)

    # vref strap right of the array, trunks left of it
    edge = place.RING * g.pitch_x + g.pitch_x // 2
    strap_x = edge + r("m1.2") + 300
    trunks = route.trunk_places(g)
    strap = r("via2.1a") + 2 * r("m3.4")
    extent = drawing.bbox()
    space = 300
    width = to_dbu(guardring.least_width())
    left = min(trunks.values()) - strap // 2 - space
    right = strap_x + 300 + space
    inner = db.Box(left, extent.bottom - space, right, extent.top + space)
    vref = _rails(drawing, plan, left - width // 2, right + width // 2, strap_x)
    ring = guardring.draw_ring(drawing, inner, width, "p", "vss")
    # the lowest rail's tap sits closer to the ring than psdm.1, so the implant fills the gap
    lowest_rail = unitinv.frame(g).bottom - place.RING * g.pitch_y
    drawing.box("psdm", inner.left, inner.bottom, inner.right, lowest_rail)
    ring_bottom = ring.bottom - guardring.ring_extent("p", width)

    # buffers below the channel
    sizes = buffer_sizes(plan)
    buffer_cell = buffers(layout, f"{drawing.cell.name}_{'edge' if switch else 'buffers'}", sizes, switch)
    body = buffer_cell.drawing.cell
    box = body.bbox()
    channel_top = ring_bottom - 600 - (TOP_ZONE if switch else 0)
    channel_bottom = channel_top - len(CONTROLS) * CHANNEL_PITCH
    offset = (snap(-box.center().x), snap(channel_bottom - 600 - box.top))
    drawing.place(body, *offset)

    # channel: a met2 row for each control from its buffer's strap to its trunk
    cut = r("via2.1a") // 2
    pad2 = (cut + r("via2.4"), cut + r("via2.5"))
    pad3 = cut + r("m3.4")
    for index, net in enumerate(CONTROLS):
        y = channel_top - index * CHANNEL_PITCH - CHANNEL_PITCH // 2
        source = buffer_cell.straps[net].moved(*offset)
        x_drop, x_trunk = snap(source.center().x), trunks[net]
        drawing.box("met2", x_trunk - pad2[0], y - r("m2.1") // 2 - 30, x_drop + pad2[0], y + r("m2.1") // 2 + 30)
        for x in (x_trunk, x_drop):
            drawing.box("via2", x - cut, y - cut, x + cut, y + cut)
            drawing.box("met2", x - pad2[0], y - pad2[1], x + pad2[0], y + pad2[1])
        trunk = drawing.box("met3", x_trunk - pad3, y - pad3, x_trunk + pad3, max(plan.trunks[net]) + pad3 + 30)
        drawing.label("met3", net, x_trunk, trunk.top - pad3)
        drawing.box("met3", source.left, source.top - pad3, source.right, y + pad3)
        drawing.box("met3", x_drop - pad3, y - pad3, x_drop + pad3, y + pad3)

    # vref strap down to its port below the ring
    half = r("via.1a") // 2 + r("m2.4")
    low = channel_top - CHANNEL_PITCH // 2
    vref_strap = drawing.box("met2", strap_x - half - 60, low, strap_x + half + 60, max(vref) + half + 40)

    # the buffers' p+ ring joined to the guard ring across the channel
    tie = 500
    buffer_box = box.moved(*offset)
    reach = r("psd.5a") + to_dbu(0.41) // 2
    for x in (buffer_box.left + reach, buffer_box.right - reach):
        drawing.box("met1", x - tie // 2, buffer_box.top - reach, x + tie // 2, ring_bottom + width // 2)

    # ports
    found = labels(layout, body)
    for net in INPUTS + ("vdd",) + (("vin", "sample") if switch else ()):
        layer, _, pin_box = found[net]
        drawing.pin(layer, net, pin_box.moved(*offset))
    drawing.pin("met2", "vref", db.Box(vref_strap.left, low, vref_strap.right, low + 400))
    if switch:
        drawing.pin("met4", "top", _wire_top(drawing, plan, buffer_cell, offset, ring_bottom - 600 - TOP_ZONE // 2))
    else:
        drawing.pin("met4", "top", plan.top)
    drawing.plan = plan
    drawing.sizes = sizes
    return drawing


def _wire_top(drawing, plan, edge_cell, offset, turn):
    """top from a cover of the lowest core row, over the dummy ring on met5, to the switch's dummy.

    The vss dummies close a met4 ring around the top mesh, so top leaves the cover by via4 and
    crosses the ring row and the guard ring on met5. It turns to met4 at the height turn, runs
    along above the channel and down across it, and lands on met3 on the drain plate of the
    switch's pfet dummy farthest from the buffers. Returns the cover.
    """
    g = plan.grid
    plate = landing(drawing.layout, edge_cell).moved(*offset)
    x_land = snap(plate.center().x)
    row = -place.CORE
    sites = [site for site, unit in plan.units.items() if site[1] == row and unit.capm == route.TOP]
    site = min(sites, key=lambda site: abs(site[0] * g.pitch_x - x_land))
    cover = plan.site_box(site, g.cover)
    x = snap(cover.center().x)
    centre = site[1] * g.pitch_y + g.centre_y

    # down over the ring on met5
    cut, half = r("via4.1"), r("m5.1") // 2
    drawing.box("via4", x - cut // 2, centre - cut // 2, x + cut // 2, centre + cut // 2)
    drawing.box("met5", x - half, turn - half, x + half, centre + half)
    drawing.box("via4", x - cut // 2, turn - cut // 2, x + cut // 2, turn + cut // 2)
    pad = cut // 2 + r("via4.4")
    drawing.box("met4", x - pad, turn - pad, x + pad, turn + pad)

    # along and down on met4, then onto the plate on met3
    width = 2 * r("m4.1")
    drawing.box("met4", min(x, x_land) - width // 2, turn - width // 2, max(x, x_land) + width // 2, turn + width // 2)
    above = offset[1] + edge_cell.drawing.cell.bbox().top + 600
    drawing.box("met4", x_land - width // 2, above - width // 2, x_land + width // 2, turn + width // 2)
    drop_onto_plate(drawing, x_land, above, plate)
    return cover
