#!/usr/bin/env python3
# ============================================================================
# core.py: drawn amplifier, bias and Miller cells
# ============================================================================
import collections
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

# drawing rules (um)
SD      = 0.29    # gate edge to outer diffusion edge, as the schematics' ad and pd assume
ENDCAP  = 0.13
REACH   = 0.51    # outer edge of a gate head, from the diffusion
IMPLANT = 0.125
RING    = 0.34    # tap ring side and tap strip
STRIP   = 0.26    # met1 over a contact column
TRACK   = 0.30    # met2 track
PITCH   = 0.60    # met2 track pitch
RISER   = 0.40    # met3
MARGIN  = 0.45    # device edge to the first track of a channel
GAP     = 0.70    # between islands of one group

# Dummies are kept to 1 um even beside the 4 and 8 um gates. They still give
# the outer fingers the inner ones' diffusion and poly surroundings, and full
# length would widen the long rows by a quarter.
DUMMY_L = 1.0


# ============================================================================
# Primitives
# ============================================================================

def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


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
        low, high = sorted((nm(low), nm(high)))
        room, side, pitch = high - low, nm(size), nm(size + space)
        count = max(1, (room - side) // pitch + 1)
        if limit:
            count = min(count, limit)
        offset = (room - side - (count - 1) * pitch) // 10 * 5
        return [low + offset + k * pitch for k in range(count)]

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


def hook(cell, pins, tracks, vias=None):
    """met1 from each pin (x, low, high, net) whose net has a track, down or up to it.

    vias collects the via x per (track y, net), for the tracks to span. A pin that lands
    within 0.40 of an earlier via on its track is bridged to it in met1 over the full pad
    height, because a second via there would leave the two strips closer than the met1
    spacing.
    """
    vias = collections.defaultdict(list) if vias is None else vias
    for x, low, high, net in pins:
        if net not in tracks:
            continue
        level = tracks[net]
        box(cell, "met1", x - STRIP / 2, min(low, level - 0.16), x + STRIP / 2, max(high, level + 0.16))
        near = [other for other in vias[(level, net)] if abs(other - x) < STRIP + 0.14]
        if near:
            box(cell, "met1", x, level - 0.16, near[0], level + 0.16)
        else:
            cut(cell, "via", x, level, 0.15)
            vias[(level, net)].append(x)


def track(cell, y, x1, x2):
    box(cell, "met2", x1, y - TRACK / 2, x2, y + TRACK / 2)


def riser(cell, x, *ys):
    """met3 wire with a via2 onto each met2 track it joins."""
    box(cell, "met3", x - RISER / 2, min(ys) - 0.2, x + RISER / 2, max(ys) + 0.2)
    for y in ys:
        cut(cell, "via2", x, y, 0.2)


def strap(cell, x, low, high, pad):
    """met1 from the contact column at x over to a gate pad, for diodes and dummies."""
    box(cell, "met1", x - STRIP / 2, min(low, pad[1]), x + STRIP / 2, max(high, pad[3]))
    box(cell, "met1", min(x - STRIP / 2, pad[0]), pad[1], max(x + STRIP / 2, pad[2]), pad[3])


def mos(cell, x, y, width, lengths, nets, gates, kind, up=True, stub=False):
    """Island of fingers with its diffusion from (x, y), gate heads above the channel or below.

    nets are the diffusions left to right and gates the fingers' nets. A gate of None is a
    dummy, strapped to its outer diffusion. With stub, the first head runs left past the
    island to a met1 stub that the caller takes past the channel. Returns the pins as
    (x, low, high, net), the gate pads and the right edge.
    """
    def at(depth):
        return y + width - depth if up else y + depth

    # Short gates between shared diffusions get wider diffusions so that their heads clear.
    inner = max(SD, 0.54 - min(lengths))
    strips, channels, right = [], [], x
    for index, length in enumerate(lengths):
        space = inner if index else SD
        strips.append(right + space / 2)
        channels.append(right + space)
        right += space + length
    strips.append(right + SD / 2)
    right += SD

    box(cell, "diff", x, y, right, y + width)
    implant = "nsdm" if kind.startswith("n") else "psdm"
    box(cell, implant, x - IMPLANT, y - IMPLANT, right + IMPLANT, y + width + IMPLANT)

    # source and drain columns
    pins = {"diff": [], "gate": [], "pads": [], "right": right}
    for middle, net in zip(strips, nets):
        cuts(cell, "licon", middle - 0.085, y + 0.06, middle + 0.085, y + width - 0.06, 0.17, 0.17)
        box(cell, "li", middle - 0.085, y - 0.02, middle + 0.085, y + width + 0.02)
        cuts(cell, "mcon", middle - 0.085, y + 0.06, middle + 0.085, y + width - 0.06, 0.17, 0.19)
        box(cell, "met1", middle - STRIP / 2, y, middle + STRIP / 2, y + width)
        pins["diff"].append((middle, y, y + width, net))

    # gates, each head 0.235 from the diffusion to leave room for a PMOS's implant edge
    contacts = []
    for index, (left, length, net) in enumerate(zip(channels, lengths, gates)):
        middle, half = left + length / 2, max(length, 0.33) / 2
        box(cell, "poly", left, at(width + ENDCAP), left + length, at(-0.235))
        box(cell, "poly", middle - half, at(-0.155), middle + half, at(-0.485))
        contact = cuts(cell, "licon", middle - half + 0.08, at(-0.235), middle + half - 0.08, at(-0.405), 0.17, 0.17)
        box(cell, "li", contact[0] - 0.08, contact[1], contact[2] + 0.08, contact[3])
        row = cuts(cell, "mcon", contact[0] - 0.08, contact[1], contact[2] + 0.08, contact[3], 0.17, 0.19, 3)
        grow = max(0.06, (0.37 - row[2] + row[0]) / 2)
        pad = [row[0] - grow, min(at(-0.205), at(-0.435)), row[2] + grow, max(at(-0.205), at(-0.435))]
        pin_x = middle
        if stub and index == 0:
            pin_x = x - 0.255
            pad[0] = pin_x - STRIP / 2
        box(cell, "met1", *pad)
        contacts += [contact[0], contact[2]]
        pins["pads"].append(pad)
        if net is None:
            outer = index + 1 if 0 < index == len(lengths) - 1 else index
            strap(cell, strips[outer], y, y + width, pad)
        else:
            pins["gate"].append((pin_x, pad[1], pad[3], net))
    box(cell, "npc", contacts[0] - 0.1, at(-0.135), contacts[-1] + 0.1, at(-0.505))
    if kind.endswith("lvt"):
        box(cell, "lvtn", channels[0] - 0.18, y - 0.18, channels[-1] + lengths[-1] + 0.18, y + width + 0.18)
    return pins


def chain(sequence, devices, fingers):
    """Diffusion nets, gate nets, lengths and finger width of one island.

    Each finger of the sequence is turned so that neighbours share a diffusion,
    source outward where there is a choice.
    """
    real = [name for name in sequence if name != "dummy"]

    def nets_of(index, net):
        if index == len(real):
            return [net]
        drain, _, source = devices[real[index]][:3]
        for left, right in ((source, drain), (drain, source)):
            if net in (None, left):
                rest = nets_of(index + 1, right)
                if rest:
                    return [left] + rest
        return None

    found = nets_of(0, None)
    assert found, f"no shared diffusion along {sequence}"
    nets, gates, lengths, widths, step = [found[0]], [], [], set(), 0
    for name in sequence:
        if name == "dummy":
            nets.append(nets[-1])
            gates.append(None)
            lengths.append(None)
        else:
            drain, gate, source, width, length = devices[name]
            step += 1
            nets.append(found[step])
            gates.append(gate)
            lengths.append(length)
            widths.add(round(width / fingers[name], 3))
    assert len(widths) == 1, f"fingers of unequal width in {sequence}"
    known = [length for length in lengths if length]
    lengths = [length or min(min(known), DUMMY_L) for length in lengths]
    return nets, gates, lengths, widths.pop()


def group(cell, x, y, kind, islands, devices, fingers, up=False):
    """Islands side by side from x; their pins, right edge and height."""
    pins = {"diff": [], "gate": [], "right": x, "width": 0}
    for sequence in islands:
        nets, gates, lengths, width = chain(sequence, devices, fingers)
        found = mos(cell, pins["right"], y, width, lengths, nets, gates, kind, up)
        pins["diff"] += found["diff"]
        pins["gate"] += found["gate"]
        pins["right"] = found["right"] + GAP
        pins["width"] = max(pins["width"], width)
    pins["right"] -= GAP
    return pins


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


def tap(cell, x1, y1, x2, y2, kind):
    """Substrate or well tie on li, p+ or n+ (kind 'p' or 'n')."""
    box(cell, "tap", x1, y1, x2, y2)
    box(cell, "li", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if x2 - x1 > y2 - y1:
        cuts(cell, "licon", x1 + 0.12, y1, x2 - 0.12, y2, 0.17, 0.17)
    else:
        cuts(cell, "licon", x1, y1 + 0.12, x2, y2 - 0.12, 0.17, 0.17)


def ring(cell, x1, y1, x2, y2, kind):
    """Tap ring around the box, in its own n-well for kind 'n'."""
    tap(cell, x1 - RING, y1 - RING, x2 + RING, y1, kind)
    tap(cell, x1 - RING, y2, x2 + RING, y2 + RING, kind)
    tap(cell, x1 - RING, y1, x1, y2, kind)
    tap(cell, x2, y1, x2 + RING, y2, kind)
    if kind == "n":
        box(cell, "nwell", x1 - RING - 0.18, y1 - RING - 0.18, x2 + RING + 0.18, y2 + RING + 0.18)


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
    lower_tracks = {net: res_ring[3] + 1.14 + k * PITCH for k, net in enumerate(lower_nets)}
    nmos_ring_bottom = lower_tracks["pg"] + 1.14
    nmos_y = nmos_ring_bottom + 0.6
    nmos_ring_top = nmos_y + unit_w + 1.05

    upper_nets = ["ng", "pg", "bias_ok", "dead", "bias_en", "en", "enb", "vin"]
    upper_tracks = {net: nmos_ring_top + 1.14 + k * PITCH for k, net in enumerate(upper_nets)}
    pmos_ring_bottom = upper_tracks["vin"] + 1.14
    pmos_y = pmos_ring_bottom + 0.6
    pmos_ring_top = pmos_y + unit_w + 1.05

    # A supply drop takes an mcon where it crosses its own ring, which ties the ring.
    ties = {"vss": nmos_ring_bottom - RING / 2, "vin": pmos_ring_bottom - RING / 2}

    def place(x, y, w, l, source, drain, gate, kind, tracks, stub=False):
        """One finger with its channel from x, wired down to the tracks below."""
        device = mos(cell, x - SD, y, w, [l], [source, drain], [gate], kind, stub=stub)
        hook(cell, device["diff"] + (device["gate"] if stub else []), tracks)
        for pin_x, _, _, net in device["diff"]:
            if net in ties and net in tracks:
                cut(cell, "mcon", pin_x, ties[net], 0.17)
        return device

    def gate_bus(diode, first, last_x):
        """met1 bar along the heads from first's pad to last_x, joined by the diode's drain."""
        pad = diode["pads"][0]
        strap(cell, *diode["diff"][1][:3], pad)
        box(cell, "met1", first["pads"][0][0], pad[1], last_x, pad[3])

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
        gate = None if name == "dummy" else "ng"
        units.append(place(x, nmos_y, unit_w, unit_l, source, drain, gate, "nfet", lower_tracks))
        x += pitch
    gate_bus(units[6], units[1], units[-2]["pads"][0][2])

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
        place(x, nmos_y, 0.42, length, source, drain, gate, "nfet", lower_tracks, stub=True)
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
        place(x, pmos_y, width, 0.5, source, drain, gate, "pfet", upper_tracks, stub=True)
        x += 0.5 + 1.2
    pmos_ring_left = 5.0 - SD - 0.255 - STRIP / 2 - 0.6

    x += 1.6
    mirror = []
    for name, drain in (("dummy", "vin"), ("xm3", "ng"), ("xm4", "pg"), ("dummy", "vin")):
        gate = None if name == "dummy" else "pg"
        mirror.append(place(x, pmos_y, unit_w, unit_l, "vin", drain, gate, "pfet_lvt", upper_tracks))
        x += pitch
    gate_bus(mirror[2], mirror[1], mirror[2]["diff"][1][0] + STRIP / 2)

    # xmw1 and xmw2 in series through w1, gates on ng
    x += unit_l - pitch + 2.0
    upper = place(x, pmos_y, 0.42, 20.0, "vin", "w1", "ng", "pfet_lvt", upper_tracks, stub=True)
    lower = place(x + 21.2, pmos_y, 0.42, 20.0, "w1", "dead", "ng", "pfet_lvt", upper_tracks)
    box(cell, "met1", upper["diff"][1][0] - STRIP / 2, pmos_y, lower["diff"][0][0] + STRIP / 2, pmos_y + 0.42)
    box(cell, "met1", upper["pads"][0][0], upper["pads"][0][1], lower["pads"][0][2], upper["pads"][0][3])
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
        box(cell, "met1", x_stub - STRIP / 2, head[1], head[0], head[3])
        hook(cell, [(x_stub, head[1], head[3], net)], lower_tracks)
    for head in heads[7]:
        box(cell, "li", head[0], head[1], head[2], res_ring[3])
    for head in heads[0]:
        box(cell, "li", head[0], res_ring[1], head[2], head[3])
    ring(cell, *res_ring, "p")
    cut(cell, "mcon", far_x, res_ring[3] + RING / 2, 0.17)

    # guard rings and implants
    ring(cell, *nmos_ring, "p")
    box(cell, "nsdm", nmos_ring[0] + IMPLANT, nmos_ring[1] + IMPLANT, nmos_ring[2] - IMPLANT, nmos_ring[3] - IMPLANT)
    ring(cell, *pmos_ring, "n")
    box(cell, "psdm", pmos_ring[0] + IMPLANT, pmos_ring[1] + IMPLANT, pmos_ring[2] - IMPLANT, pmos_ring[3] - IMPLANT)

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
    side = 54.6
    mim(cell, 0, 0, side, side)

    # Rz in four segments of l = 10.4, joined at alternate ends
    width, length, pitch = 1.0, 10.4, 1.5
    x0, y0 = side + 3.15, 4.0
    heads = [res_high_po(cell, x0 + k * pitch, y0, width, length) for k in range(4)]
    span = (x0 - 0.6, y0 - 2.68, x0 + 3 * pitch + width + 0.6, y0 + length + 2.68)
    box(cell, "rpm", x0 - 0.2, y0 - 2.28, x0 + 3 * pitch + width + 0.2, y0 + length + 2.28)
    box(cell, "psdm", *span)
    for first, end in ((0, 1), (1, 0), (2, 1)):
        low, high = heads[first][end], heads[first + 1][end]
        box(cell, "met1", low[0], low[1], high[2], low[1] + 0.6)
    ring(cell, *span, "p")

    # substrate tie, so the resistor bodies and the plate's substrate capacitance land on vss
    tie_y = span[1] - RING / 2
    cuts(cell, "mcon", span[0] + 0.2, tie_y - 0.085, span[2] - 0.2, tie_y + 0.085, 0.17, 0.19)
    box(cell, "met1", span[0] + 0.1, tie_y - 0.145, span[2] - 0.1, tie_y + 0.145)
    label(cell, "met1", (span[0] + span[2]) / 2, tie_y, "vss")

    # mid: Cc's top plate to the first segment's lower head. The bottom plate's
    # capacitance to the substrate goes on vout, where it is lost in 200 pF; on
    # mid it made a pole with Rz near 30 MHz and cost 3 dB of gain margin.
    mid = heads[0][0]
    mid_x, mid_y = (mid[0] + mid[2]) / 2, mid[1] + 0.4
    stack(cell, mid_x, mid_y, "met1", "met4")
    box(cell, "met4", side - 0.4, mid_y - 0.3, mid_x + 0.3, mid_y + 0.3)

    # ports, vout on a tab of the bottom plate
    box(cell, "met3", side / 2 - 1.0, -2.0, side / 2 + 1.0, 0.0)
    label(cell, "met3", side / 2, -1.0, "vout")
    gate = heads[3][0]
    label(cell, "met1", (gate[0] + gate[2]) / 2, gate[1] + 0.3, "gate")
    return cell


# ============================================================================
# ea
# ============================================================================

def draw_ea(layout):
    cell = layout.create_cell("ea")

    # sizes, as in the schematic: drain, gate, source, W, L (um)
    devices = {
        "xmi1p": ("en_b",  "bias_en", "vin",  1,   0.35),
        "xmi1n": ("en_b",  "bias_en", "vss",  0.5, 0.15),
        "xmi2p": ("en",    "en_b",    "vin",  1,   0.35),
        "xmi2n": ("en",    "en_b",    "vss",  0.5, 0.15),
        "xmi3p": ("len_b", "loop_en", "vin",  1,   0.35),
        "xmi3n": ("len_b", "loop_en", "vss",  0.5, 0.15),
        "xmpr":  ("ib",    "ib",      "vin",  16,  1),
        "xmpt":  ("tail",  "ib",      "vin",  40,  1),
        "xmpb1": ("vbn",   "ib",      "vin",  16,  1),
        "xmnb1": ("vbn",   "vbn",     "vss",  8,   8),
        "xmpb2": ("vcn",   "ib",      "vin",  8,   1),
        "xmnc":  ("vcn",   "vcn",     "vss",  0.5, 4),
        "xmnb2": ("vcp",   "vbn",     "vss",  4,   8),
        "xmpc":  ("vcp",   "vcp",     "vin",  0.5, 2),
        "xmin":  ("fl",    "inn",     "tail", 30,  4),
        "xmip":  ("fr",    "inp",     "tail", 30,  4),
        "xmn1":  ("fl",    "vbn",     "vss",  18,  8),
        "xmn2":  ("fr",    "vbn",     "vss",  18,  8),
        "xmn3":  ("dl",    "vcn",     "fl",   10,  0.5),
        "xmn4":  ("out",   "vcn",     "fr",   10,  0.5),
        "xmp3":  ("pl",    "dl",      "vin",  24,  3),
        "xmp4":  ("pr",    "dl",      "vin",  24,  3),
        "xmp5":  ("dl",    "vcp",     "pl",   8,   0.5),
        "xmp6":  ("out",   "vcp",     "pr",   8,   0.5),
        "xmsp1": ("ib",    "en",      "vin",  1,   0.35),
        "xmsp2": ("dl",    "en",      "vin",  1,   0.35),
        "xmsp3": ("vcp",   "en",      "vin",  1,   0.35),
        "xmsn1": ("vbn",   "en_b",    "vss",  1,   0.15),
        "xmsn2": ("vcn",   "en_b",    "vss",  1,   0.15),
        "xmsn3": ("vcn",   "len_b",   "vss",  1,   0.15),
    }

    # finger plan: islands of each group, left to right
    plan = {
        "pair_a":    [["dummy", "xmin", "xmin", "xmip", "xmip", "dummy"]],
        "pair_b":    [["dummy", "xmip", "xmip", "xmin", "xmin", "dummy"]],
        "mirror_a":  [["dummy", "xmp3", "xmp3", "xmp4", "xmp4", "dummy"]],
        "mirror_b":  [["dummy", "xmp4", "xmp4", "xmp3", "xmp3", "dummy"]],
        "sink_a":    [["dummy", "xmn1", "xmn1", "xmn2", "xmn2", "dummy"]],
        "sink_b":    [["dummy", "xmn2", "xmn2", "xmn1", "xmn1", "dummy"]],
        "bias_p":    [["dummy", "xmpb2", "xmpr", "xmpr", "xmpb1", "xmpb1",
                       "xmpt", "xmpt", "xmpt", "xmpt", "xmpt", "dummy"]],
        "bias_n":    [["dummy", "xmnb2", "xmnb1", "xmnb1", "dummy"]],
        "cascode_p": [["xmp5", "xmp5"], ["xmp6", "xmp6"]],
        "cascode_n": [["xmn3", "xmn3"], ["xmn4", "xmn4"]],
        "logic_p":   [["xmi1p", "xmi2p"], ["xmsp1", "xmsp2"], ["xmi3p", "xmsp3"], ["xmpc"]],
        "logic_n":   [["xmi1n", "xmi2n"], ["xmi3n", "xmnc"], ["xmsn1", "xmsn2", "xmsn3"]],
    }
    fingers = collections.Counter(name for islands in plan.values() for island in islands
                                  for name in island if name != "dummy")
    assert set(fingers) == set(devices), f"drawn and schematic devices differ: {set(fingers) ^ set(devices)}"

    # columns: pair, bias and sinks on the left, output branches on the right
    scratch = db.Layout()

    def extent(name):
        return group(scratch.create_cell(name), 0, 0, "nfet", plan[name], devices, fingers)["right"]

    x_left = RING + 1.2
    x_bias_n = x_left + extent("logic_n") + 1.0
    left_width = max([extent(name) for name in ("pair_a", "bias_p", "logic_p", "sink_a")]
                     + [x_bias_n - x_left + extent("bias_n")])
    x_right = x_left + left_width + 2.2
    right_width = max(extent(name) for name in ("mirror_a", "cascode_p", "cascode_n"))
    ring_x1 = x_right + right_width + 1.2 + RING
    ring_left, ring_right = RING / 2, ring_x1 - RING / 2
    lane = [x_left + 0.4 + 0.8 * index for index in range(12)]
    between = [x_left + left_width + 0.6, x_left + left_width + 1.4]

    # stacking: bands of groups with channels of tracks between them
    level = RING
    pins = {}
    vias = collections.defaultdict(list)

    def slots(count):
        nonlocal level
        ys = [level + MARGIN + index * PITCH for index in range(count)]
        level = ys[-1] + MARGIN
        return ys

    def band(*members):
        """Groups (name, x, kind, up) on one diffusion bottom."""
        nonlocal level
        bottom = level + max(ENDCAP if up else REACH for _, _, _, up in members)
        for name, x, kind, up in members:
            pins[name] = group(cell, x, bottom, kind, plan[name], devices, fingers, up)
            level = max(level, bottom + pins[name]["width"] + (REACH if up else ENDCAP))

    def join(name, side, tracks):
        hook(cell, pins[name][side], tracks, vias)

    def rise(net, x, *ys):
        riser(cell, x, *ys)
        for y in ys:
            vias[(y, net)].append(x)

    def to_ring(net, y, *xs):
        for x in xs:
            stack(cell, x, y, "li", "met2")
            vias[(y, net)].append(x)

    def pin_x(name, net, index=0):
        return sorted(x for x, _, _, each in pins[name]["diff"] if each == net)[index]

    # NMOS: logic, sinks with their bias, cascodes
    c0 = slots(6)
    band(("logic_n", x_left, "nfet", False), ("bias_n", x_bias_n, "nfet", False))
    c1 = slots(7)
    band(("sink_b", x_left, "nfet", False))
    c2 = slots(5)
    band(("sink_a", x_left, "nfet", True), ("cascode_n", x_right, "nfet", False))
    c3 = slots(5)
    p_ring_top = level + 0.6 + RING
    ring(cell, RING, RING, ring_x1 - RING, p_ring_top - RING, "p")

    # PMOS: logic and cascodes, bias and mirror, input pair
    n_ring_bottom = p_ring_top + 0.6
    level = n_ring_bottom + RING
    c4 = slots(5)
    band(("logic_p", x_left, "pfet", False), ("cascode_p", x_right, "pfet", True))
    c5 = slots(7)
    band(("bias_p", x_left, "pfet", False), ("mirror_b", x_right, "pfet", False))
    c6 = slots(7)
    band(("pair_b", x_left, "pfet_lvt", False), ("mirror_a", x_right, "pfet", True))
    c7 = slots(4)
    band(("pair_a", x_left, "pfet_lvt", True))
    c8 = slots(2)
    n_ring_top = level + 0.6 + RING
    ring(cell, RING, n_ring_bottom + RING, ring_x1 - RING, n_ring_top - RING, "n")

    # mid-region ties keep every diffusion within the 15 um latch-up distance of a tap
    tap(cell, RING, c1[3] - RING / 2, ring_x1 - RING, c1[3] + RING / 2, "p")
    tap(cell, RING, c6[3] - RING / 2, ring_x1 - RING, c6[3] + RING / 2, "n")

    # hooks onto the channel tracks
    join("logic_n", "gate", {"bias_en": c0[0], "en_b": c0[1], "vcn": c0[2], "loop_en": c0[3], "len_b": c0[4]})
    join("bias_n", "gate", {"vbn": c0[5]})
    join("logic_n", "diff", {"vss": c1[0], "en_b": c1[1], "en": c1[2], "vcn": c1[3], "len_b": c1[4], "vbn": c1[6]})
    join("bias_n", "diff", {"vss": c1[0], "vcp": c1[5], "vbn": c1[6]})
    join("sink_b", "gate", {"vbn": c1[6]})
    join("sink_b", "diff", {"fr": c2[0], "fl": c2[1], "vss": c2[3]})
    join("sink_a", "diff", {"fl": c2[1], "fr": c2[2], "vss": c2[3]})
    join("cascode_n", "gate", {"vcn": c2[4]})
    join("sink_a", "gate", {"vbn": c3[0]})
    join("cascode_n", "diff", {"fl": c3[1], "fr": c3[2], "dl": c3[3], "out": c3[4]})
    join("logic_p", "gate", {"bias_en": c4[0], "en_b": c4[1], "en": c4[2], "vcp": c4[3], "loop_en": c4[4]})
    join("cascode_p", "diff", {"pl": c4[0], "pr": c4[1], "dl": c4[2], "out": c4[3]})
    join("logic_p", "diff", {"en_b": c5[0], "vin": c5[1], "en": c5[2], "vcp": c5[3], "len_b": c5[4],
                             "dl": c5[5], "ib": c5[6]})
    join("cascode_p", "gate", {"vcp": c5[3]})
    join("mirror_b", "gate", {"dl": c5[5]})
    join("bias_p", "gate", {"ib": c5[6]})
    join("bias_p", "diff", {"vcn": c6[0], "vin": c6[1], "ib": c6[2], "vbn": c6[3], "tail": c6[4]})
    join("pair_b", "gate", {"inp": c6[5], "inn": c6[6]})
    join("mirror_b", "diff", {"pr": c6[0], "pl": c6[1], "vin": c6[3]})
    join("mirror_a", "diff", {"pl": c6[1], "pr": c6[2], "vin": c6[3]})
    join("pair_b", "diff", {"fr": c7[0], "fl": c7[1], "tail": c7[3]})
    join("pair_a", "diff", {"fl": c7[1], "fr": c7[2], "tail": c7[3]})
    join("mirror_a", "gate", {"dl": c7[0]})
    join("pair_a", "gate", {"inn": c8[0], "inp": c8[1]})

    # risers between channels
    rise("inn", lane[0], c6[6], c8[0])
    rise("inp", lane[1], c6[5], c8[1])
    rise("vcn", lane[2], c0[2], c1[3], c2[4], c6[0])
    rise("vbn", lane[3], c0[5], c1[6], c3[0], c6[3])
    rise("en", lane[4], c1[2], c4[2], c5[2])
    rise("en_b", lane[5], c0[1], c1[1], c4[1], c5[0])
    rise("bias_en", lane[6], c0[0], c4[0])
    rise("loop_en", lane[7], c0[3], c4[4])
    rise("len_b", lane[8], c0[4], c1[4], c5[4])
    rise("vcp", lane[9], c1[5], c4[3], c5[3])
    rise("ib", lane[10], c5[6], c6[2])
    rise("tail", pin_x("bias_p", "tail", -1), c6[4], c7[3])
    rise("fl", between[0], c2[1], c3[1], c7[1])
    rise("fr", between[1], c2[0], c2[2], c3[2], c7[0], c7[2])
    rise("dl", pin_x("cascode_n", "dl"), c3[3], c4[2], c5[5], c7[0])
    rise("out", pin_x("cascode_n", "out"), c3[4], c4[3])
    rise("pl", pin_x("cascode_p", "pl"), c4[0], c6[1])
    rise("pr", pin_x("cascode_p", "pr", -1), c4[1], c6[0], c6[2])

    # supplies onto the rings
    to_ring("vss", c1[0], ring_left)
    to_ring("vss", c2[3], ring_left, ring_right)
    to_ring("vin", c5[1], ring_left)
    to_ring("vin", c6[1], ring_left)
    to_ring("vin", c6[3], ring_right)

    for (y, net), xs in vias.items():
        track(cell, y, min(xs) - 0.2, max(xs) + 0.2)

    # ports and probed nets
    named = {"vin": c6[3], "vss": c2[3], "bias_en": c0[0], "loop_en": c0[3], "inp": c8[1],
             "inn": c8[0], "out": c3[4], "ib": c6[2], "tail": c7[3], "fl": c3[1], "fr": c3[2],
             "dl": c5[5], "pl": c6[1], "pr": c4[1], "vbn": c1[6], "vcn": c2[4], "vcp": c5[3],
             "en": c1[2], "en_b": c1[1], "len_b": c1[4]}
    for net, y in named.items():
        xs = vias[(y, net)]
        label(cell, "met2", (min(xs) + max(xs)) / 2, y, net)
    return cell


# ============================================================================
# Output
# ============================================================================

CELLS = [draw_bias, draw_miller, draw_ea]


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
