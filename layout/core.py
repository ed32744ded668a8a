# Common-centroid layout of the tsuba core (cells/core.sp), drawn with klayout.db
import sys
from collections import defaultdict

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44),
}
PIN, LABEL = 16, 5        # datatypes of a metal's pins and labels

# pitches and clearances, in um
CONTACT = 0.17
CONTACT_PITCH = 0.36      # set by the mcon spacing (0.19), as every licon carries an mcon
VIA, VIA2 = 0.15, 0.2
END = 0.145               # diffusion edge to the centre of its outer contact column
STRIP = 0.26              # met1, wide enough to enclose a via
BUS = 0.3                 # met2, wide enough to enclose a via2
TRUNK = 0.34              # met3
REACH = 0.2               # a wire's run past the centre of the via at its end
BUS_PITCH = 0.6           # buses 0.3 apart, twice the minimum, to ease their coupling
TRUNK_PITCH = 0.7
ISLAND_GAP = 0.3
HEAD = 0.5                # diffusion top to the gate contacts, clear of the column strips
TAP = 0.41
SUPPLIES = ("vss", "vdd")
HALVES = ["in", "pre", "vcal", "stack", "integ", "regen"]
PORTS = "in_p in_n pre_p pre_n pair_tail vcal_p vcal_n clk_int clk_b regen_p regen_n vdd vss".split()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def snap(value, grid=0.005):
    return round(value / grid) * grid


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def square(layer, x, y, size=CONTACT):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(layer, x, y0, y1, width=STRIP):
    box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def contact(x, y):
    square("licon", x, y)
    square("mcon", x, y)


# nets

def half(net):
    """'p' or 'n' for a net of one half of the circuit, '' for a shared one."""
    base, _, side = net.rpartition("_")
    return side if base in HALVES else ""


def trunk_name(net):
    return net[:-2] if half(net) else net


def rank(net):
    """Place of a net's bus in its row: the p half below, shared nets between, the n half above,
    each half a mirror image of the other."""
    if not half(net):
        return 0
    return (HALVES.index(net[:-2]) + 1) * (-1 if half(net) == "p" else 1)


# finger rows

def island(device, width, length, nets, dummies=False):
    """One diffusion. Its nets alternate column, gate, column, ... from left to right. A dummy
    has the net of the column beside it on its gate and both sides, so LVS drops it."""
    nets = nets.split() if isinstance(nets, str) else list(nets)
    if dummies:
        nets = [nets[0]] * 2 + nets + [nets[-1]] * 2
    return {"device": device, "W": width, "L": length, "nets": nets}


def units(source, *halves):
    """Two-finger units (source, gate, drain, gate, source) in one diffusion, sharing sources."""
    nets = [source]
    for gate, drain in halves:
        nets += [gate, drain, gate, source]
    return nets


def mirrored(nets):
    return nets.split()[::-1]


def pitch(length):
    return length + snap(max(0.28, 0.5 - length))  # short gates need room for their contact heads


def island_width(group):
    return 2 * END + len(group["nets"]) // 2 * pitch(group["L"])


def row_width(groups):
    return sum(map(island_width, groups)) + ISLAND_GAP * (len(groups) - 1)


def draw_island(x, top_y, group):
    """Draws one diffusion with its gates and contacts. Returns its columns and gates."""
    width, length, nets = group["W"], group["L"], group["nets"]
    step = pitch(length) / 2
    box("diff", x, top_y - width, x + island_width(group), top_y)
    if group["device"].endswith("lvt"):
        box("lvtn", x - 0.18, top_y - width - 0.18, x + island_width(group) + 0.18, top_y + 0.18)
    count = max(1, int((width - 0.12 + 0.19) / CONTACT_PITCH + 1e-6))
    heights = [top_y - width / 2 + (k - (count - 1) / 2) * CONTACT_PITCH for k in range(count)]
    head = top_y + HEAD
    columns, gates = [], []
    for index, net in enumerate(nets):
        centre = x + END + index * step
        if index % 2 == 0:
            for y in heights:
                contact(centre, y)
            box("li", centre - 0.085, heights[0] - 0.165, centre + 0.085, heights[-1] + 0.165)
            columns.append((centre, net, heights[-1] + 0.145))
            continue
        box("poly", centre - length / 2, top_y - width - 0.13, centre + length / 2, head)
        half_head = max(length, 0.27) / 2
        box("poly", centre - half_head, head - 0.165, centre + half_head, head + 0.165)
        square("licon", centre, head)
        box("li", centre - 0.085, head - 0.165, centre + 0.085, head + 0.165)
        dummy = nets[index - 1] == net == nets[index + 1]
        if dummy:
            # gate tied in li to the outer column
            outer = centre - step if index == 1 else centre + step
            box("li", min(outer, centre) - 0.085, head - 0.165, max(outer, centre) + 0.085, head + 0.165)
            box("li", outer - 0.085, heights[-1], outer + 0.085, head + 0.085)
        gates.append((centre, net, dummy))
    return columns, gates


