#!/usr/bin/env python3
# ============================================================================
# minroc_core.py   Draws the MINROC core for sky130A
# ============================================================================
"""Write the minroc_core layout (GDS) with klayout.db.

Devices keep their wiring on li, met1 and met2 inside their own cell and offer
each net as a horizontal met2 line. The op-amp is wired by a small channel
router. The comparator and the core place their parts by hand and draw every
net explicitly, dropping from the lines on met3 columns to met4 straps.
"""

import argparse
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers (sky130A GDS numbers)
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "met3txt": (70, 5),
    "met3pin": (70, 16),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "rpm":     (86, 20),
    "lvtn":    (125, 44),
}

# ----------------------------------------------------------------------------
# Rules used by the generators, nm
# ----------------------------------------------------------------------------
GRID         = 5
CONTACT      = 170     # licon and mcon
LICON_PITCH  = 340
MCON_PITCH   = 360
STRIP        = 290     # source and drain strip between gates
ENDCAP       = 130     # poly past diffusion
HEAD_GAP     = 250     # diffusion to gate head, keeps head li clear of strip li
HEAD         = 330     # gate head height
MET1_STRIP   = 260     # met1 over a strip, wide enough for via1
VIA1         = 150
VIA2         = 200
VIA3         = 200
LINE         = 300     # met2 net line
LINE_PITCH   = 600
COLUMN       = 400     # met3 drop and spine, encloses via2 and via3 by 0.1 um
COLUMN_PITCH = 700
TRACK        = 340     # met4 channel track
TRACK_PITCH  = 700
SPINE_PITCH  = 1400    # wide, to keep the ramps and outputs apart over the core's height
TAP_HEIGHT   = 340
WIDEN_STEP   = 50      # a row's growth on each side while its drop columns do not fit
IMPLANT      = 125     # nsdm and psdm past diffusion
WELL         = 180     # nwell past diffusion and tap
VT_MARGIN    = 180     # lvtn past diffusion
ITEM_GAP     = 1500    # between neighbours in a row, clears nwell.2a
CAP_CLEAR    = 1400    # capm to unrelated met3 (Magic capm.11, 1.34 um)


