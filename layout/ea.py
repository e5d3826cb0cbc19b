#!/usr/bin/env python3
# ============================================================================
# ea.py: layout of the folded-cascode error amplifier
# ============================================================================
import collections
import pathlib
import sys

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
NPC   = (95, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
LVTN  = (125, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
TEXT  = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ============================================================================
# Drawing rules (um)
# ============================================================================
CUT       = 0.17    # licon and mcon
LICON_GAP = 0.17
MCON_GAP  = 0.19
SD        = 0.30    # contacted source or drain between gates
ENDCAP    = 0.13
HEAD      = 0.30    # gate contact, from the diffusion edge
REACH     = 0.57    # outer edge of the gate contacts, from the diffusion edge
IMPLANT   = 0.125
TAP_W     = 0.41
STRIP     = 0.26    # met1 over a contact column
TRACK     = 0.30    # met2 track
PITCH     = 0.60    # met2 track pitch
SPINE     = 0.40    # met3
MARGIN    = 0.45    # device edge to the first track
GAP       = 0.70    # between islands of one group

# Dummies are kept to 1 um even beside the 6 and 8 um gates. They still give
# the outer fingers the inner ones' diffusion and poly surroundings, and full
# length would widen the long rows by a quarter.
DUMMY_L   = 1.0


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def rect(cell, layer, x0, y0, x1, y1):
    box = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def cuts(cell, layer, x0, y0, x1, y1, size, gap):
    """Centred array of square cuts inside a box."""
    def places(low, high):
        count = max(1, int((nm(high) - nm(low) - nm(size)) // nm(size + gap)) + 1)
        used = count * nm(size) + (count - 1) * nm(gap)
        start = nm(low) + (nm(high) - nm(low) - used) // 10 * 5
        return [(start + index * nm(size + gap)) / 1000 for index in range(count)]
    for x in places(x0, x1):
        for y in places(y0, y1):
            rect(cell, layer, x, y, x + size, y + size)


def label(cell, metal, x, y, text):
    cell.shapes(cell.layout().layer(*TEXT[metal])).insert(db.Text(text, nm(x), nm(y)))


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def mcon(cell, x, y):
    rect(cell, MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


# ============================================================================
# Devices
# ============================================================================
def mos(cell, x, y, kind, width, nets, gates, lengths, heads_up=False, lvt=False):
    """One island of fingers from (x, y), gate contacts below (or above with heads_up).

    A gate net of None is a dummy, tied to its outer diffusion in li.
    """
    def at(v):
        return y + width - v if heads_up else y + v

    # short gates need wider diffusions so that their contact heads clear
    sd = max([SD] + [0.48 - length for length in lengths if length < 0.27])
    edges, cursor = [], x
    for length in lengths:
        edges.append(cursor + sd)
        cursor += sd + length
    right = cursor + sd
    strips = [x + sd / 2 + sum(lengths[:index]) + index * sd for index in range(len(nets))]
    centres = [edge + length / 2 for edge, length in zip(edges, lengths)]

    rect(cell, DIFF, x, at(0), right, at(width))
    implant = PSDM if kind == "p" else NSDM
    rect(cell, implant, x - IMPLANT, at(-IMPLANT), right + IMPLANT, at(width + IMPLANT))
    if lvt:
        rect(cell, LVTN, x - 0.18, at(-HEAD - 0.3), right + 0.18, at(width + 0.31))

    # gates and their contacts
    pins = {"diff": [], "gate": [], "right": right}
    for edge, centre, length, net in zip(edges, centres, lengths, gates):
        rect(cell, POLY, edge, at(-HEAD - 0.25), edge + length, at(width + ENDCAP))
        half = max(length, 0.27) / 2
        rect(cell, POLY, centre - half, at(-HEAD - 0.25), centre + half, at(-HEAD + 0.08))
        rect(cell, LICON, centre - CUT / 2, at(-HEAD - CUT), centre + CUT / 2, at(-HEAD))
        rect(cell, LI, centre - CUT / 2, at(-HEAD - CUT - 0.09), centre + CUT / 2, at(-HEAD + 0.09))
        if net is not None:
            pins["gate"].append(("gate", centre, at(-HEAD - CUT / 2), net))
    rect(cell, NPC, centres[0] - 0.185, at(-HEAD - CUT - 0.1), centres[-1] + 0.185, at(-HEAD + 0.1))

    # dummy ties
    for index, net in enumerate(gates):
        if net is None:
            outer = strips[0] if index == 0 else strips[index + 1] if index == len(gates) - 1 else strips[index]
            rect(cell, LI, outer - CUT / 2, at(-HEAD - CUT - 0.09), centres[index], at(-HEAD + 0.09))
            rect(cell, LI, outer - CUT / 2, at(-HEAD - CUT - 0.09), outer + CUT / 2, at(0.06))

    # source and drain columns
    for strip, net in zip(strips, nets):
        cuts(cell, LICON, strip - CUT / 2, at(0.06), strip + CUT / 2, at(width - 0.06), CUT, LICON_GAP)
        cuts(cell, MCON, strip - CUT / 2, at(0.06), strip + CUT / 2, at(width - 0.06), CUT, MCON_GAP)
        rect(cell, LI, strip - CUT / 2, at(-0.02), strip + CUT / 2, at(width + 0.02))
        rect(cell, MET1, strip - STRIP / 2, at(0), strip + STRIP / 2, at(width))
        pins["diff"].append(("diff", strip, at(width), net))
    return pins


def tap_ring(cell, x0, y0, x1, y1, kind):
    """Tap ring whose outer edge is the box given, contacted up to met1."""
    implant = NSDM if kind == "n" else PSDM
    sides = [(x0, y0, x1, y0 + TAP_W), (x0, y1 - TAP_W, x1, y1),
             (x0, y0, x0 + TAP_W, y1), (x1 - TAP_W, y0, x1, y1)]
    for left, bottom, right, top in sides:
        rect(cell, TAP, left, bottom, right, top)
        rect(cell, LI, left, bottom, right, top)
        rect(cell, MET1, left, bottom, right, top)
        rect(cell, implant, left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)
    inset = TAP_W + 0.1
    for left, bottom, right, top in sides[:2]:
        cuts(cell, LICON, left + inset, bottom + 0.12, right - inset, top - 0.12, CUT, LICON_GAP)
        cuts(cell, MCON, left + inset, bottom + 0.12, right - inset, top - 0.12, CUT, MCON_GAP)
    for left, bottom, right, top in sides[2:]:
        cuts(cell, LICON, left + 0.12, bottom + inset, right - 0.12, top - inset, CUT, LICON_GAP)
        cuts(cell, MCON, left + 0.12, bottom + inset, right - 0.12, top - inset, CUT, MCON_GAP)


def tap_strip(cell, x0, x1, y, kind):
    """Horizontal well tie from x0 to x1, bottom at y, contacted to li only."""
    rect(cell, TAP, x0, y, x1, y + TAP_W)
    rect(cell, LI, x0, y, x1, y + TAP_W)
    rect(cell, NSDM if kind == "n" else PSDM, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + TAP_W + IMPLANT)
    cuts(cell, LICON, x0 + TAP_W + 0.1, y + 0.12, x1 - TAP_W - 0.1, y + TAP_W - 0.12, CUT, LICON_GAP)


# ============================================================================
# Wires
# ============================================================================
def hook(cell, pins, tracks, vias):
    """Join each pin whose net has a track to it: met1 down or up, then via1.

    Gate pins get their mcon here. vias holds the via x per (track y, net), for
    the tracks to span. A pin that lands next to an earlier via on its track is
    bridged to it in met1, because a second via there would break the via gap.
    """
    for kind, x, y, net in pins:
        if net not in tracks:
            continue
        level = tracks[net]
        if kind == "gate":
            mcon(cell, x, y)
            y += 0.145 if level < y else -0.145
        low, high = (level - 0.16, y) if level < y else (y, level + 0.16)
        rect(cell, MET1, x - STRIP / 2, low, x + STRIP / 2, high)
        near = [other for other in vias[(level, net)] if abs(other - x) < 0.33]
        if near:
            rect(cell, MET1, x, level - STRIP / 2, near[0], level + STRIP / 2)
        else:
            via1(cell, x, level)
            vias[(level, net)].append(x)


def track(cell, y, xs):
    rect(cell, MET2, min(xs) - 0.2, y - TRACK / 2, max(xs) + 0.2, y + TRACK / 2)


def spine(cell, x, ys):
    """met3 riser with a via2 onto each track it joins."""
    rect(cell, MET3, x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)
    for y in ys:
        via2(cell, x, y)


# ============================================================================
# Islands of fingers
# ============================================================================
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


def group(cell, x, y, kind, islands, devices, fingers, heads_up=False, lvt=False):
    """Islands side by side from x; their pins, right edge and height."""
    pins = {"diff": [], "gate": [], "right": x, "width": 0}
    for sequence in islands:
        nets, gates, lengths, width = chain(sequence, devices, fingers)
        found = mos(cell, pins["right"], y, kind, width, nets, gates, lengths, heads_up, lvt)
        pins["diff"] += found["diff"]
        pins["gate"] += found["gate"]
        pins["right"] = found["right"] + GAP
        pins["width"] = max(pins["width"], width)
    pins["right"] -= GAP
    return pins


def measure(islands, devices, fingers):
    """Width and height of a group, drawn aside."""
    scratch = db.Layout()
    pins = group(scratch.create_cell("scratch"), 0, 0, "n", islands, devices, fingers)
    return pins["right"], pins["width"]


# ============================================================================
# Amplifier
# ============================================================================
def draw_ea(layout):
    cell = layout.create_cell("ea")

    # ---- sizes, as in the schematic: drain, gate, source, W, L (um)
    devices = {
        "xmi1p": ("en_b",  "bias_en", "vin",  1,   0.35),
        "xmi1n": ("en_b",  "bias_en", "vss",  0.5, 0.15),
        "xmi2p": ("en",    "en_b",    "vin",  1,   0.35),
        "xmi2n": ("en",    "en_b",    "vss",  0.5, 0.15),
        "xmi3p": ("len_b", "loop_en", "vin",  1,   0.35),
        "xmi3n": ("len_b", "loop_en", "vss",  0.5, 0.15),
        "xmpr":  ("ib",    "ib",      "vin",  16,  2),
        "xmpt":  ("tail",  "ib",      "vin",  40,  2),
        "xmpb1": ("vbn",   "ib",      "vin",  16,  2),
        "xmnb1": ("vbn",   "vbn",     "vss",  8,   8),
        "xmpb2": ("vcn",   "ib",      "vin",  8,   2),
        "xmnc":  ("vcn",   "vcn",     "vss",  0.5, 4),
        "xmnb2": ("vcp",   "vbn",     "vss",  4,   8),
        "xmpc":  ("vcp",   "vcp",     "vin",  0.5, 2),
        "xmin":  ("fl",    "inn",     "tail", 20,  6),
        "xmip":  ("fr",    "inp",     "tail", 20,  6),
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

    # ---- finger plan: islands of each group, left to right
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

    # ---- columns: pair, bias and sinks on the left, output branches on the right
    def extent(name):
        return measure(plan[name], devices, fingers)

    x_left = TAP_W + 1.2
    x_bias_n = x_left + extent("logic_n")[0] + 1.0
    left_width = max([extent(name)[0] for name in ("pair_a", "bias_p", "logic_p", "sink_a")]
                     + [x_bias_n - x_left + extent("bias_n")[0]])
    x_right = x_left + left_width + 2.2
    right_width = max(extent(name)[0] for name in ("mirror_a", "cascode_p", "cascode_n"))
    ring_x1 = x_right + right_width + 1.2 + TAP_W
    ring_left, ring_right = TAP_W / 2, ring_x1 - TAP_W / 2
    lane = [x_left + 0.4 + 0.8 * index for index in range(12)]
    between = [x_left + left_width + 0.6, x_left + left_width + 1.4]

    # ---- stacking: bands of groups with channels of tracks between them
    level = TAP_W
    pins = {}
    vias = collections.defaultdict(list)

    def slots(count):
        nonlocal level
        ys = [level + MARGIN + index * PITCH for index in range(count)]
        level = ys[-1] + MARGIN
        return ys

    def band(*members):
        """Groups (name, x, kind, heads_up, lvt) on one diffusion bottom."""
        nonlocal level
        bottom = level + max(ENDCAP if up else REACH for _, _, _, up, _ in members)
        for name, x, kind, up, lvt in members:
            pins[name] = group(cell, x, bottom, kind, plan[name], devices, fingers, up, lvt)
            level = max(level, bottom + pins[name]["width"] + (REACH if up else ENDCAP))

    def join(name, side, tracks):
        hook(cell, pins[name][side], tracks, vias)

    def rise(net, x, *ys):
        spine(cell, x, ys)
        for y in ys:
            vias[(y, net)].append(x)

    def to_ring(net, y, *xs):
        for x in xs:
            via1(cell, x, y)
            vias[(y, net)].append(x)

    def pin_x(name, net, index=0):
        return sorted(x for _, x, _, each in pins[name]["diff"] if each == net)[index]

    # ---- NMOS: logic, sinks with their bias, cascodes
    c0 = slots(6)
    band(("logic_n", x_left, "n", False, False), ("bias_n", x_bias_n, "n", False, False))
    c1 = slots(7)
    band(("sink_b", x_left, "n", False, False))
    c2 = slots(5)
    band(("sink_a", x_left, "n", True, False), ("cascode_n", x_right, "n", False, False))
    c3 = slots(5)
    p_ring_top = level + 0.6 + TAP_W
    tap_ring(cell, 0, 0, ring_x1, p_ring_top, "p")

    # ---- PMOS: logic and cascodes, bias and mirror, input pair
    n_ring_bottom = p_ring_top + 0.6
    level = n_ring_bottom + TAP_W
    c4 = slots(5)
    band(("logic_p", x_left, "p", False, False), ("cascode_p", x_right, "p", True, False))
    c5 = slots(7)
    band(("bias_p", x_left, "p", False, False), ("mirror_b", x_right, "p", False, False))
    c6 = slots(7)
    band(("pair_b", x_left, "p", False, True), ("mirror_a", x_right, "p", True, False))
    c7 = slots(4)
    band(("pair_a", x_left, "p", True, True))
    c8 = slots(2)
    n_ring_top = level + 0.6 + TAP_W
    tap_ring(cell, 0, n_ring_bottom, ring_x1, n_ring_top, "n")
    rect(cell, NWELL, -0.18, n_ring_bottom - 0.18, ring_x1 + 0.18, n_ring_top + 0.18)

    # mid-region ties keep every diffusion within the 15 um latch-up distance of a tap
    tap_strip(cell, 0, ring_x1, (c1[0] + c1[-1]) / 2 - TAP_W / 2, "p")
    tap_strip(cell, 0, ring_x1, (c6[0] + c6[-1]) / 2 - TAP_W / 2, "n")

    # ---- hooks onto the channel tracks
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

    # ---- risers between channels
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

    # ---- supplies onto the rings
    to_ring("vss", c1[0], ring_left)
    to_ring("vss", c2[3], ring_left, ring_right)
    to_ring("vin", c5[1], ring_left)
    to_ring("vin", c6[1], ring_left)
    to_ring("vin", c6[3], ring_right)

    for (y, net), xs in vias.items():
        track(cell, y, xs)

    # ---- labels
    label(cell, "met1", ring_left, n_ring_top - TAP_W / 2, "vin")
    label(cell, "met1", ring_left, TAP_W / 2, "vss")
    named = {"bias_en": c0[0], "loop_en": c0[3], "inp": c8[1], "inn": c8[0], "out": c3[4],
             "ib": c6[2], "tail": c7[3], "fl": c3[1], "fr": c3[2], "dl": c5[5], "pl": c6[1],
             "pr": c4[1], "vbn": c1[6], "vcn": c2[4], "vcp": c5[3], "en": c1[2], "en_b": c1[1],
             "len_b": c1[4]}
    for net, y in named.items():
        xs = vias[(y, net)]
        label(cell, "met2", (min(xs) + max(xs)) / 2, y, net)
    return cell


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ea(layout)
    layout.write(str(folder / "ea.gds"))


if __name__ == "__main__":
    main()