def levels(nets, base):
    """Bus heights in a row, with a free track between the halves where no shared net parts them."""
    heights, track = [], 0
    for index, net in enumerate(nets):
        if index and rank(nets[index - 1]) * rank(net) < 0:
            track += 1
        heights.append(base + track * BUS_PITCH)
        track += 1
    return heights


def draw_row(y, groups, well, flip, top_shield):
    """Tap strip, drain and source buses, fingers and gate buses, each bus across the whole row.
    Returns the buses, the diffusion top and the next row's y."""
    width = row_width(groups)
    left, right = snap(-width / 2), snap(-width / 2) + width
    order = (lambda net: -rank(net)) if flip else rank
    column_nets = [net for group in groups for net in group["nets"][::2]]
    drains = sorted(dict.fromkeys(net for net in column_nets if net not in SUPPLIES), key=order)
    drain_y = levels(drains, y + TAP / 2 + BUS_PITCH)
    top_y = drain_y[-1] + 0.48 + max(group["W"] for group in groups)
    supply = "vss" if well == "p" else "vdd"

    # tap strip, with a met2 bus over it to the supply trunks
    box("tap", left, y, right, y + TAP)
    box("psdm" if well == "p" else "nsdm", left - 0.125, y - 0.125, right + 0.125, y + TAP + 0.125)
    count = int((width - 0.24 - CONTACT) / CONTACT_PITCH) + 1
    start = (left + right - (count - 1) * CONTACT_PITCH) / 2
    for k in range(count):
        contact(start + k * CONTACT_PITCH, y + TAP / 2)
    box("li", left + 0.04, y + 0.12, right - 0.04, y + TAP - 0.12)
    box("met1", left, y + 0.06, right, y + TAP - 0.06)
    box("met2", left, y + TAP / 2 - BUS / 2, right, y + TAP / 2 + BUS / 2)
    for x in (left + REACH, right - REACH):
        square("via", x, y + TAP / 2, VIA)
    buses = [(supply, y + TAP / 2)]

    # fingers
    columns, gates, x = [], [], left
    for group in groups:
        found = draw_island(x, top_y, group)
        columns += found[0]
        gates += found[1]
        x += island_width(group) + ISLAND_GAP
    box("nsdm" if well == "p" else "psdm", left - 0.125, top_y - max(g["W"] for g in groups) - 0.125,
        right + 0.125, top_y + 0.125)
    heads = [centre for centre, _, _ in gates]
    box("npc", min(heads) - 0.2, top_y + HEAD - 0.185, max(heads) + 0.2, top_y + HEAD + 0.185)
    gates = [(centre, net) for centre, net, dummy in gates if not dummy]

    # Every strip and stub crosses every bus of its band, so both halves see the same metal.
    for centre, net, high in columns:
        wire("met1", centre, y + TAP / 2 if net in SUPPLIES else drain_y[0] - REACH, high)
    gate_nets = sorted(dict.fromkeys(net for _, net in gates), key=order)
    gate_y = levels(gate_nets, top_y + HEAD + BUS_PITCH)
    for centre, net in gates:
        square("mcon", centre, top_y + HEAD)
        wire("met1", centre, top_y + HEAD - 0.145, gate_y[-1] + REACH)

    # Each band of buses lies between two supply lines one pitch away, the tap strip's or the
    # next row's among them, so the outer buses of the two halves see the same.
    shields = [gate_y[0] - BUS_PITCH] + [gate_y[-1] + BUS_PITCH] * top_shield
    for nets, heights, points in ((drains + [supply], drain_y + [drain_y[-1] + BUS_PITCH], columns),
                                  (gate_nets, gate_y, gates), ([supply] * len(shields), shields, [])):
        for net, level in zip(nets, heights):
            box("met2", left + END - REACH, level - BUS / 2, right - END + REACH, level + BUS / 2)
            for point in points:
                if point[1] == net:
                    square("via", point[0], level, VIA)
            buses.append((net, level))
    return buses, top_y, snap(gate_y[-1] + BUS_PITCH * (1 + top_shield) - TAP / 2)