def nm(value_um):
    """Micrometres to grid-snapped database units."""
    return int(round(value_um * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

class Part:
    """One cell with its footprint and the pins it offers to the router."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []          # (net, kind, x, y): kind "line" (met2) or "stub" (met3 end)
        self.box = db.Box()

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        box = db.Box(x0, y0, x1, y1)
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def square(self, layer, xc, yc, size):
        half = size // 2
        return self.rect(layer, xc - half, yc - half, xc + half, yc + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.Text(text, snap(x), snap(y)))

    def column_positions(self, start, stop, pitch, size, margin):
        """Centres of a row of cuts that fits between start and stop."""
        span = stop - start - 2 * margin
        count = max(1, (span - size) // pitch + 1)
        used = (count - 1) * pitch
        first = snap(start + (stop - start - used) / 2)
        return [first + i * pitch for i in range(count)]

    def grow(self, box):
        self.box = self.box + box


def body_tap(part, x0, x1, yc, implant):
    """A horizontal tap strip with li, met1 and via1s; returns the via1 centres."""
    part.rect("tap", x0, yc - TAP_HEIGHT // 2, x1, yc + TAP_HEIGHT // 2)
    part.rect(implant, x0 - IMPLANT, yc - TAP_HEIGHT // 2 - IMPLANT, x1 + IMPLANT, yc + TAP_HEIGHT // 2 + IMPLANT)
    xs = part.column_positions(x0, x1, LICON_PITCH, CONTACT, 120)
    for x in xs:
        part.square("licon", x, yc, CONTACT)
    li_x0 = xs[0] - CONTACT // 2 - 80
    li_x1 = xs[-1] + CONTACT // 2 + 80
    part.rect("li", li_x0, yc - CONTACT // 2, li_x1, yc + CONTACT // 2)
    ms = part.column_positions(li_x0, li_x1, MCON_PITCH, CONTACT, 0)
    for x in ms:
        part.square("mcon", x, yc, CONTACT)
    part.rect("met1", ms[0] - CONTACT // 2 - 85, yc - 145, ms[-1] + CONTACT // 2 + 85, yc + 145)
    vias = part.column_positions(ms[0], ms[-1], 700, VIA1, 0)
    for x in vias:
        part.square("via1", x, yc, VIA1)
    return vias


# ----------------------------------------------------------------------------
# MOS generator
# ----------------------------------------------------------------------------

def mos(layout, name, kind, width, length, gates, strips, body, lvt=False, bottom=()):
    """A row of fingers with shared strips.

    gates: the gate net of each finger. strips: the net of each diffusion strip,
    one more than gates. Gate nets in bottom take their heads below the row.
    """
    assert len(strips) == len(gates) + 1
    part = Part(layout, name)
    w = nm(width)
    l = nm(length)
    pitch = l + STRIP
    fingers = len(gates)
    diff_x1 = fingers * pitch + STRIP

    # diffusion and gates
    part.rect("diff", 0, 0, diff_x1, w)
    top_nets = [n for n in dict.fromkeys(gates) if n not in bottom]
    bottom_nets = [n for n in dict.fromkeys(gates) if n in bottom]
    head_w = max(l, 270)

    # strip nets sit on lines over the diffusion when it is tall enough,
    # otherwise on lines below it
    strip_nets = list(dict.fromkeys(strips))
    over = w - 600 >= (len(strip_nets) - 1) * 450
    if bottom_nets:
        assert over, f"{name}: bottom gates need strip lines over the diffusion"
    lines = {}
    if over:
        step = (w - 2 * 300) // max(1, len(strip_nets) - 1) if len(strip_nets) > 1 else 0
        for i, net in enumerate(strip_nets):
            lines[("sd", net)] = snap(300 + i * step) if len(strip_nets) > 1 else snap(w / 2)
        low = -ENDCAP
    else:
        for i, net in enumerate(strip_nets):
            lines[("sd", net)] = -450 - i * LINE_PITCH
        low = -450 - (len(strip_nets) - 1) * LINE_PITCH - LINE // 2
    top_head = w + HEAD_GAP
    for i, net in enumerate(top_nets):
        lines[("gate", net)] = top_head + HEAD + 400 + i * LINE_PITCH
    bottom_head = -HEAD_GAP - HEAD
    for i, net in enumerate(bottom_nets):
        lines[("gate", net)] = bottom_head - 400 - i * LINE_PITCH
    if bottom_nets:
        low = lines[("gate", bottom_nets[-1])] - LINE // 2

    via1_x = {key: [] for key in lines}

    # strips: licon, li, mcon, met1, via1 to the strip's line
    for j, net in enumerate(strips):
        xc = j * pitch + STRIP // 2
        ys = part.column_positions(0, w, LICON_PITCH, CONTACT, 60)
        for y in ys:
            part.square("licon", xc, y, CONTACT)
        li_y0 = ys[0] - CONTACT // 2 - 80
        li_y1 = ys[-1] + CONTACT // 2 + 80
        part.rect("li", xc - CONTACT // 2, li_y0, xc + CONTACT // 2, li_y1)
        ms = part.column_positions(li_y0, li_y1, MCON_PITCH, CONTACT, 0)
        for y in ms:
            part.square("mcon", xc, y, CONTACT)
        m1_y0 = ms[0] - CONTACT // 2 - 60
        m1_y1 = ms[-1] + CONTACT // 2 + 60
        line_y = lines[("sd", net)]
        m1_y0 = min(m1_y0, line_y - VIA1 // 2 - 85)
        m1_y1 = max(m1_y1, line_y + VIA1 // 2 + 85)
        part.rect("met1", xc - MET1_STRIP // 2, m1_y0, xc + MET1_STRIP // 2, m1_y1)
        part.square("via1", xc, line_y, VIA1)
        via1_x[("sd", net)].append(xc)

    # gates and heads
    npc_top = []
    npc_bottom = []
    for i, net in enumerate(gates):
        gx = STRIP + i * pitch
        gc = gx + l // 2
        if net in bottom:
            head_y0 = bottom_head
            part.rect("poly", gx, head_y0 + HEAD, gx + l, w + ENDCAP)
        else:
            head_y0 = top_head
            part.rect("poly", gx, -ENDCAP, gx + l, head_y0)
        part.rect("poly", gc - head_w // 2, head_y0, gc + head_w // 2, head_y0 + HEAD)
        cy = head_y0 + HEAD // 2
        part.square("licon", gc, cy, CONTACT)
        part.rect("li", gc - CONTACT // 2, cy - 175, gc + CONTACT // 2, cy + 175)
        part.square("mcon", gc, cy, CONTACT)
        line_y = lines[("gate", net)]
        m1_y0 = min(cy - CONTACT // 2 - 60, line_y - VIA1 // 2 - 85)
        m1_y1 = max(cy + CONTACT // 2 + 60, line_y + VIA1 // 2 + 85)
        part.rect("met1", gc - MET1_STRIP // 2, m1_y0, gc + MET1_STRIP // 2, m1_y1)
        part.square("via1", gc, line_y, VIA1)
        via1_x[("gate", net)].append(gc)
        (npc_bottom if net in bottom else npc_top).append((gc, cy))
    for heads in (npc_top, npc_bottom):
        if heads:
            xs = [h[0] for h in heads]
            cy = heads[0][1]
            part.rect("npc", min(xs) - CONTACT // 2 - 100, cy - CONTACT // 2 - 100,
                      max(xs) + CONTACT // 2 + 100, cy + CONTACT // 2 + 100)

    # body tap below everything
    tap_yc = low - 700 - TAP_HEIGHT // 2
    tap_x0, tap_x1 = -200, diff_x1 + 200
    lines[("body", body)] = tap_yc
    via1_x[("body", body)] = body_tap(part, tap_x0, tap_x1, tap_yc, "psdm" if kind == "n" else "nsdm")

    # implant, well and threshold
    part.rect("nsdm" if kind == "n" else "psdm", -IMPLANT, -IMPLANT, diff_x1 + IMPLANT, w + IMPLANT)
    if kind == "p":
        part.rect("nwell", tap_x0 - WELL, tap_yc - TAP_HEIGHT // 2 - WELL, tap_x1 + WELL, w + WELL)
    if lvt:
        part.rect("lvtn", -VT_MARGIN, -VT_MARGIN, diff_x1 + VT_MARGIN, w + VT_MARGIN)

    finish_lines(part, lines, via1_x, tap_x0 - 300, tap_x1 + 300)
    return part


def drop_columns(keys, via1_x, x0, x1):
    """One column a line, clear of its vias and of the other columns; None if they do not fit."""
    taken = []
    for key in keys:
        busy = via1_x.get(key, [])
        x = x0 + 400
        while x < x1 - 400:
            if all(abs(x - b) >= 300 for b in busy) and all(abs(x - t) >= COLUMN_PITCH for t in taken):
                break
            x += 50
        else:
            return None
        taken.append(x)
    return taken


def finish_lines(part, lines, via1_x, x0, x1):
    """Draw the met2 lines and give each one a drop column clear of its vias."""
    keys = sorted(lines, key=lambda k: lines[k])
    width_needed = (len(keys) + 1) * COLUMN_PITCH
    if x1 - x0 < width_needed:
        extra = (width_needed - (x1 - x0)) // 2 + GRID
        x0 -= snap(extra)
        x1 += snap(extra)

    # a short row may need to grow on each side before its columns fit
    for _ in range(2 * COLUMN_PITCH // WIDEN_STEP):
        columns = drop_columns(keys, via1_x, x0, x1)
        if columns:
            break
        x0 -= WIDEN_STEP
        x1 += WIDEN_STEP
    else:
        raise RuntimeError(f"{part.cell.name}: no drop columns for its lines")

    for key, x in zip(keys, columns):
        y = lines[key]
        ends = via1_x.get(key, []) + [x]
        part.rect("met2", min(ends) - 250, y - LINE // 2, max(ends) + 250, y + LINE // 2)
        part.pins.append((key[1], "line", x, y))
    bbox = part.cell.bbox()
    part.box = db.Box(min(bbox.left, x0) - 100, bbox.bottom - 200, max(bbox.right, x1) + 100, bbox.top + 200)


# ----------------------------------------------------------------------------
# Poly resistor (res_high_po, 0.69 um)
# ----------------------------------------------------------------------------

def resistor(layout, name, length, end_a, end_b, body):
    """A straight res_high_po of width 0.69 um, lying along x."""
    part = Part(layout, name)
    w = 690
    body_l = nm(length)
    slot = 2000
    x0 = 0
    x1 = body_l + 2 * (slot + 80)
    part.rect("poly", x0, 0, x1, w)
    part.rect("polyres", slot + 80, 0, slot + 80 + body_l, w)
    part.rect("rpm", x0 - 200, -290, x1 + 200, w + 290)
    part.rect("npc", x0 - 95, -95, x1 + 95, w + 95)
    part.rect("psdm", x0 - 325, -415, x1 + 325, w + 415)
    lines = {("sd", end_a): -1200, ("sd", end_b): -1200 - LINE_PITCH}
    via1_x = {key: [] for key in lines}
    for key, sx in ((("sd", end_a), 80), (("sd", end_b), x1 - 80 - slot)):
        part.rect("licon", sx, w // 2 - 95, sx + slot, w // 2 + 95)
        part.rect("li", sx - 80, 0, sx + slot + 80, w)
        for x in part.column_positions(sx, sx + slot, MCON_PITCH, CONTACT, 0):
            for y in (w // 2 - 180, w // 2 + 180):
                part.square("mcon", x, y, CONTACT)
        line_y = lines[key]
        part.rect("met1", sx - 50, line_y - 160, sx + slot + 50, w - 50)
        for x in (sx + 300, sx + slot - 300):
            part.square("via1", x, line_y, VIA1)
            via1_x[key].append(x)

    # substrate tap for the body terminal
    tap_yc = -1200 - 2 * LINE_PITCH - 500
    lines[("body", body)] = tap_yc
    via1_x[("body", body)] = body_tap(part, 0, x1, tap_yc, "psdm")
    finish_lines(part, lines, via1_x, -300, x1 + 300)
    return part


# ----------------------------------------------------------------------------
# MIM capacitor (cap_mim_m3_1)
# ----------------------------------------------------------------------------

def capacitor(layout, name, width, length, top, bottom):
    """A cap_mim_m3_1 with both plates brought out upwards on met3."""
    part = Part(layout, name)
    w = nm(width)
    l = nm(length)
    part.rect("capm", 0, 0, w, l)

    # bottom plate, grown upwards so that its column leaves it clear of capm
    part.rect("met3", -200, -200, w + 200, l + CAP_CLEAR)
    part.pins.append((bottom, "stub", 400, l + CAP_CLEAR))

    # top plate
    xs = part.column_positions(0, w, 400, VIA3, 415)
    ys = part.column_positions(0, l, 400, VIA3, 415)
    for x in xs:
        for y in ys:
            part.square("via3", x, y, VIA3)
    part.rect("met4", 195, 195, w - 195, l - 195)

    # top plate out through a met4 tab, down to a met3 pad past the plate
    tab_x0 = w - 195 - 600
    pad_y0 = l + CAP_CLEAR + 400
    tab_y1 = pad_y0 + 800
    part.rect("met4", tab_x0, l - 800, w - 195, tab_y1)
    pad_x = tab_x0 + 300
    part.rect("met3", pad_x - COLUMN // 2, pad_y0, pad_x + COLUMN // 2, tab_y1)
    part.square("via3", pad_x, pad_y0 + 400, VIA3)
    part.pins.append((top, "stub", pad_x, pad_y0 + 400))
    part.box = db.Box(-200 - CAP_CLEAR, -200 - CAP_CLEAR, w + 200 + CAP_CLEAR, tab_y1 + 200)
    return part


# ----------------------------------------------------------------------------
# Channel router for the op-amp
# ----------------------------------------------------------------------------

class Block:
    """Rows of parts wired through met4 channels between the rows.

    Channel r lies above row r. A net found only in rows r and r + 1 stays in
    channel r: row r drops up into it and row r + 1 drops down. Every other
    net drops up into the channel above its row, and nets in more than one
    channel, and the block's ports, get a met3 spine on the left. Port spines
    end at the top edge, where the parent picks them up as stubs.
    """

    def __init__(self, layout, name, ports, spine_order=()):
        self.layout = layout
        self.part = Part(layout, name)
        self.ports = list(ports)
        self.spine_order = list(spine_order)
        self.rows = []

    def row(self, *parts):
        self.rows.append([(p, False) for p in parts])

    def row_mirrored(self, *items):
        self.rows.append(list(items))

    def plan_channels(self):
        """Rows of each net, and the channel of each net that two neighbouring rows share."""
        rows_of = {}
        stub_rows = {}
        for r, row in enumerate(self.rows):
            for item, _ in row:
                for net, kind, _, _ in item.pins:
                    rows_of.setdefault(net, set()).add(r)
                    if kind == "stub":
                        stub_rows.setdefault(net, set()).add(r)
        shared = {}
        for net, rows in rows_of.items():
            low = min(rows)
            if (net not in self.ports and len(rows) == 2 and max(rows) == low + 1
                    and low + 1 not in stub_rows.get(net, set())):
                shared[net] = low
        return rows_of, shared

    def place_row(self, r, left, offsets):
        x = left + offsets[r]
        placed = []
        for item, mirror in self.rows[r]:
            placed.append((item, mirror, x))
            x += item.box.width() + ITEM_GAP
        return placed, x

    def order_tracks(self, c, shared, left, offsets):
        """Tracks of channel c, bottom first, or None if drops cross."""
        ups, downs, nets = [], [], []
        for r in (c, c + 1):
            if r >= len(self.rows):
                continue
            for item, mirror, x in self.place_row(r, left, offsets)[0]:
                box = item.box
                for net, kind, px, py in item.pins:
                    if shared.get(net, r) != c:
                        continue
                    gx = x + box.right - px if mirror else x - box.left + px
                    (ups if r == c else downs).append((net, gx))
                    if net not in nets:
                        nets.append(net)
        below = {net: set() for net in nets}
        for net_up, x_up in ups:
            for net_down, x_down in downs:
                if net_up != net_down and abs(x_up - x_down) < COLUMN_PITCH:
                    below[net_down].add(net_up)
        rank = {net: i for i, net in enumerate(self.spine_order)}
        order = []
        pending = sorted(nets, key=lambda n: rank.get(n, len(rank)))
        while pending:
            ready = [n for n in pending if below[n] <= set(order)]
            if not ready:
                return None
            order.append(ready[0])
            pending.remove(ready[0])
        return order

    def build(self):
        part = self.part
        rows_of, shared = self.plan_channels()
        channel_nets = {}
        for net, rows in rows_of.items():
            for r in rows:
                channel = shared.get(net, r)
                channel_nets.setdefault(net, set()).add(channel)
        spine_nets = list(self.ports) + [n for n in rows_of
                                         if n not in self.ports and len(channel_nets[n]) > 1]
        rank = {net: i for i, net in enumerate(self.spine_order)}
        spine_nets.sort(key=lambda n: rank.get(n, len(rank)))
        spine_x = {net: 300 + i * SPINE_PITCH for i, net in enumerate(spine_nets)}
        left = 300 + len(spine_nets) * SPINE_PITCH + 600

        # x placement, each row shifted right until its downward drops can be
        # ordered against the upward drops of the row below
        offsets = [0] * len(self.rows)
        orders = []
        for c in range(len(self.rows)):
            while True:
                order = self.order_tracks(c, shared, left, offsets)
                if order is not None:
                    break
                offsets[c + 1] += 100
                if offsets[c + 1] > 20000:
                    raise RuntimeError(f"{part.cell.name}: channel {c} has crossing drops")
            orders.append(order)
        placed_rows = [self.place_row(r, left, offsets) for r in range(len(self.rows))]

        # rows, channels and drops
        y = 0
        tracks = {}
        track_y_of = []
        row_y = []
        for r, (placed, row_right) in enumerate(placed_rows):
            row_h = max(item.box.height() for item, _, _ in placed)
            row_y.append(y)
            channel_y0 = y + row_h + 400
            order = orders[r]
            track_y_of.append({net: channel_y0 + TRACK // 2 + 200 + i * TRACK_PITCH
                               for i, net in enumerate(order)})
            y = channel_y0 + len(order) * TRACK_PITCH + 400
            part.grow(db.Box(0, 0, row_right, y))
        extent = [{net: ([spine_x[net]] if net in spine_x else []) for net in order} for order in orders]
        for r, (placed, _) in enumerate(placed_rows):
            for item, mirror, x in placed:
                box = item.box
                if mirror:
                    trans = db.Trans(db.Trans.M90, x + box.right, row_y[r] - box.bottom)
                else:
                    trans = db.Trans(x - box.left, row_y[r] - box.bottom)
                part.cell.insert(db.CellInstArray(item.cell.cell_index(), trans))
                for net, kind, px, py in item.pins:
                    point = trans * db.Point(px, py)
                    c = shared.get(net, r)
                    ty = track_y_of[c][net]
                    if kind == "line":
                        part.square("via2", point.x, point.y, VIA2)
                    low, high = sorted((point.y, ty))
                    part.rect("met3", point.x - COLUMN // 2, low - COLUMN // 2,
                              point.x + COLUMN // 2, high + COLUMN // 2)
                    extent[c][net].append(point.x)
        for c, spans in enumerate(extent):
            for net, xs in spans.items():
                ty = track_y_of[c][net]
                if len(xs) < 2:
                    raise RuntimeError(f"{part.cell.name}: {net} has one drop in channel {c}")

                # an upward and a downward drop of one net can share a column:
                # bridge close pairs on met3 and keep one via3 where they overlap
                columns = sorted(set(xs))
                last = None
                for x in columns:
                    if x == spine_x.get(net):
                        continue
                    if last is not None and x - last < COLUMN_PITCH:
                        part.rect("met3", last - COLUMN // 2, ty - COLUMN // 2, x + COLUMN // 2, ty + COLUMN // 2)
                    if last is None or x - last >= VIA3 + 200:
                        part.square("via3", x, ty, VIA3)
                        last = x
                part.rect("met4", min(xs) - COLUMN // 2, ty - TRACK // 2, max(xs) + COLUMN // 2, ty + TRACK // 2)
                tracks.setdefault(net, []).append(ty)

        # spines
        top = y + 200
        for net in spine_nets:
            ys = tracks.get(net, [])
            if not ys:
                raise RuntimeError(f"{part.cell.name}: port {net} reaches no channel")
            sx = spine_x[net]
            y1 = top if net in self.ports else max(ys) + COLUMN // 2
            part.rect("met3", sx - COLUMN // 2, min(ys) - COLUMN // 2, sx + COLUMN // 2, y1)
            for ty in ys:
                part.square("via3", sx, ty, VIA3)
            if net in self.ports:
                part.pins.append((net, "stub", sx, top))
        part.box = db.Box(0, part.box.bottom, part.box.right, top)
        return part


# ----------------------------------------------------------------------------
# Op-amp (minroc_opamp, cw=16 cl=16)
# ----------------------------------------------------------------------------

def opamp(layout):
    block = Block(layout, "minroc_core_opamp", ["inp", "inn", "out", "ib", "vdd", "vss"])

    # NMOS mirror, A B B A A B between dummies, 8 um fingers
    mirror = mos(layout, "opamp_mirror", "n", 8, 4,
                 gates=["nd", "nd", "nd", "nd", "nd", "nd", "nd", "n1"],
                 strips=["nd", "nd", "vss", "n1", "vss", "nd", "vss", "n1", "n1"],
                 body="vss")
    drive = mos(layout, "opamp_drive", "n", 8, 1, ["n1"] * 5,
                ["vss", "out", "vss", "out", "vss", "out"], body="vss")
    block.row(mirror, drive)

    # input pair, ABBA ABBA ABBA in two-finger units with a dummy at each end
    units = "ABBAABBAABBA"
    gates = ["tail"]
    strips = ["tail", "tail"]
    for unit in units:
        gate = "inp" if unit == "A" else "inn"
        drain = "n1" if unit == "A" else "nd"
        gates += [gate, gate]
        strips += [drain, "tail"]
    gates.append("tail")
    strips.append("tail")
    pair = mos(layout, "opamp_pair", "p", 10, 1.5, gates, strips, body="vdd", lvt=True, bottom=("inn",))
    block.row(pair)

    # PMOS bias, tail and load from one gate line, 12 um fingers
    order = "LTLTLBLTLT"
    gates = ["vdd"]
    strips = ["vdd", "vdd"]
    for unit in order:
        drain = {"L": "out", "T": "tail", "B": "ib"}[unit]
        gates += ["ib", "ib"]
        strips += [drain, "vdd"]
    gates.append("vdd")
    strips.append("vdd")
    bias = mos(layout, "opamp_bias", "p", 12, 1.5, gates, strips, body="vdd", lvt=True)
    block.row(bias)

    # compensation
    zero = resistor(layout, "opamp_rz", 16, "n1", "nz", "vss")
    miller = capacitor(layout, "opamp_cc", 16, 16, "nz", "out")
    block.row(zero, miller)
    return block.build()


# ----------------------------------------------------------------------------
# Placement and routing helpers
# ----------------------------------------------------------------------------

class Placed:
    """A part instance, with its pins in the parent's coordinates."""

    def __init__(self, parent, part, trans):
        parent.cell.insert(db.CellInstArray(part.cell.cell_index(), trans))
        self.box = part.box.transformed(trans)
        self.points = {}
        for net, kind, x, y in part.pins:
            self.points.setdefault(net, []).append((kind, trans * db.Point(x, y)))

    def pin(self, net):
        return self.points[net][0]


def drop(part, pin, y):
    """A met3 column from a pin to height y; a met2 line gets its via2."""
    kind, point = pin
    if kind == "line":
        part.square("via2", point.x, point.y, VIA2)
    low, high = sorted((point.y, y))
    part.rect("met3", point.x - COLUMN // 2, low - COLUMN // 2, point.x + COLUMN // 2, high + COLUMN // 2)
    return point.x


def strap(part, y, xs):
    """A met4 strap at height y over the columns at xs, with a via3 on each."""
    for x in xs:
        part.square("via3", x, y, VIA3)
    part.rect("met4", min(xs) - COLUMN // 2, y - TRACK // 2, max(xs) + COLUMN // 2, y + TRACK // 2)


def port(part, net, box):
    part.rect("met3", box.left, box.bottom, box.right, box.top)
    part.rect("met3pin", box.left, box.bottom, box.right, box.top)
    part.label("met3txt", net, box.center().x, box.center().y)


MIRROR  = db.Trans(db.Trans.M90, 0, 0)    # left for right
FLIPPED = db.Trans(db.Trans.M0, 0, 0)     # upside down
TURNED  = db.Trans(db.Trans.R180, 0, 0)   # both


def place(parent, item, x, y, align_top, turn=db.Trans()):
    """A part turned by turn, its box's left edge at x and its top (or bottom) at y."""
    box = item.box.transformed(turn)
    shift = db.Trans(x - box.left, y - (box.top if align_top else box.bottom))
    return Placed(parent, item, shift * turn)


def offset(item, net, turn=db.Trans()):
    """Distance from a part's left edge to its first pin on net, once turned."""
    box = item.box.transformed(turn)
    _, _, x, y = next(pin for pin in item.pins if pin[0] == net)
    return (turn * db.Point(x, y)).x - box.left


# ----------------------------------------------------------------------------
# Comparator (minroc_comp)
# ----------------------------------------------------------------------------
# The PMOS row lies along the port edge, with the pair at the outer end under
# its inputs, and the NMOS row below it. stage1, stage2, the mirror, the
# buffer and the output cross between the rows in one short channel. vss runs
# under the NMOS row, and the output and bias leave through the far edge.

NMOS_GAP = 500                            # NMOS parts share one substrate, so no well spacing
INVERTER_SHIFT = 2500                     # stage2 column to the first NMOS inverter's edge

def comparator(layout):
    part = Part(layout, "minroc_core_comp")

    # devices
    load = mos(layout, "comp_load", "n", 3, 1, ["mirror", "mirror"], ["mirror", "vss", "stage1"],
               body="vss", lvt=True)
    gain = mos(layout, "comp_gain", "n", 3, 1, ["stage1"], ["vss", "stage2"], body="vss", lvt=True)
    inv1_n = mos(layout, "comp_inv1_n", "n", 0.42, 0.15, ["stage2"], ["vss", "buffer"], body="vss")
    inv2_n = mos(layout, "comp_inv2_n", "n", 1, 0.15, ["buffer"], ["vss", "out"], body="vss")

    # pair in its own well tied to vdd, one finger a side about the shared
    # tail strip. Dummies would hang their junctions on stage1, the slowest
    # node, so the pair has none.
    pair = mos(layout, "comp_pair", "p", 1, 0.35, ["inp", "inn"], ["stage1", "tail", "mirror"],
               body="vdd", lvt=True)
    source = mos(layout, "comp_source", "p", 4, 1, ["ib"] * 3, ["stage2", "vdd", "stage2", "vdd"],
                 body="vdd", lvt=True)
    inv1_p = mos(layout, "comp_inv1_p", "p", 0.84, 0.15, ["stage2"], ["vdd", "buffer"], body="vdd")
    inv2_p = mos(layout, "comp_inv2_p", "p", 2, 0.15, ["buffer"], ["vdd", "out"], body="vdd")
    bias = mos(layout, "comp_bias", "p", 4, 1, ["ib"] * 8,
               ["vdd", "ib", "vdd", "tail", "vdd", "tail", "vdd", "tail", "vdd"],
               body="vdd", lvt=True)

    # NMOS row over the vss strap, gates up toward the channel. The gain
    # stage and inverters are mirrored so that their gates face the stage
    # before them.
    vss_y = 500
    row_n_top = vss_y + max(item.box.height() for item in (load, gain, inv1_n, inv2_n))
    n_load = place(part, load, 0, row_n_top, True)
    n_gain = place(part, gain, n_load.box.right + NMOS_GAP, row_n_top, True, MIRROR)
    # The inverters hang from the stage2 column, as the PMOS row does, so
    # that the columns between the rows keep their spacing when the gain
    # device's width changes.
    x = n_gain.pin("stage2")[1].x + INVERTER_SHIFT
    assert x >= n_gain.box.right + NMOS_GAP, "first inverter over the gain device"
    n_inv1 = place(part, inv1_n, x, row_n_top, True, MIRROR)
    n_inv2 = place(part, inv2_n, n_inv1.box.right + NMOS_GAP, row_n_top, True, MIRROR)

    # channel between the rows
    stage1_y, mirror_y, stage2_y, buffer_y, out_y = (row_n_top + 400 + TRACK // 2 + i * TRACK_PITCH
                                                     for i in range(5))

    # PMOS row, its bottoms level. The second-stage source sits over the gain
    # stage so that stage2 drops straight between them, and the inverter
    # pull-ups are turned over so that their gates face the channel.
    bottom = out_y + TRACK // 2 + 400
    p_pair = place(part, pair, 0, bottom, False)
    x = n_gain.pin("stage2")[1].x - offset(source, "stage2")
    assert x >= p_pair.box.right, "second-stage source over the pair"
    p_source = place(part, source, x, bottom, False)
    p_inv1 = place(part, inv1_p, p_source.box.right + ITEM_GAP, bottom, False, TURNED)
    p_inv2 = place(part, inv2_p, p_inv1.box.right + ITEM_GAP, bottom, False, FLIPPED)
    p_bias = place(part, bias, p_inv2.box.right + ITEM_GAP, bottom, False)

    # channel above the PMOS row, then the port edge
    row_p_top = max(item.box.top for item in (p_pair, p_source, p_inv1, p_inv2, p_bias))
    tail_y, ib_y, vdd_y = (row_p_top + 400 + TRACK // 2 + i * TRACK_PITCH for i in range(3))
    edge = vdd_y + TRACK // 2 + 600
    width = max(item.box.right for item in (p_bias, n_inv2))

    # stage1 and the mirror
    strap(part, stage1_y, [drop(part, p_pair.pin("stage1"), stage1_y),
                           drop(part, n_load.pin("stage1"), stage1_y),
                           drop(part, n_gain.pin("stage1"), stage1_y)])
    strap(part, mirror_y, [drop(part, p_pair.pin("mirror"), mirror_y)]
          + [drop(part, pin, mirror_y) for pin in n_load.points["mirror"]])

    # stage2 and the buffer
    strap(part, stage2_y, [drop(part, n_gain.pin("stage2"), stage2_y),
                           drop(part, p_source.pin("stage2"), stage2_y),
                           drop(part, n_inv1.pin("stage2"), stage2_y),
                           drop(part, p_inv1.pin("stage2"), stage2_y)])
    strap(part, buffer_y, [drop(part, n_inv1.pin("buffer"), buffer_y),
                           drop(part, p_inv1.pin("buffer"), buffer_y),
                           drop(part, n_inv2.pin("buffer"), buffer_y),
                           drop(part, p_inv2.pin("buffer"), buffer_y)])

    # output, on down past the end of the NMOS row to the far edge
    out_x = drop(part, p_inv2.pin("out"), COLUMN // 2)
    strap(part, out_y, [drop(part, n_inv2.pin("out"), out_y), out_x])

    # tail and bias
    strap(part, tail_y, [drop(part, pin, tail_y) for pin in p_pair.points["tail"]]
          + [drop(part, p_bias.pin("tail"), tail_y)])
    strap(part, ib_y, [drop(part, pin, ib_y) for pin in p_bias.points["ib"]]
          + [drop(part, p_source.pin("ib"), ib_y)])
    ib_x = drop(part, p_bias.pin("ib"), COLUMN // 2)

    # supplies
    # vdd leaves on the bias unit's own vdd column, clear of the integrator's
    # output column that rises beside the comparator's far end in the core
    vdd_x = p_bias.pin("vdd")[1].x
    strap(part, vdd_y, [drop(part, pin, vdd_y) for item in (p_pair, p_source, p_inv1, p_inv2, p_bias)
                        for pin in item.points["vdd"]] + [drop(part, ("stub", db.Point(vdd_x, edge - COLUMN // 2)), vdd_y)])
    vss_x = p_inv2.box.right + ITEM_GAP // 2
    strap(part, vss_y, [drop(part, pin, vss_y) for item in (n_load, n_gain, n_inv1, n_inv2)
                        for pin in item.points["vss"]] + [drop(part, ("stub", db.Point(vss_x, edge - COLUMN // 2)), vss_y)])

    # inputs straight up to the port edge
    inp_x = drop(part, p_pair.pin("inp"), edge - COLUMN // 2)
    inn_x = drop(part, p_pair.pin("inn"), edge - COLUMN // 2)

    part.pins = [("inp", "stub", inp_x, edge), ("inn", "stub", inn_x, edge),
                 ("vss", "stub", vss_x, edge), ("vdd", "stub", vdd_x, edge),
                 ("out", "stub", out_x, 0), ("ib", "stub", ib_x, 0)]
    part.box = db.Box(0, 0, width, edge)
    return part


# ----------------------------------------------------------------------------
# Core floorplan, nm from the centre line and the op-amp's top edge
# ----------------------------------------------------------------------------
# Side 1 (Cs1, its switches, comparator 1 and pin r1) is one cell left of the
# centre line, and side 2 is that cell mirrored about the line, so the two
# ramps see the same wiring. Cint, the reset switch and the op-amp sit in the
# middle. A channel of four met4 straps runs across the core above the
# op-amp and carries sum, vss, vdd and V_TH. Every net is drawn below on its
# own met3 columns and met4 straps.

PORTS = ["r1", "r2", "vref", "s1sum", "s2sum", "s1ramp", "s2ramp", "s1bot", "s2bot", "rst",
         "ib_int", "ib_c1", "ib_c2", "c1", "c2", "vdd", "vss"]

SIDE_NETS = {"r1": "r2", "c1": "c2", "ib_c1": "ib_c2",
             "s1ramp": "s2ramp", "s1sum": "s2sum", "s1bot": "s2bot"}

EDGE_X       = -63000   # core's left edge
SUM_Y        = 700      # central straps, sum lowest and V_TH highest
VSS_Y        = 1500
VDD_Y        = 2300
VTH_Y        = 3100
PORT_Y       = 4100     # comparators' port edge and the bottom of Cint and reset
ROW_TOP      = 0        # top of the switch row's boxes
STRAP_PITCH  = 800      # switch controls and plates below the row
PIN          = 400      # port pad on met3
PAD_LENGTH   = 650      # edge pad under a strap's via3, long enough for met3's minimum area


def edge_pad(part, y):
    """A met3 pad on the left edge at height y, under a strap's via3."""
    part.rect("met3", EDGE_X, y - PIN // 2, EDGE_X + PAD_LENGTH, y + PIN // 2)
    return EDGE_X + PIN // 2


# ----------------------------------------------------------------------------
# Side 1
# ----------------------------------------------------------------------------

def side(layout):
    """Side 1 with its local routes.

    Returns the cell, its ports, its columns for the central straps, and the
    right edges of its switch row and comparator.
    """
    part = Part(layout, "minroc_core_side")
    ports = {}
    straps = {"sum": [], "vss": [], "vdd": [], "vth": []}

    # comparator 1, flipped so that its ports face the channel
    comp = comparator(layout)
    comp1 = place(part, comp, EDGE_X, PORT_Y, False, FLIPPED)
    inp_x = comp1.pin("inp")[1].x

    # switch row, ramp switch mirrored so that its r1 column lies under the
    # comparator's input
    ramp = mos(layout, "sw_ramp", "n", 4, 0.15, ["s1ramp"], ["r1", "cs1t"], body="vss")
    dump = mos(layout, "sw_sum", "n", 0.84, 0.15, ["s1sum"], ["cs1t", "sum"], body="vss")
    bottom = mos(layout, "sw_bot", "n", 0.84, 0.15, ["s1bot"], ["cs1b", "vss"], body="vss")
    dummy = mos(layout, "sw_dummy", "n", 0.42, 0.15, ["s1botn"], ["cs1b", "cs1b"], body="vss")
    inv_n = mos(layout, "sw_inv_n", "n", 0.42, 0.15, ["s1bot"], ["s1botn", "vss"], body="vss")
    inv_p = mos(layout, "sw_inv_p", "p", 0.84, 0.15, ["s1bot"], ["s1botn", "vdd"], body="vdd")

    sw_ramp = place(part, ramp, inp_x - offset(ramp, "r1", MIRROR), ROW_TOP, True, MIRROR)
    sw_sum = place(part, dump, sw_ramp.box.right + ITEM_GAP, ROW_TOP, True)
    sw_bot = place(part, bottom, sw_sum.box.right + ITEM_GAP, ROW_TOP, True)
    sw_dummy = place(part, dummy, sw_bot.box.right + ITEM_GAP, ROW_TOP, True)

    # the inverter's vss column lies under the comparator's vss port, so the
    # two meet on one column
    x = comp1.pin("vss")[1].x - offset(inv_n, "vss")
    assert x >= sw_dummy.box.right + NMOS_GAP, "inverter over the dummy"
    sw_inv_n = place(part, inv_n, x, ROW_TOP, True)
    sw_inv_p = place(part, inv_p, sw_inv_n.box.right + ITEM_GAP, ROW_TOP, True)
    row = [sw_ramp, sw_sum, sw_bot, sw_dummy, sw_inv_n, sw_inv_p]

    # straps below the row, and Cs1 under them
    low = min(item.box.bottom for item in row) - 400 - TRACK // 2
    s1ramp_y, s1sum_y, s1bot_y, s1botn_y, cs1t_y, cs1b_y = (low - i * STRAP_PITCH for i in range(6))
    cap = capacitor(layout, "cap_cs", 11.03, 11.03, "cs1t", "cs1b")
    cs1 = place(part, cap, EDGE_X, cs1b_y - 600, True)

    # r1, from the ramp switch straight up to comparator 1, with the pin
    # beside the comparator's input
    drop(part, sw_ramp.pin("r1"), PORT_Y)
    r1_y = PORT_Y - 1800
    part.rect("met3", EDGE_X, r1_y - COLUMN // 2, inp_x, r1_y + COLUMN // 2)
    ports["r1"] = db.Box(EDGE_X, r1_y - PIN // 2, EDGE_X + PIN, r1_y + PIN // 2)

    # c1 and ib_c1 leave through the comparator's far edge, the core's top
    for net, pin in (("c1", "out"), ("ib_c1", "ib")):
        _, point = comp1.pin(pin)
        ports[net] = db.Box(point.x - PIN // 2, point.y - PIN, point.x + PIN // 2, point.y)

    # switch controls, each on its own strap out to the edge
    strap(part, s1ramp_y, [edge_pad(part, s1ramp_y), drop(part, sw_ramp.pin("s1ramp"), s1ramp_y)])
    strap(part, s1sum_y, [edge_pad(part, s1sum_y), drop(part, sw_sum.pin("s1sum"), s1sum_y)])
    strap(part, s1bot_y, [edge_pad(part, s1bot_y),
                          drop(part, sw_bot.pin("s1bot"), s1bot_y),
                          drop(part, sw_inv_n.pin("s1bot"), s1bot_y),
                          drop(part, sw_inv_p.pin("s1bot"), s1bot_y)])
    for net, y in (("s1ramp", s1ramp_y), ("s1sum", s1sum_y), ("s1bot", s1bot_y)):
        ports[net] = db.Box(EDGE_X, y - PIN // 2, EDGE_X + PAD_LENGTH, y + PIN // 2)

    # dummy gate from the local inverter
    strap(part, s1botn_y, [drop(part, sw_dummy.pin("s1botn"), s1botn_y),
                           drop(part, sw_inv_n.pin("s1botn"), s1botn_y),
                           drop(part, sw_inv_p.pin("s1botn"), s1botn_y)])

    # Cs1 plates
    strap(part, cs1t_y, [drop(part, sw_ramp.pin("cs1t"), cs1t_y),
                         drop(part, sw_sum.pin("cs1t"), cs1t_y),
                         drop(part, cs1.pin("cs1t"), cs1t_y)])
    strap(part, cs1b_y, [drop(part, sw_bot.pin("cs1b"), cs1b_y),
                         drop(part, sw_dummy.pin("cs1b"), cs1b_y),
                         drop(part, cs1.pin("cs1b"), cs1b_y)])

    # columns up to the central straps, which the core draws across both sides
    straps["sum"].append(drop(part, sw_sum.pin("sum"), SUM_Y))
    straps["vth"].append(drop(part, comp1.pin("inn"), VTH_Y))
    straps["vdd"].append(drop(part, comp1.pin("vdd"), VDD_Y))
    straps["vss"].append(drop(part, comp1.pin("vss"), VSS_Y))
    straps["vdd"] += [drop(part, pin, VDD_Y) for pin in sw_inv_p.points["vdd"]]
    for item in (sw_ramp, sw_sum, sw_bot, sw_dummy, sw_inv_n):
        straps["vss"] += [drop(part, pin, VSS_Y) for pin in item.points["vss"]]
    return part, ports, straps, (sw_inv_p.box.right, comp1.box.right)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def core(layout):
    top = Part(layout, "minroc_core")
    half, side_ports, side_straps, (row_right, comp_right) = side(layout)
    top.cell.insert(db.CellInstArray(half.cell.cell_index(), db.Trans()))
    top.cell.insert(db.CellInstArray(half.cell.cell_index(), MIRROR))
    straps = {net: xs + [-x for x in xs] for net, xs in side_straps.items()}
    edge_top = half.cell.bbox().top

    # integrator op-amp, centred under the channel with its ports at the top
    amp = opamp(layout)
    integrator = place(top, amp, snap(-amp.box.width() / 2), 0, True)
    assert row_right <= integrator.box.left, "switch row over the op-amp"

    # reset switch and Cint above the channel, beside the op-amp's ports.
    # Cint is flipped so that its plates come out at the bottom.
    switch = mos(layout, "sw_reset", "n", 0.42, 0.15, ["rst"], ["sum", "vth"], body="vss")
    reset = place(top, switch, integrator.pin("vss")[1].x + 1000, PORT_Y, False)
    assert comp_right + ITEM_GAP <= reset.box.left, "comparator over the reset switch"
    cap = capacitor(layout, "cap_cint", 15.66, 15.66, "sum", "vth")
    cint = place(top, cap, reset.box.right, PORT_Y, False, FLIPPED)

    # summing node
    straps["sum"] += [drop(top, integrator.pin("inn"), SUM_Y),
                      drop(top, reset.pin("sum"), SUM_Y),
                      drop(top, cint.pin("sum"), SUM_Y)]
    strap(top, SUM_Y, straps["sum"])

    # V_TH
    straps["vth"] += [drop(top, integrator.pin("out"), VTH_Y),
                      drop(top, reset.pin("vth"), VTH_Y),
                      drop(top, cint.pin("vth"), VTH_Y)]
    strap(top, VTH_Y, straps["vth"])

    # supplies
    straps["vss"] += [drop(top, integrator.pin("vss"), VSS_Y), drop(top, reset.pin("vss"), VSS_Y)]
    strap(top, VSS_Y, straps["vss"])
    straps["vdd"].append(drop(top, integrator.pin("vdd"), VDD_Y))
    strap(top, VDD_Y, straps["vdd"])

    # reset gate up to the top edge
    x = drop(top, reset.pin("rst"), edge_top - COLUMN // 2)
    port(top, "rst", db.Box(x - PIN // 2, edge_top - PIN, x + PIN // 2, edge_top))

    # op-amp's bias, reference and supplies out along its spines to the
    # bottom edge
    bottom = integrator.box.bottom
    for net, pin in (("vref", "inp"), ("ib_int", "ib"), ("vdd", "vdd"), ("vss", "vss")):
        kind, point = integrator.pin(pin)
        top.rect("met3", point.x - COLUMN // 2, bottom, point.x + COLUMN // 2, point.y)
        port(top, net, db.Box(point.x - PIN // 2, bottom, point.x + PIN // 2, bottom + PIN))

    # side ports, side 2 mirrored
    for net, box in side_ports.items():
        port(top, net, box)
        port(top, SIDE_NETS[net], db.Box(-box.right, box.bottom, -box.left, box.top))

    labels = sorted(shape.text.string for shape in top.cell.shapes(layout.layer(*LAYERS["met3txt"])).each())
    assert labels == sorted(PORTS), f"ports labelled: {labels}"
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="GDS file to write")
    args = parser.parse_args()
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main()
