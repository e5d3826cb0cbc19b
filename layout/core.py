#!/usr/bin/env python3
# ============================================================================
# core.py: drawn amplifier, bias and Miller cells
# ============================================================================
import pathlib
import sys

import klayout.db as db

LAYER = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via":     (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
    "lvtn":    (125, 44),
}

LABEL = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# cut between a metal and the next one up: cut layer, cut size, half sizes (x, y) of the
# pads below and above, each large enough to stand alone
VIA = {
    "li":   ("mcon", 0.17, (0.085, 0.165), (0.145, 0.145)),
    "met1": ("via",  0.15, (0.13, 0.16),   (0.16, 0.13)),
    "met2": ("via2", 0.20, (0.185, 0.14),  (0.25, 0.25)),
    "met3": ("via3", 0.20, (0.25, 0.25),   (0.25, 0.25)),
}
METALS = ["li", "met1", "met2", "met3", "met4"]

# gate edge to diffusion edge, as the schematics' ad and pd assume
SD = 0.29

TRACK = 0.30
RISER = 0.40


# ============================================================================
# Primitives
# ============================================================================

def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYER[layer])
    left, right = sorted((nm(x1), nm(x2)))
    bottom, top = sorted((nm(y1), nm(y2)))
    cell.shapes(index).insert(db.Box(left, bottom, right, top))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(cell, layer, x1, y1, x2, y2, size, space, limit=None):
    """Centred array of square cuts inside the box. Returns the array's extent."""
    def spread(low, high):
        room, side, pitch = nm(high) - nm(low), nm(size), nm(size + space)
        count = max(1, (room - side) // pitch + 1)
        if limit:
            count = min(count, limit)
        offset = (room - side - (count - 1) * pitch) // 10 * 5
        return [nm(low) + offset + k * pitch for k in range(count)]

    xs, ys = spread(x1, x2), spread(y1, y2)
    index = cell.layout().layer(*LAYER[layer])
    for x in xs:
        for y in ys:
            cell.shapes(index).insert(db.Box(x, y, x + nm(size), y + nm(size)))
    return (xs[0] / 1000, ys[0] / 1000, (xs[-1] + nm(size)) / 1000, (ys[-1] + nm(size)) / 1000)


def label(cell, metal, x, y, text):
    index = cell.layout().layer(*LABEL[metal])
    cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def stack(cell, x, y, bottom, top):
    """Vias on one point from metal bottom up to metal top."""
    for level in range(METALS.index(bottom), METALS.index(top)):
        layer, size, below, above = VIA[METALS[level]]
        cut(cell, layer, x, y, size)
        box(cell, METALS[level], x - below[0], y - below[1], x + below[0], y + below[1])
        box(cell, METALS[level + 1], x - above[0], y - above[1], x + above[0], y + above[1])


def drop(cell, x, top, y):
    """met1 wire from a terminal down to the met2 track at y."""
    box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, top)
    stack(cell, x, y, "met1", "met2")


def rise(cell, x, bottom, y):
    """met1 wire from a terminal up to the met2 track at y."""
    box(cell, "met1", x - 0.13, bottom, x + 0.13, y + 0.16)
    stack(cell, x, y, "met1", "met2")