# trunks

def label(net, metal, x, y0, y1, width):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, PIN)).insert(db.DBox(x - width / 2, y0, x + width / 2, y1))
    top.shapes(layout.layer(number, LABEL)).insert(db.DText(net, x, (y0 + y1) / 2))


def place_trunks(buses):
    """Puts a met3 trunk over the rows for every net with more than one bus. A shared net takes
    the middle line, or a mirrored pair where that is taken, and each half's net takes its own
    side, at a distance from the middle that is clear of the trunks already placed."""
    counts, spans = defaultdict(int), defaultdict(list)
    for net, level, _ in buses:
        counts[net] += 1
        spans[trunk_name(net)].append(level)
    placed = {}
    for name, heights in sorted(spans.items(), key=lambda item: min(item[1])):
        if max(count for net, count in counts.items() if trunk_name(net) == name) < 2:
            continue
        low, high = min(heights), max(heights)
        distance = 0 if name not in HALVES else TRUNK_PITCH
        for _ in range(len(spans)):
            if not any(abs(distance - other) < TRUNK_PITCH and low < other_high + 1 and high > other_low - 1
                       for other, other_low, other_high in placed.values()):
                break
            distance += TRUNK_PITCH
        placed[name] = (distance, low, high)
    return placed


def draw_trunks(buses, placed):
    for net, level, half_width in buses:
        if trunk_name(net) not in placed:
            if net in PORTS:
                label(net, "met2", 0, level - BUS / 2, level + BUS / 2, 2 * half_width)
            continue
        distance = placed[trunk_name(net)][0]
        for x in trunk_xs(net, distance):
            if abs(x) + REACH > half_width:
                box("met2", min(x - REACH, 0), level - BUS / 2, max(x + REACH, 0), level + BUS / 2)
            square("via2", x, level, VIA2)
    for net in dict.fromkeys(net for net, _, _ in buses):
        if trunk_name(net) in placed:
            distance, low, high = placed[trunk_name(net)]
            for x in trunk_xs(net, distance):
                wire("met3", x, low - REACH, high + REACH, TRUNK)
            if net in PORTS:
                label(net, "met3", trunk_xs(net, distance)[0], low - REACH, high + REACH, TRUNK)


def trunk_xs(net, distance):
    if half(net):
        return [distance if half(net) == "n" else -distance]
    return [0.0] if distance == 0 else [-distance, distance]


# Placement, from the bottom: the preamp pair, then the latch in the order of its stack (tail and
# calibration pair, input pair, cross-coupled nfets), its reset pfets and its cross-coupled pfets.
# The reset pfets come first of the pfets because they also reach the integration nodes, which
# keeps those short. The preamp pair is A B B A over B A A B in one diffusion per row, and the
# calibration and cross-coupled pfet pairs are A B B A in one row, each with dummies of the same
# size at both ends.
PRE_A, PRE_B = ("in_p", "pre_n"), ("in_n", "pre_p")
CAL_P, CAL_N = ("vcal_p", "stack_p"), ("vcal_n", "stack_n")
TAIL = island("nfet", 2, 0.15, units("vss", ("clk_int", "tail")))
XP_P, XP_N = ("regen_n", "regen_p"), ("regen_p", "regen_n")