def track(cell, y, x1, x2):
    box(cell, "met2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def riser(cell, x, y1, y2):
    """met3 wire joining the met2 tracks at y1 and y2."""
    stack(cell, x, y1, "met2", "met3")
    stack(cell, x, y2, "met2", "met3")
    box(cell, "met3", x - RISER / 2, min(y1, y2) - 0.25, x + RISER / 2, max(y1, y2) + 0.25)


def mos(cell, x, y, w, l, kind, stub=False, mcons=3):
    """MOS with its channel at (x, y)-(x+l, y+w), poly vertical, gate contact above.

    Source left and drain right, each a met1 strip over the diffusion. With stub, the
    gate pad runs left past the source to a met1 stub that the caller extends down.
    Implants and wells are the caller's.
    """
    box(cell, "diff", x - SD, y, x + l + SD, y + w)
    if kind.endswith("lvt"):
        box(cell, "lvtn", x - 0.18, y - 0.18, x + l + 0.18, y + w + 0.18)

    # gate head 0.235 from the diffusion, which leaves room for a PMOS's implant edge between them
    head0 = y + w + 0.235
    head1 = head0 + 0.17
    if l >= 0.33:
        poly0, poly1 = x, x + l
    else:
        poly0, poly1 = x + l / 2 - 0.165, x + l / 2 + 0.165
    box(cell, "poly", x, y - 0.13, x + l, head0)
    box(cell, "poly", poly0, head0 - 0.08, poly1, head1 + 0.08)
    contact = cuts(cell, "licon", poly0 + 0.08, head0, poly1 - 0.08, head1, 0.17, 0.17)
    box(cell, "npc", contact[0] - 0.1, head0 - 0.1, contact[2] + 0.1, head1 + 0.1)
    box(cell, "li", contact[0] - 0.08, head0, contact[2] + 0.08, head1)
    pad = cuts(cell, "mcon", contact[0] - 0.08, head0, contact[2] + 0.08, head1, 0.17, 0.19, mcons)
    pad_left, pad_right = pad[0] - 0.06, pad[2] + 0.06
    if pad_right - pad_left < 0.37:
        middle = (pad_left + pad_right) / 2
        pad_left, pad_right = middle - 0.185, middle + 0.185
    stub_x = x - SD + 0.015 - 0.14 - 0.13
    if stub:
        pad_left = stub_x - 0.13
    box(cell, "met1", pad_left, head0 - 0.03, pad_right, head1 + 0.03)

    # source and drain
    ends = {}
    for name, left in (("s", x - 0.23), ("d", x + l + 0.06)):
        column = cuts(cell, "licon", left, y + 0.06, left + 0.17, y + w - 0.06, 0.17, 0.17)
        top = column[3] + 0.08
        box(cell, "li", left, min(column[1] - 0.08, top - 0.42), left + 0.17, top)
        cuts(cell, "mcon", left, y + 0.06, left + 0.17, y + w - 0.06, 0.17, 0.19)
        middle = left + 0.085
        box(cell, "met1", middle - 0.13, y, middle + 0.13, y + w)
        ends[name] = middle
    return {
        "s": ends["s"], "d": ends["d"], "bottom": y, "top": y + w, "g": stub_x,
        "pad": (pad_left, head0 - 0.03, pad_right, head1 + 0.03),
    }


def res_high_po(cell, x, y, w, l, vertical=True):
    """res_high_po with its body at (x, y), l along y (or x), heads of two licon columns.

    Returns the met1 boxes of the heads, low end first. RPM and PSDM over an array
    are the caller's.
    """
    def place(layer, u0, v0, u1, v1):
        if vertical:
            box(cell, layer, x + v0, y + u0, x + v1, y + u1)
        else:
            box(cell, layer, x + u0, y + v0, x + u1, y + v1)

    place("poly", -2.08, 0, l + 2.08, w)
    place("polyres", 0, 0, l, w)
    place("npc", -2.175, -0.095, l + 2.175, w + 0.095)
    heads = []
    for start in (-1.985, l + 0.015):
        for column in (w / 2 - 0.265, w / 2 + 0.095):
            for row in range(6):
                u = start + row * 0.36
                place("licon", u, column, u + 0.17, column + 0.17)
                place("mcon", u, column, u + 0.17, column + 0.17)
        place("li", start - 0.095, w / 2 - 0.295, start + 2.065, w / 2 + 0.295)
        place("met1", start - 0.065, w / 2 - 0.295, start + 2.035, w / 2 + 0.295)
        if vertical:
            heads.append((x + w / 2 - 0.295, y + start - 0.065, x + w / 2 + 0.295, y + start + 2.035))
        else:
            heads.append((x + start - 0.065, y + w / 2 - 0.295, x + start + 2.035, y + w / 2 + 0.295))
    return heads


def ring(cell, x1, y1, x2, y2, kind, width=0.34):
    """Tap ring on li around the box, p+ in the substrate or n+ in its own n-well (kind 'p' or 'n')."""
    sides = (
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    )
    implant = "psdm" if kind == "p" else "nsdm"
    for left, bottom, right, top in sides:
        box(cell, "tap", left, bottom, right, top)
        box(cell, "li", left, bottom, right, top)
        box(cell, implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
    margin = width / 2 - 0.085
    cuts(cell, "licon", x1 + 0.1, y1 - width + margin, x2 - 0.1, y1 - margin, 0.17, 0.17)
    cuts(cell, "licon", x1 + 0.1, y2 + margin, x2 - 0.1, y2 + width - margin, 0.17, 0.17)
    cuts(cell, "licon", x1 - width + margin, y1 + 0.1, x1 - margin, y2 - 0.1, 0.17, 0.17)
    cuts(cell, "licon", x2 + margin, y1 + 0.1, x2 + width - margin, y2 - 0.1, 0.17, 0.17)
    if kind == "n":
        box(cell, "nwell", x1 - width - 0.18, y1 - width - 0.18, x2 + width + 0.18, y2 + width + 0.18)


def mim(cell, x, y, w, l):
    """cap_mim_m3_1 with its capm at (x, y)-(x+w, y+l), met3 bottom plate and met4 top."""
    box(cell, "capm", x, y, x + w, y + l)
    box(cell, "met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
    cuts(cell, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
    box(cell, "met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)


# ============================================================================
# bias
# ============================================================================

def draw_bias(layout):
    cell = layout.create_cell("bias")
    unit_w, unit_l, pitch = 2.0, 4.0, 5.0
    res_w, res_l, res_pitch = 0.69, 23.5, 1.2

    # vertical plan, from the resistor array up
    far_x, near_x = 3.2, 3.8
    res_x, res_y = near_x + 2.48, 1.0
    res_top = res_y + 7 * res_pitch + res_w
    res_ring = (far_x - 0.53, res_y - 0.6, res_x + res_l + 2.68, res_top + 0.6)

    lower_nets = ["vss", "rs", "bias_ok", "sx", "bias_en", "enb", "en", "dead", "ib_cmp", "ib_ea", "ng", "pg"]
    lower_tracks = {net: res_ring[3] + 1.14 + k * 0.6 for k, net in enumerate(lower_nets)}
    nmos_ring_bottom = lower_tracks["pg"] + 1.14
    nmos_y = nmos_ring_bottom + 0.6
    nmos_ring_top = nmos_y + unit_w + 1.05

    upper_nets = ["ng", "pg", "bias_ok", "dead", "bias_en", "en", "enb", "vin"]
    upper_tracks = {net: nmos_ring_top + 1.14 + k * 0.6 for k, net in enumerate(upper_nets)}
    pmos_ring_bottom = upper_tracks["vin"] + 1.14
    pmos_y = pmos_ring_bottom + 0.6
    pmos_ring_top = pmos_y + unit_w + 1.05

    # A supply drop takes an mcon where it crosses its own ring, which ties the ring.
    ties = {"vss": nmos_ring_bottom - 0.17, "vin": pmos_ring_bottom - 0.17}

    def route(device, source, drain, gate, tracks):
        for end, net in (("s", source), ("d", drain)):
            if net in tracks:
                drop(cell, device[end], device["bottom"], tracks[net])
                if net in ties:
                    cut(cell, "mcon", device[end], ties[net], 0.17)
        if gate:
            drop(cell, device["g"], device["pad"][3], tracks[gate])

    def tie_gate(device, end):
        x, pad = device[end], device["pad"]
        box(cell, "met1", x - 0.13, device["top"], x + 0.13, pad[3])
        box(cell, "met1", min(x - 0.13, pad[0]), pad[1], max(x + 0.13, pad[2]), pad[3])

    # NMOS row: 1:4 pair in common centroid, the sinks around it, dummies at the ends
    row = [
        ("dummy", "vss", "vss"), ("xmcmp", "vss", "ib_cmp"),
        ("xmea1", "vss", "ib_ea"), ("xmea2", "vss", "ib_ea"),
        ("xm2a", "rs", "pg"), ("xm2b", "rs", "pg"), ("xm1", "vss", "ng"),
        ("xm2c", "rs", "pg"), ("xm2d", "rs", "pg"),
        ("xmea3", "vss", "ib_ea"), ("xmea4", "vss", "ib_ea"), ("xmx", "vss", "dead"),
        ("dummy", "vss", "vss"),
    ]
    x = 5.0
    units = []
    for name, source, drain in row:
        unit = mos(cell, x, nmos_y, unit_w, unit_l, "nfet")
        route(unit, source, drain, None, lower_tracks)
        units.append(unit)
        x += pitch
    tie_gate(units[0], "s")
    tie_gate(units[-1], "d")

    # ng gate bus, joined by the diode xm1's drain
    diode = units[6]
    box(cell, "met1", diode["d"] - 0.13, diode["top"], diode["d"] + 0.13, diode["pad"][3])
    box(cell, "met1", units[1]["pad"][0], diode["pad"][1], units[-2]["pad"][2], diode["pad"][3])

    # enable inverters, power-down clamp, bias_ok driver and the kick
    small_n = [
        ("xmi1n",  0.15, "vss", "enb",     "bias_en"),
        ("xmi2n",  0.15, "vss", "en",      "enb"),
        ("xmoffn", 0.5,  "vss", "ng",      "enb"),
        ("xmon",   0.15, "vss", "bias_ok", "dead"),
        ("xmen",   0.5,  "vss", "sx",      "en"),
        ("xms",    4.0,  "sx",  "pg",      "dead"),
    ]
    x += unit_l - pitch + 1.8
    for name, length, source, drain, gate in small_n:
        device = mos(cell, x, nmos_y, 0.42, length, "nfet", stub=True)
        route(device, source, drain, gate, lower_tracks)
        x += length + 1.2
    nmos_ring = (5.0 - SD - 0.6, nmos_ring_bottom, x - 1.2 + SD + 0.6, nmos_ring_top)

    # PMOS row: enable logic, the mirror between dummies, the dead pull-up
    small_p = [
        ("xmi1p",  0.84, "vin", "enb",     "bias_en"),
        ("xmi2p",  0.84, "vin", "en",      "enb"),
        ("xmoffp", 0.42, "vin", "pg",      "en"),
        ("xmdr",   0.42, "vin", "dead",    "en"),
        ("xmop",   0.84, "vin", "bias_ok", "dead"),
    ]
    x = 5.0
    for name, width, source, drain, gate in small_p:
        device = mos(cell, x, pmos_y, width, 0.5, "pfet", stub=True)
        route(device, source, drain, gate, upper_tracks)
        x += 0.5 + 1.2
    pmos_ring_left = 5.0 - SD + 0.015 - 0.14 - 0.26 - 0.6

    x += 1.6
    mirror = []
    for name, drain in (("dummy", "vin"), ("xm3", "ng"), ("xm4", "pg"), ("dummy", "vin")):
        unit = mos(cell, x, pmos_y, unit_w, unit_l, "pfet_lvt")
        route(unit, "vin", drain, None, upper_tracks)
        mirror.append(unit)
        x += pitch
    tie_gate(mirror[0], "s")
    tie_gate(mirror[-1], "d")

    # pg gate bus, joined by the diode xm4's drain
    diode = mirror[2]
    box(cell, "met1", diode["d"] - 0.13, diode["top"], diode["d"] + 0.13, diode["pad"][3])
    box(cell, "met1", mirror[1]["pad"][0], diode["pad"][1], diode["d"] + 0.13, diode["pad"][3])

    # xmw1 and xmw2 in series through w1, gates on ng
    x += unit_l - pitch + 2.0
    upper = mos(cell, x, pmos_y, 0.42, 20.0, "pfet_lvt", stub=True)
    lower = mos(cell, x + 21.2, pmos_y, 0.42, 20.0, "pfet_lvt")
    route(upper, "vin", None, "ng", upper_tracks)
    route(lower, None, "dead", None, upper_tracks)
    box(cell, "met1", upper["d"] - 0.13, pmos_y, lower["s"] + 0.13, pmos_y + 0.42)
    box(cell, "met1", upper["pad"][0], upper["pad"][1], lower["pad"][2], upper["pad"][3])
    pmos_ring = (pmos_ring_left, pmos_ring_bottom, x + 21.2 + 20.0 + SD + 0.6, pmos_ring_top)

    # degeneration: xr1 to xr6 from the second row down, a dummy above and below
    heads = [res_high_po(cell, res_x, res_y + k * res_pitch, res_w, res_l, vertical=False)
             for k in range(8)]
    box(cell, "rpm", res_x - 2.28, res_y - 0.2, res_x + res_l + 2.28, res_top + 0.2)
    box(cell, "psdm", *res_ring)
    for upper_row, end in ((6, 1), (5, 0), (4, 1), (3, 0), (2, 1)):
        upper_head, lower_head = heads[upper_row][end], heads[upper_row - 1][end]
        box(cell, "met1", upper_head[0], lower_head[1], upper_head[2], upper_head[3])
    for k, x_stub, net in ((6, near_x, "rs"), (1, far_x, "vss")):
        head = heads[k][0]
        box(cell, "met1", x_stub - 0.13, head[1], head[0], head[3])
        rise(cell, x_stub, head[1], lower_tracks[net])
    for head in heads[7]:
        box(cell, "li", head[0], head[1], head[2], res_ring[3])
    for head in heads[0]:
        box(cell, "li", head[0], res_ring[1], head[2], head[3])
    ring(cell, *res_ring, "p")
    cut(cell, "mcon", far_x, res_ring[3] + 0.17, 0.17)

    # guard rings and implants
    ring(cell, *nmos_ring, "p")
    box(cell, "nsdm", nmos_ring[0] + 0.125, nmos_ring[1] + 0.125, nmos_ring[2] - 0.125, nmos_ring[3] - 0.125)
    ring(cell, *pmos_ring, "n")
    box(cell, "psdm", pmos_ring[0] + 0.125, pmos_ring[1] + 0.125, pmos_ring[2] - 0.125, pmos_ring[3] - 0.125)

    # tracks, and met3 risers between the two channels
    right = max(nmos_ring[2], pmos_ring[2]) + 1.54
    risers = ["pg", "ng", "dead", "en", "enb", "bias_en", "bias_ok"]
    end = right + len(risers) * 0.8 + 0.2
    for y in lower_tracks.values():
        track(cell, y, far_x - 0.4, end)
    for y in upper_tracks.values():
        track(cell, y, pmos_ring[0], end)
    for k, net in enumerate(risers):
        riser(cell, right + 0.4 + k * 0.8, lower_tracks[net], upper_tracks[net])

    # ports and probed nets
    for net in ("vss", "rs", "bias_ok", "bias_en", "dead", "ib_cmp", "ib_ea", "ng", "pg"):
        label(cell, "met2", far_x, lower_tracks[net], net)
    label(cell, "met2", pmos_ring[0] + 0.2, upper_tracks["vin"], "vin")
    return cell


# ============================================================================
# miller
# ============================================================================

def draw_miller(layout):
    cell = layout.create_cell("miller")

    # Cc
    side = 49.85
    mim(cell, 0, 0, side, side)

    # Rz in four segments of l = 14, joined at alternate ends
    width, length, pitch = 1.0, 14.0, 1.5
    x0, y0 = 53.0, 4.0
    heads = [res_high_po(cell, x0 + k * pitch, y0, width, length) for k in range(4)]
    span = (x0 - 0.6, y0 - 2.68, x0 + 3 * pitch + width + 0.6, y0 + length + 2.68)
    box(cell, "rpm", x0 - 0.2, y0 - 2.28, x0 + 3 * pitch + width + 0.2, y0 + length + 2.28)
    box(cell, "psdm", *span)
    for first, end in ((0, 1), (1, 0), (2, 1)):
        low, high = heads[first][end], heads[first + 1][end]
        box(cell, "met1", low[0], low[1], high[2], low[1] + 0.6)
    ring(cell, *span, "p")

    # mid: Cc's bottom plate to the first segment's lower head
    mid = heads[0][0]
    mid_x, mid_y = (mid[0] + mid[2]) / 2, mid[1] + 0.4
    stack(cell, mid_x, mid_y, "met1", "met3")
    box(cell, "met3", side, mid_y - 0.25, mid_x + 0.25, mid_y + 0.25)

    # ports
    label(cell, "met4", side / 2, side / 2, "vout")
    gate = heads[3][0]
    label(cell, "met1", (gate[0] + gate[2]) / 2, gate[1] + 0.3, "gate")
    return cell


# ============================================================================
# Output
# ============================================================================

# one drawing function a cell, and the amplifier's draw_ea joins this list
CELLS = [draw_bias, draw_miller]


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    out.mkdir(parents=True, exist_ok=True)
    for draw in CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(str(out / f"{cell.name}.gds"))


if __name__ == "__main__":
    main()