# The latch's input and cross-coupled nfet pairs have a source of their own on each side, so
# every finger gets a diffusion of its own, and each pair is a cross quad over two rows. The
# diffusions are turned so that wherever a net of one half faces another net across a gap, its
# counterpart faces that net's counterpart, which gives both halves the same coupling. The
# cross-coupled nfets have their dummy on the integration side only, to keep the regenerating
# nodes light.
INPUT_P, INPUT_N = "stack_p pre_p integ_p", "stack_n pre_n integ_n"
CROSS_P, CROSS_N = "integ_p integ_p integ_p regen_n regen_p", "integ_n integ_n integ_n regen_p regen_n"
CINT_P, CINT_N = island("nfet", 1, 0.5, "vss integ_p vss"), island("nfet", 1, 0.5, "vss integ_n vss")


# The kickback neutralisers, gate on one side's preamp output and both ends on the other side's
# integration node, take the ends of the second input row, which already runs those buses.
NEUTRALISE_P = island("nfet", 1, 0.72, "integ_p pre_n integ_p")
NEUTRALISE_N = island("nfet", 1, 0.72, "integ_n pre_p integ_n")


def latch_input(nets):
    return island("nfet", 1, 1.2, nets, True)


def cross(nets):
    return island("nfet_lvt", 0.75, 0.15, nets)


ROWS = [
    ("p", [island("nfet_lvt", 6, 1.25, units("pair_tail", PRE_A, PRE_B, PRE_B, PRE_A), True)]),
    ("p", [island("nfet_lvt", 6, 1.25, units("pair_tail", PRE_B, PRE_A, PRE_A, PRE_B), True)]),
    ("p", [TAIL, island("nfet", 2, 0.4, units("tail", CAL_P, CAL_N, CAL_N, CAL_P), True), TAIL]),
    ("p", [latch_input(INPUT_P), island("nfet", 1, 0.15, "stack_p clk_b stack_n"),
           latch_input(mirrored(INPUT_N))]),
    ("p", [NEUTRALISE_P, latch_input(INPUT_N), latch_input(mirrored(INPUT_P)), NEUTRALISE_N]),
    ("p", [CINT_P, cross(CROSS_P), cross(mirrored(CROSS_N)), CINT_N]),
    ("p", [cross(CROSS_N), cross(mirrored(CROSS_P))]),
    ("n", [island("pfet", 0.75, 0.15, "integ_p clk_int vdd"),
           island("pfet", 0.75, 0.15, "regen_p clk_int vdd clk_int regen_n"),
           island("pfet", 0.75, 0.15, "vdd clk_int integ_n")]),
    ("n", [island("pfet_lvt", 0.5, 0.35, units("vdd", XP_P, XP_N, XP_N, XP_P), True)]),
]

# The integration-node equaliser (W=2) is two W=1 fingers either side of the stack equaliser, where
# the input row already runs its clk_b gate bus and integ buses, so it adds no trunk near the latch
# nodes. It is spliced into the input row here, after the row list.
EQUALISE = island("nfet", 1, 0.15, "integ_p clk_b integ_n")
ROWS[3][1][1:2] = [EQUALISE, ROWS[3][1][1], EQUALISE]


def main(path):
    y, buses, nwell = 0.0, [], []
    # Every other row stacks its buses upside down, so the two rows of a pair even out what lies
    # above and below each bus.
    for index, (well, groups) in enumerate(ROWS):
        last = index == len(ROWS) - 1 or ROWS[index + 1][0] != well
        half_width = snap(row_width(groups) / 2)
        found, top_y, next_y = draw_row(y, groups, well, index % 2 == 1, last)
        buses += [(net, level, half_width) for net, level in found]
        if well == "n":
            nwell.append((y - 0.4, top_y + 0.4, half_width + 0.4))
        y = next_y
    box("nwell", -max(w for _, _, w in nwell), min(b for b, _, _ in nwell), max(w for _, _, w in nwell),
        max(t for _, t, _ in nwell))
    draw_trunks(buses, place_trunks(buses))
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False  # the same script gives the same file
    layout.write(path, options)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
