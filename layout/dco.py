# Oscillator cell layout
import os
import struct
import sys
import zlib

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# DCR unit: one PMOS finger of W 0.25 um, L 2.6 um, at the PCell's finger pitch
UNIT_W = 0.25
UNIT_L = 2.6
FINGER_PITCH = 3.04
ROW_FINGERS = 75
ROW_PITCH = 2.0
TAP_EVERY = 6


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*(LAYERS[layer] if isinstance(layer, str) else layer))
    cell.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(cell, metal, name, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*TEXT[metal])).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def pcell(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def shapes_x(device, layer):
    """Sorted (left, right) extents, in um, of a PCell's shapes on LAYER."""
    layout = device.layout()
    region = pya.Region(device.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted({(shape.bbox().left / 1000, shape.bbox().right / 1000) for shape in region.each()})


def place(cell, child, x, y):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))


def vias(cell, lower, x1, y1, x2, y2):
    """Fill the box with vias from metal number LOWER to the next, with both metals over it."""
    size, space = 0.19, 0.29
    enclosure = 0.05
    if (x2 - x1) * (y2 - y1) < 0.16:
        # grow a lone via's pads to the metals' least area
        middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
        x1, x2 = middle_x - 0.2, middle_x + 0.2
        y1, y2 = middle_y - 0.2, middle_y + 0.2
    box(cell, METALS[lower - 1], x1, y1, x2, y2)
    box(cell, METALS[lower], x1, y1, x2, y2)
    columns = max(1, int((x2 - x1 - 2 * enclosure + space) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * enclosure + space) // (size + space)))
    if columns < 3 or rows < 3:
        space = 0.22
        columns = max(1, int((x2 - x1 - 2 * enclosure + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * enclosure + space) // (size + space)))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = (x1 + x2 - width) / 2
    bottom = (y1 + y2 - height) / 2
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            box(cell, VIAS[lower - 1], x, y, x + size, y + size)


def stack(cell, lower, upper, x1, y1, x2, y2):
    for level in range(lower, upper):
        vias(cell, level, x1, y1, x2, y2)


# ---- DCR array

def dcr_groups():
    """(DCR gate net, DCR fingers, replica gate net, replica fingers) of every group, bottom to top."""
    groups = [("VSS", 240, "VSS", 30)]
    groups += [(f"BANDB{band}", 200, f"BANDB{band}", 25) for band in range(15)]
    groups += [(f"FINEB{bit}", 1 << (bit - 4), f"REPB{bit}", 1 << (bit - 7)) for bit in (11, 10, 9, 8)]
    groups += [(f"FINEB{bit}", 1 << (bit - 4), None, 0) for bit in (7, 6, 5, 4)]
    return groups


def dcr_rows():
    """Rows of (DCR gate net, DCR fingers, replica gate net, replica fingers, finger length)."""
    rows = []
    for gate, dcr, replica_gate, replica in dcr_groups():
        while dcr > ROW_FINGERS:
            rows.append((gate, ROW_FINGERS, None, 0, UNIT_L))
            dcr -= ROW_FINGERS
        if dcr + replica <= ROW_FINGERS + 5:
            rows.append((gate, dcr, replica_gate, replica, UNIT_L))
        else:
            rows.append((gate, dcr, None, 0, UNIT_L))
            rows.append((None, 0, replica_gate, replica, UNIT_L))
    # the four lowest fine bits lengthen the unit instead of narrowing it
    rows += [(f"FINEB{bit}", 1, None, 0, UNIT_L * (1 << (4 - bit))) for bit in (3, 2, 1, 0)]
    return rows


def dcr_fingers(cell, x, y, fingers, length, drain_rail):
    """Place one PCell of FINGERS unit fingers at (x, y) and tie its sources and drains.

    Sources go up on Metal1 to the row's VDD rail, drains by Via1 to Metal2 stubs that reach
    the row's Metal2 drain rail. Returns the left and right x of each gate."""
    layout = cell.layout()
    device = pcell(layout, "pmos", w=f"{UNIT_W * fingers:.2f}u", l=f"{length:g}u", ng=fingers)
    place(cell, device, x, y)
    pads = shapes_x(device, "Metal1")
    gates = shapes_x(device, "GatPoly")
    assert len(pads) == fingers + 1 and len(gates) == fingers, (fingers, pads, gates)
    for terminal, (left, _) in enumerate(pads):
        left += x
        if terminal % 2 == 0:
            box(cell, "Metal1", left, y + 0.02, left + 0.16, y + 0.95)
        else:
            middle = left + 0.08
            box(cell, "Metal1", middle - 0.16, y + 0.005, middle + 0.16, y + 0.295)
            box(cell, "Via1", middle - 0.095, y + 0.055, middle + 0.095, y + 0.245)
            box(cell, "Metal2", middle - 0.1, y + 0.005, middle + 0.1, drain_rail)
    return [(x + left, x + right) for left, right in gates]


def draw_dcr(layout):
    """DCR and replica array with its trunks; returns the cell and its Metal3 trunk boxes."""
    cell = layout.create_cell("dco_dcr")
    pins = {}
    rows = dcr_rows()
    codes = ["VSS"] + [f"BANDB{band}" for band in range(15)] + [f"FINEB{bit}" for bit in range(12)]

    # trunks: VSS, VDD and VDDI on the left, where the DCR drains sit; VRDDI and the code lines on
    # the right, beside the replica fingers
    array_left = 12.0
    array_right = array_left + (ROW_FINGERS + 5) * FINGER_PITCH + 2.0
    code_left = array_right + 3.0
    slots = len(rows) + len(rows) // TAP_EVERY + 1
    top = 2.0 + slots * ROW_PITCH + 1.0
    trunks = {"VSS": (0.0, 2.4), "VDD": (3.0, 6.0), "VDDI": (7.0, 11.0), "VRDDI": (array_right, array_right + 2.0)}
    for index, code in enumerate(codes[1:]):
        trunks[code] = (code_left + 0.8 * index, code_left + 0.8 * index + 0.4)

    # place the replica's fine-bit trunks right of the other codes, so that in a shared row the
    # replica's gate line passes over the FINEB trunk, where the DCR's line lands from below
    for index, bit in enumerate(range(8, 12)):
        replica_left = code_left + 0.8 * (len(codes) - 1 + index)
        trunks[f"REPB{bit}"] = (replica_left, replica_left + 0.4)

    # draw every trunk the full height of the array
    for net, (left, right) in trunks.items():
        box(cell, "Metal3", left, 0.0, right, top)
        pins[net] = [pya.DBox(left, 0.0, right, top)]

    # rows bottom to top, with an n-well tie strip every few rows for latch-up
    y = 2.0
    for index, (gate, dcr, replica_gate, replica, length) in enumerate(rows):
        if index % TAP_EVERY == 0:
            dcr_tap(cell, y, array_left, array_right, trunks["VDD"])
            y += ROW_PITCH
        dcr_row(cell, y, array_left, gate, dcr, replica_gate, replica, length, trunks)
        y += ROW_PITCH
    dcr_tap(cell, y, array_left, array_right, trunks["VDD"])

    # one n-well under every row, biased to VDD by the tie strips
    box(cell, "NWell", array_left - 1.0, 2.0 - 1.0, array_right - 0.5, y + 2.0)
    return cell, pins


def dcr_tap(cell, y, left, right, vdd):
    """An n-well tie strip across the array, tied to the VDD trunk on Metal1."""
    layout = cell.layout()
    tap = pcell(layout, "ntap1", w=f"{right - left - 2.0:.2f}u", l="1u")
    place(cell, tap, left, y)
    box(cell, "Metal1", vdd[0] + 0.2, y + 0.1, left + 1.0, y + 0.9)
    stack(cell, 1, 3, vdd[0] + 0.2, y + 0.1, vdd[1] - 0.2, y + 0.9)


def dcr_row(cell, y, left, gate, dcr, replica_gate, replica, length, trunks):
    """One row: DCR fingers on the left, replica fingers beside them, a gate line for each code."""
    dcr_gates, replica_gates = [], []
    right = left
    if dcr:
        dcr_gates = dcr_fingers(cell, left, y, dcr, length, y + 1.55)
        right = dcr_gates[-1][1] + 0.3
        box(cell, "Metal2", trunks["VDDI"][0] + 0.2, y + 1.15, right, y + 1.55)
        vias(cell, 2, trunks["VDDI"][0] + 0.2, y + 1.15, trunks["VDDI"][1] - 0.2, y + 1.55)
    if replica:
        start = right + 1.3 if dcr else left
        replica_gates = dcr_fingers(cell, start, y, replica, length, y + 1.55)
        box(cell, "Metal2", replica_gates[0][0] - 0.4, y + 1.15, trunks["VRDDI"][1] - 0.2, y + 1.55)
        vias(cell, 2, trunks["VRDDI"][0] + 0.2, y + 1.15, trunks["VRDDI"][1] - 0.2, y + 1.55)
        right = replica_gates[-1][1] + 0.3

    # sources up to the VDD rail, which runs to the VDD trunk
    box(cell, "Metal1", trunks["VDD"][0] + 0.2, y + 0.55, right, y + 0.95)
    stack(cell, 1, 3, trunks["VDD"][0] + 0.2, y + 0.55, trunks["VDD"][1] - 0.2, y + 0.95)

    # tie each code's fingers with their own poly bar and contact every gate
    if replica_gate == gate:
        groups = [(gate, dcr_gates + replica_gates)]
    else:
        groups = [(net, gates) for net, gates in ((gate, dcr_gates), (replica_gate, replica_gates)) if gates]
    for net, gates in groups:
        box(cell, "GatPoly", gates[0][0], y - 0.52, gates[-1][1], y - 0.105)
        for gate_left, gate_right in gates:
            middle = (gate_left + gate_right) / 2
            box(cell, "Cont", middle - 0.08, y - 0.39, middle + 0.08, y - 0.23)

    # run the last code's gate line on the gate track to its trunk
    net, gates = groups[-1]
    trunk_left, trunk_right = trunks[net]
    box(cell, "Metal1", min(gates[0][0], trunk_left - 0.05), y - 0.44, max(gates[-1][1], trunk_right + 0.05), y - 0.18)
    stack(cell, 1, 3, trunk_left - 0.05, y - 0.51, trunk_right + 0.05, y - 0.11)

    # drop the DCR's gate line to a lower track in the gap, because the replica's line holds the
    # gate track under the replica fingers and on to a trunk further right
    if len(groups) == 2:
        net, gates = groups[0]
        trunk_left, trunk_right = trunks[net]
        box(cell, "Metal1", gates[0][0], y - 0.44, gates[-1][1], y - 0.18)
        box(cell, "Metal1", gates[-1][1] - 0.3, y - 0.81, gates[-1][1], y - 0.18)
        box(cell, "Metal1", gates[-1][1] - 0.3, y - 0.81, trunk_right + 0.05, y - 0.62)

        # stack onto the trunk from below the track, clear of the replica's line above it
        stack(cell, 1, 3, trunk_left - 0.05, y - 0.96, trunk_right + 0.05, y - 0.62)


# ---- Ring

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL3_TEXT = (30, 25)

# Split every row into 15 input and 6 latch fingers of 4 um
PITCH = 0.64
FINGERS = 21
INPUT_FINGERS = 15
ROW_LENGTH = FINGERS * PITCH + 0.3
GAP = 0.6
X0 = -(GAP + ROW_LENGTH)
MARGIN = 5.0

# Place rows and channel tracks from the stage's bottom edge
Y_NMOS = 4.4
Y_PMOS = (11.3, 17.7)
STAGE_HEIGHT = 23.7
P_OUT, N_OUT, P_IN, N_IN = 1.6, 0.8, 3.2, 2.4
TRACK = 0.4
SPINE = 0.5

# Measure vertical Metal3 in a half from the row's outer end
INPUT_SPINE = 4.45
DRAIN_SPINE = 5.45
LATCH_SPINE = 10.35
VDDI_LINES = ((0.3, 1.8), (6.2, 7.7), (11.0, 12.5))
VSS_LINES = ((2.2, 3.7), (8.1, 9.6), (12.9, 14.1))
THROUGH = (-1.0, -2.0, -3.0)

STRAP = 4.0
STRAP_GAP = 0.6




def ring_vias(cell, layer, x1, y1, x2, y2):
    """Fill the box with 0.19 um vias at the minimum space."""
    size, space = 0.19, 0.22
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))

    # Widen the space in arrays larger than 3 x 3
    if columns > 3 and rows > 3:
        space = 0.29
        columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
        rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    left = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
    bottom = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = round(left + i * (size + space), 3)
            y = round(bottom + j * (size + space), 3)
            box(cell, layer, x, y, x + size, y + size)


def ring_stack(cell, x, y):
    """Via1 and Via2 on one Metal2 pad."""
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_row(layout, cell, kind, y, tap_bottom):
    device = layout.create_cell(kind, "SG13_dev", {"w": "84u", "l": "0.26u", "ng": str(FINGERS)})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(X0, y)))

    # Tie input and latch fingers in two poly bars below the row
    groups = ((0, INPUT_FINGERS), (INPUT_FINGERS, FINGERS))
    for first, last in groups:
        left = X0 + 0.34 + first * PITCH
        right = X0 + 0.60 + (last - 1) * PITCH
        box(cell, GATPOLY, left - 0.03, y - 0.52, right + 0.03, y - 0.105)
        box(cell, METAL1, left, y - 0.44, right, y - 0.18)
        for finger in range(first, last):
            center = X0 + 0.47 + finger * PITCH
            box(cell, CONT, center - 0.08, y - 0.39, center + 0.08, y - 0.23)

    # Land the input and latch spines on the gate lines
    for spine in (INPUT_SPINE, LATCH_SPINE):
        ring_stack(cell, X0 + spine, y - 0.31)

    # Run sources up into the tap rail
    for region in range(0, FINGERS + 1, 2):
        x = X0 + 0.07 + region * PITCH
        box(cell, METAL1, x, y + 3.9, x + 0.16, y + tap_bottom + 0.2)

    # Collect drains on a Metal2 strip across the middle of the row
    # Keep the strip and the widened drain pads short: they add to the output load.
    for region in range(1, FINGERS + 1, 2):
        center = X0 + 0.15 + region * PITCH
        box(cell, METAL1, center - 0.13, y + 1.2, center + 0.13, y + 2.8)
        ring_vias(cell, VIA1, center - 0.095, y + 1.3, center + 0.095, y + 2.7)
    box(cell, METAL2, X0, y + 1.2, X0 + ROW_LENGTH, y + 2.8)
    x = X0 + DRAIN_SPINE
    ring_vias(cell, VIA2, x - 0.095, y + 1.3, x + 0.095, y + 2.7)

    # Strap the tap rail on Metal1 and Metal2
    rail_left = X0 - 4.8 if kind == "nmos" else X0 - 0.3
    box(cell, METAL1, rail_left, y + tap_bottom + 0.03, 0, y + tap_bottom + 0.97)
    box(cell, METAL2, X0 - 0.3, y + tap_bottom + 0.05, 0, y + tap_bottom + 0.95)
    ring_vias(cell, VIA1, X0 - 0.2, y + tap_bottom + 0.15, -0.25, y + tap_bottom + 0.85)
    for left, right in (VSS_LINES if kind == "nmos" else VDDI_LINES):
        ring_vias(cell, VIA2, X0 + left + 0.05, y + tap_bottom + 0.15,
             min(X0 + right - 0.05, -0.25), y + tap_bottom + 0.85)


def draw_half(layout):
    cell = layout.create_cell("ring_half")

    # Place NMOS lowest, next to the channel, and both PMOS rows above in one well
    draw_row(layout, cell, "nmos", Y_NMOS, 4.45)
    for y in Y_PMOS:
        draw_row(layout, cell, "pmos", y, 4.55)
    box(cell, NWELL, X0 - 0.6, Y_PMOS[0] - 0.7, 0, Y_PMOS[1] + 5.95)

    # Run spines from the channel up through the three rows
    top = Y_PMOS[1] - 0.1
    for spine, spine_top in ((INPUT_SPINE, top), (LATCH_SPINE, top), (DRAIN_SPINE, Y_PMOS[1] + 3.3)):
        box(cell, METAL3, X0 + spine - SPINE / 2, 0.45, X0 + spine + SPINE / 2, spine_top)

    # Run supply lines through the whole stage height
    for left, right in VDDI_LINES + VSS_LINES:
        box(cell, METAL3, X0 + left, 0, X0 + right, STAGE_HEIGHT)
    return cell


def draw_stage(layout, half):
    cell = layout.create_cell("ring_stage")

    # Mirror the N side on the P side, so every P and N wire has its twin
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(0, 0)))
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))

    # Tie substrate and well across both sides
    width = 2 * (-X0 + 4.7)
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "%.2fu" % width, "l": "1u"})
    cell.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(-width / 2, Y_NMOS + 4.45)))
    width = 2 * (-X0 + 0.3)
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "%.2fu" % width, "l": "1u"})
    for y in Y_PMOS:
        cell.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(-width / 2, y + 4.55)))
    return cell


def draw_dummy(layout):
    cell = layout.create_cell("ring_dummy")
    device = layout.create_cell("nmos", "SG13_dev", {"w": "4u", "l": "0.13u", "ng": "4"})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(0, 0)))

    # Tie the four gates and bring them down to the output track
    box(cell, GATPOLY, 0.25, -0.52, 2.09, -0.105)
    for finger in range(4):
        center = 0.405 + finger * 0.51
        box(cell, CONT, center - 0.08, -0.39, center + 0.08, -0.23)
    box(cell, METAL1, -0.75, -0.44, 2.09, -0.18)
    box(cell, METAL1, -0.75, N_OUT - (Y_NMOS + 1.5) - 0.25, -0.45, -0.18)

    # Run drains and sources up into the substrate rail
    for region in range(5):
        x = 0.07 + region * 0.51
        box(cell, METAL1, x, 0.9, x + 0.16, 3.1)
    return cell


def draw_ring(layout):
    cell = layout.create_cell("ring")
    half = draw_half(layout)
    stage = draw_stage(layout, half)
    dummy = draw_dummy(layout)

    axis = -X0 + MARGIN
    right_edge = 2 * axis
    bottom = STRAP + STRAP_GAP
    stages_top = bottom + 4 * STAGE_HEIGHT

    def left(offset):
        return axis + X0 + offset

    def right(offset):
        return axis - X0 - offset

    # Stack the stages 0, 3, 1, 2 from the top on one mirror axis.
    # A 2 x 2 fold would translate stages against each other, and then P and N of a link
    # can no longer be mirror images. This order keeps every link within two stages and
    # makes the crossed feedback from 3 to 0 a single hop.
    order = (0, 3, 1, 2)
    origin = {}
    for position, number in enumerate(order):
        origin[number] = bottom + (3 - position) * STAGE_HEIGHT
        cell.insert(pya.DCellInstArray(stage.cell_index(), pya.DTrans(axis, origin[number])))

    # Carry each stage output to the next stage on an outer through track
    through = {0: THROUGH[0], 1: THROUGH[0], 2: THROUGH[1], 3: THROUGH[2]}
    pins = {}
    for number in range(4):
        y = origin[number]
        following = (number + 1) % 4
        x_left, x_right = left(through[number]), right(through[number])

        # Lead P out to the left pin, its drain spine and the N side latch
        track_y = y + P_OUT
        box(cell, METAL2, 0, track_y - TRACK / 2, right(LATCH_SPINE) + 0.25, track_y + TRACK / 2)
        for x in (x_left, left(DRAIN_SPINE), right(LATCH_SPINE)):
            box(cell, VIA2, x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
        pin = pya.DBox(0, track_y - 0.6, 1.2, track_y + 0.6)
        pins["P%d" % number] = [pin]

        # Lead N out the same way, mirrored
        track_y = y + N_OUT
        box(cell, METAL2, left(LATCH_SPINE) - 0.25, track_y - TRACK / 2, right_edge, track_y + TRACK / 2)
        for x in (x_right, right(DRAIN_SPINE), left(LATCH_SPINE)):
            box(cell, VIA2, x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)
        pins["N%d" % number] = [pya.DBox(right_edge - 1.2, track_y - 0.6, right_edge, track_y + 0.6)]

        # Drop both outputs into the following stage, crossed into stage 0
        target = origin[following]
        if following == 0:
            p_land, n_land = right(INPUT_SPINE), left(INPUT_SPINE)
        else:
            p_land, n_land = left(INPUT_SPINE), right(INPUT_SPINE)
        for x_through, x_land, start, end in ((x_left, p_land, y + P_OUT, target + P_IN),
                                              (x_right, n_land, y + N_OUT, target + N_IN)):
            box(cell, METAL3, x_through - SPINE / 2, min(start, end) - 0.25,
                x_through + SPINE / 2, max(start, end) + 0.25)
            box(cell, METAL2, min(x_through, x_land) - 0.25, end - TRACK / 2,
                max(x_through, x_land) + 0.25, end + TRACK / 2)
            for x in (x_through, x_land):
                box(cell, VIA2, x - 0.095, end - 0.095, x + 0.095, end + 0.095)

        # Load outputs 1 to 3 with the level shifter's input gates
        if number > 0:
            dummy_y = y + Y_NMOS + 1.5
            cell.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(left(-4.0), dummy_y)))
            cell.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(pya.DTrans.M90, right(-4.0), dummy_y)))
            for x, track_y in ((left(-4.0) - 0.6, y + P_OUT), (right(-4.0) + 0.6, y + N_OUT)):
                box(cell, VIA1, x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)

    # Land signal pins on the outer edges
    for (pin,) in pins.values():
        box(cell, METAL3, pin.left, pin.bottom, pin.right, pin.top)
        box(cell, METAL2, pin.left, pin.bottom, pin.right, pin.top)
        ring_vias(cell, VIA2, pin.left + 0.1, pin.bottom + 0.1, pin.right - 0.1, pin.top - 0.1)

    # Spread VSS along the bottom edge and VDDI along the top edge
    vss = pya.DBox(0, 0, right_edge, STRAP)
    vddi = pya.DBox(0, stages_top + STRAP_GAP, right_edge, stages_top + STRAP_GAP + STRAP)
    pins["VSS"] = [vss]
    pins["VDDI"] = [vddi]
    for strap in (vss, vddi):
        box(cell, METAL3, strap.left, strap.bottom, strap.right, strap.top)
        box(cell, METAL2, strap.left + 0.3, strap.bottom + 0.3, strap.right - 0.3, strap.top - 0.3)
        ring_vias(cell, VIA2, strap.left + 0.4, strap.bottom + 0.4, strap.right - 0.4, strap.top - 0.4)
        box(cell, METAL1, strap.left + 0.3, strap.bottom + 0.3, strap.right - 0.3, strap.top - 0.3)
        ring_vias(cell, VIA1, strap.left + 0.4, strap.bottom + 0.4, strap.right - 0.4, strap.top - 0.4)

    # Tie the substrate under VSS and a well of VDDI under its strap
    width = right_edge - 1.0
    ptap = layout.create_cell("ptap1", "SG13_dev", {"w": "%.2fu" % width, "l": "2u"})
    cell.insert(pya.DCellInstArray(ptap.cell_index(), pya.DTrans(0.5, vss.center().y - 1.0)))
    ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "%.2fu" % (width - 0.6), "l": "2u"})
    cell.insert(pya.DCellInstArray(ntap.cell_index(), pya.DTrans(0.8, vddi.center().y - 1.0)))
    box(cell, NWELL, 0.3, vddi.center().y - 1.5, right_edge - 0.3, vddi.center().y + 1.5)

    # Join the supply lines to their straps
    for lines, y1, y2 in ((VDDI_LINES, stages_top, vddi.bottom + 0.5), (VSS_LINES, vss.top - 0.5, bottom)):
        for line_left, line_right in lines:
            box(cell, METAL3, left(line_left), y1, left(line_right), y2)
            box(cell, METAL3, right(line_left), y1, right(line_right), y2)

    # Label every pin
    text_layer = layout.layer(*METAL3_TEXT)
    for name, boxes in pins.items():
        center = boxes[0].center()
        cell.shapes(text_layer).insert(pya.DText(name, pya.DTrans(center.x, center.y)))
    return cell, pins


# ---- P-path, sinks, replica shunt and decap

WIDTH = 209.0
SPINE_LEFT = WIDTH - 5.0
SPINE_RIGHT = WIDTH - 2.0
STRAP_END = SPINE_LEFT - 0.8
CHANNEL = WIDTH - 0.65


# The kit's MOS PCell puts a 0.3 um S/D region 0.04 um from each finger, so the
# finger pitch is L + 0.38 and strip k is centred 0.15 um into its region.
class Device:
    def __init__(self, x, y, finger_width, length, fingers):
        self.x = x
        self.y = y
        self.pitch = length + 0.38
        self.length = length
        self.fingers = fingers
        self.top = y + finger_width
        self.right = x + fingers * self.pitch + 0.3

    def strip(self, k):
        return self.x + k * self.pitch + 0.15

    def finger(self, j):
        left = self.x + 0.34 + j * self.pitch
        return left, left + self.length


class Pen:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        names = {"poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
                 "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
                 "nwell": (31, 0), "psd": (14, 0), "m3_text": (30, 25)}
        self.layers = {key: layout.layer(*value) for key, value in names.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layers[layer]).insert(box)
        return box

    def square(self, layer, cx, cy, half):
        self.rect(layer, cx - half, cy - half, cx + half, cy + half)

    def via1(self, cx, cy):
        self.square("via1", cx, cy, 0.095)

    def via2(self, cx, cy):
        self.square("via2", cx, cy, 0.095)

    def stack(self, cx, cy):
        self.via1(cx, cy)
        self.rect("m2", cx - 0.3, cy - 0.15, cx + 0.3, cy + 0.15)
        self.via2(cx, cy)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def mos(self, kind, finger_width, length, fingers, x, y):
        params = {"w": "%gu" % round(finger_width * fingers, 3), "l": "%gu" % length,
                  "ng": str(fingers)}
        self.pcell(kind, params, x, y)
        return Device(x, y, finger_width, length, fingers)

    def tap(self, kind, x1, x2, y):
        self.pcell(kind, {"w": "%gu" % round(x2 - x1, 3), "l": "1u"}, x1, y)

    def gate_below(self, first, last, x2=None):
        y = first.y
        left = first.finger(0)[0] - 0.15
        right = last.finger(last.fingers - 1)[1] + 0.15
        right = right if x2 is None else max(right, x2)
        self.rect("poly", left, y - 0.52, right, y - 0.105)
        self.rect("m1", left, y - 0.44, right, y - 0.18)
        return y - 0.31

    def gate_contacts(self, device, y):
        for j in range(device.fingers):
            a, b = device.finger(j)
            self.square("cont", (a + b) / 2, y, 0.08)

    def strap(self, device, strips, y1, y2, x1=None, x2=None):
        centres = [device.strip(k) for k in strips]
        count = max(1, int((y2 - y1 - 0.1 + 0.22) / 0.41))
        start = (y1 + y2) / 2 - (count - 1) * 0.205
        for cx in centres:
            self.rect("m1", cx - 0.13, y1, cx + 0.13, y2)
            for i in range(count):
                self.via1(cx, start + i * 0.41)
        left = min(centres) - 0.15 if x1 is None else min(x1, min(centres) - 0.15)
        right = max(centres) + 0.15 if x2 is None else max(x2, max(centres) + 0.15)
        self.rect("m2", left, y1, right, y2)

    def to_rail(self, device, strips, y_rail):
        for k in strips:
            cx = device.strip(k)
            self.rect("m1", cx - 0.08, min(device.y, y_rail), cx + 0.08, max(device.top, y_rail))

    def pin_line(self, net, cx, y_stack, pins):
        self.rect("m3", cx - 0.5, 1.2, cx + 0.5, y_stack + 0.15)
        self.pin(net, cx - 0.5, 0.0, cx + 0.5, 1.2, pins)

    def pin(self, net, x1, y1, x2, y2, pins):
        box = self.rect("m3", x1, y1, x2, y2)
        pins.setdefault(net, []).append(box)
        text = pya.DText(net, pya.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layers["m3_text"]).insert(text)


def draw_ppath(layout):
    cell = layout.create_cell("ppath")
    pen = Pen(layout, cell)
    pins = {}
    y_p = 6.5
    y_vdd_rail = y_p + 5.6
    y_s = 15.0
    y_vss_sink = y_s + 4.6
    y_c = 22.4
    y_vss_mid = y_c + 5.6

    # Place mirrors around the reference
    dac = {}
    x = 3.5
    for name, fingers, finger_width in (("DAC5", 32, 0.8), ("DAC3", 8, 0.8), ("DAC1", 2, 0.8),
                                        ("PREF", 4, 2.0), ("DAC0", 1, 0.8), ("DAC2", 4, 0.8),
                                        ("DAC4", 16, 0.8)):
        dac[name] = pen.mos("pmos", finger_width, 1.0, fingers, x, y_p)
        x = dac[name].right + 0.6

    # Tie mirror gates
    y_gate = pen.gate_below(dac["DAC5"], dac["DAC4"])
    for device in dac.values():
        pen.gate_contacts(device, y_gate)
        pen.to_rail(device, range(0, device.fingers + 1, 2), y_vdd_rail + 0.5)

    # Place switches beside the mirrors
    switch = {}
    x = dac["DAC4"].right + 1.4
    for name, fingers, finger_width in (("SW4", 4, 1.0), ("SW2", 1, 1.0), ("SW0", 1, 0.5),
                                        ("SW1", 1, 0.5), ("SW3", 2, 1.0), ("SW5", 8, 1.0)):
        switch[name] = pen.mos("pmos", finger_width, 0.13, fingers, x, y_p)
        x = switch[name].right + 1.7

    # Draw switch gates and pins
    for name, device in switch.items():
        stack_x = device.right + 0.6
        y_gate = pen.gate_below(device, device, x2=stack_x + 0.3)
        pen.gate_contacts(device, y_gate)
        pen.stack(stack_x, y_gate)
        pen.pin_line("IPB" + name[2], stack_x, y_gate, pins)

    # Run drains to switches
    # The switch order mirrors the DAC order, so the six tracks nest and never cross.
    track_y = 1.75
    for bit in ("5", "3", "1", "0", "2", "4"):
        source = dac["DAC" + bit]
        target = switch["SW" + bit]
        pen.strap(source, range(1, source.fingers + 1, 2), y_p + 0.25, y_p + 0.55)
        pen.strap(target, range(0, target.fingers + 1, 2), y_p + 0.1, y_p + 0.4)
        x_from = source.strip(1)
        x_to = target.strip(0)
        pen.rect("m2", x_from - 0.15, track_y - 0.15, x_from + 0.15, y_p + 0.55)
        pen.rect("m2", x_from - 0.15, track_y - 0.15, x_to + 0.15, track_y + 0.15)
        pen.rect("m2", x_to - 0.15, track_y - 0.15, x_to + 0.15, y_p + 0.4)
        track_y += 0.6

    # Tie reference diode
    pref = dac["PREF"]
    pen.strap(pref, [1, 3], y_p + 0.85, y_p + 1.15)
    pen.rect("m2", pref.strip(1) - 0.15, y_p - 0.46, pref.strip(1) + 0.15, y_p + 1.15)
    pen.via1(pref.strip(1), y_p - 0.31)
    pen.stack(pref.strip(3), y_p - 0.31)
    pen.pin_line("IB_PP", pref.strip(3), y_p - 0.31, pins)

    # Place PSUM and UP source
    psum = pen.mos("pmos", 5.0, 0.5, 2, switch["SW5"].right + 1.8, y_p)
    ups = pen.mos("pmos", 5.0, 0.5, 40, psum.right + 0.6, y_p)
    y_gate = pen.gate_below(psum, ups)
    for device in (psum, ups):
        pen.gate_contacts(device, y_gate)
        pen.to_rail(device, range(0, device.fingers + 1, 2), y_vdd_rail + 0.5)

    # Place UP switch on the US strap
    upw = pen.mos("pmos", 4.0, 0.13, 20, ups.right + 0.6, y_p)
    pen.strap(ups, range(1, 40, 2), y_p + 0.9, y_p + 2.1)
    pen.strap(upw, range(0, 21, 2), y_p + 0.9, y_p + 2.1, x1=ups.strip(1))
    pen.strap(upw, range(1, 20, 2), y_p + 2.5, y_p + 3.7, x2=SPINE_RIGHT)
    for i in range(6):
        for j in range(2):
            pen.via2(SPINE_LEFT + 0.4 + i * 0.44, y_p + 2.88 + j * 0.44)
    stack_x = upw.right + 0.6
    y_gate = pen.gate_below(upw, upw, x2=stack_x + 0.3)
    pen.gate_contacts(upw, y_gate)
    pen.stack(stack_x, y_gate)
    pen.pin_line("UPB", stack_x, y_gate, pins)

    # Merge PMOS implant
    pen.rect("psd", 3.32, y_p - 0.3, upw.right + 0.18, y_p + 5.3)

    # Tie the well
    pen.tap("ntap1", 3.3, upw.right + 1.2, y_vdd_rail)
    pen.rect("nwell", 3.0, y_p - 0.9, upw.right + 1.5, y_vdd_rail + 1.24)

    # Place shunt capacitor
    csh = pen.mos("nmos", 5.0, 4.0, 30, 3.5, y_c)
    y_gate = pen.gate_below(csh, csh)
    pen.gate_contacts(csh, y_gate)
    pen.to_rail(csh, range(0, 31), y_vss_mid + 0.5)

    # Lay shunt resistor flat
    resistor_x = csh.right + 1.0 + 15.61
    resistor_y = y_c + 1.5
    pen.pcell("rppd", {"w": "2u", "l": "15u"}, resistor_x, resistor_y, rotation=90)
    head_left = resistor_x - 15.28
    head_right = resistor_x + 0.28
    pen.rect("m1", head_left - 0.15, y_gate - 0.13, head_left + 0.15, resistor_y + 1.0)
    pen.rect("m1", csh.right - 0.5, y_gate - 0.13, head_left + 0.15, y_gate + 0.13)

    # Place VIC pair side by side
    rvic = pen.mos("nmos", 1.0, 0.26, 4, resistor_x + 1.2, y_c)
    vic = pen.mos("nmos", 1.0, 0.26, 34, rvic.right + 0.6, y_c)
    y_gate = pen.gate_below(rvic, vic)
    for device in (rvic, vic):
        pen.gate_contacts(device, y_gate)
        pen.to_rail(device, range(0, device.fingers + 1, 2), y_vss_mid + 0.5)

    # Join replica drain and resistor
    vrddi_track = y_c + 4.55
    pen.via1(head_right, resistor_y + 1.0)
    pen.rect("m2", head_right - 0.15, y_c + 0.35, head_right + 0.15, vrddi_track + 0.15)
    pen.strap(rvic, [1, 3], y_c + 0.35, y_c + 0.65, x1=head_right - 0.15)
    pen.rect("m2", head_right - 0.15, vrddi_track - 0.15, CHANNEL + 0.15, vrddi_track + 0.15)

    # Place DN switch
    dnw = pen.mos("nmos", 4.0, 0.13, 10, vic.right + 1.2, y_c)
    y_gate = pen.gate_below(dnw, dnw)
    pen.gate_contacts(dnw, y_gate)
    jog_x = (vic.right + dnw.x) / 2
    pen.strap(vic, range(1, 34, 2), y_c + 0.35, y_c + 0.65, x2=jog_x + 0.2)
    pen.rect("m2", jog_x - 0.2, y_c + 0.35, jog_x + 0.2, y_c + 3.6)
    pen.strap(dnw, range(1, 10, 2), y_c + 2.4, y_c + 3.6, x1=jog_x - 0.2, x2=SPINE_RIGHT)
    for i in range(6):
        for j in range(3):
            pen.via2(SPINE_LEFT + 0.4 + i * 0.44, y_c + 2.56 + j * 0.44)
    pen.strap(dnw, range(0, 11, 2), y_c + 0.8, y_c + 2.0)

    # Place sink mirrors under the DN switch
    dns_x = round(dnw.right + 0.5 - (40 * 2.38 + 0.3), 3)
    ncopy = pen.mos("nmos", 4.0, 2.0, 2, round(dns_x - 0.6 - 5.06, 3), y_s)
    nsum = pen.mos("nmos", 4.0, 2.0, 2, round(ncopy.x - 0.6 - 5.06, 3), y_s)
    dns = pen.mos("nmos", 4.0, 2.0, 40, dns_x, y_s)
    y_gate = pen.gate_below(nsum, dns)
    for device in (nsum, ncopy, dns):
        pen.gate_contacts(device, y_gate)
        pen.to_rail(device, range(0, device.fingers + 1, 2), y_vss_sink + 0.5)
    pen.tap("ptap1", nsum.x - 0.5, dns.right + 0.5, y_vss_sink)

    # Run DS riser
    riser_x = dnw.strip(10)
    pen.strap(dns, range(1, 40, 2), y_s + 1.4, y_s + 2.6, x2=riser_x + 0.5)
    pen.rect("m2", riser_x - 0.5, y_s + 1.4, riser_x + 0.5, y_c + 2.0)

    # Collect SUM bus
    sum_x = nsum.strip(1)
    bus_low, bus_high = y_p + 1.3, y_p + 1.6
    for device in switch.values():
        for k in range(1, device.fingers + 1, 2):
            cx = device.strip(k)
            pen.rect("m1", cx - 0.08, device.y, cx + 0.08, bus_high)
            pen.rect("m1", cx - 0.13, bus_low, cx + 0.13, bus_high)
            pen.via1(cx, (bus_low + bus_high) / 2)
    pen.rect("m2", sum_x - 0.15, bus_low, switch["SW5"].strip(switch["SW5"].fingers) + 0.15, bus_high)

    # Lift SUM to sink gates
    pen.strap(nsum, [1], y_s + 1.4, y_s + 2.6)
    pen.rect("m2", sum_x - 0.15, bus_low, sum_x + 0.15, y_s + 2.6)
    pen.via1(sum_x, y_s - 0.31)

    # Run PSUM down
    psum_track = 13.6
    pen.strap(ncopy, [1], y_s + 1.4, y_s + 2.6)
    pen.rect("m2", ncopy.strip(1) - 0.15, psum_track - 0.15, ncopy.strip(1) + 0.15, y_s + 2.6)
    pen.rect("m2", ncopy.strip(1) - 0.15, psum_track - 0.15, psum.strip(1) + 0.15, psum_track + 0.15)
    pen.strap(psum, [1], y_p + 2.0, y_p + 2.3)
    pen.rect("m2", psum.strip(1) - 0.15, y_p - 0.46, psum.strip(1) + 0.15, psum_track + 0.15)
    pen.via1(psum.strip(1), y_p - 0.31)

    # Bring in VCTRL and DN
    vctrl_x, dn_x = 0.5, 2.1
    pen.rect("m2", vctrl_x - 0.15, 0.0, vctrl_x + 0.15, y_c - 0.16)
    pen.rect("m2", vctrl_x - 0.15, y_c - 0.46, rvic.strip(1) + 0.15, y_c - 0.16)
    pen.via1(rvic.strip(1), y_c - 0.31)
    pen.rect("m2", dn_x - 0.15, 0.0, dn_x + 0.15, y_c - 1.0)
    dn_stub = dnw.strip(1)
    pen.rect("m2", dn_x - 0.15, y_c - 1.3, dn_stub + 0.15, y_c - 1.0)
    pen.rect("m2", dn_stub - 0.15, y_c - 1.3, dn_stub + 0.15, y_c - 0.16)
    pen.via1(dn_stub, y_c - 0.31)
    for net, cx in (("VCTRL", vctrl_x), ("DN", dn_x)):
        pen.via2(cx, 0.6)
        pen.pin(net, cx - 0.5, 0.0, cx + 0.5, 1.2, pins)

    # Place decap rows
    y_a = y_vss_mid + 1.6
    y_b = y_a + 6.2
    y_vss_top = y_b + 5.6
    row_a = pen.mos("nmos", 5.0, 4.0, 45, 3.5, y_a)
    row_b = pen.mos("nmos", 5.0, 4.0, 45, 3.5, y_b)
    pen.tap("ptap1", 3.0, row_a.right + 0.5, y_vss_mid)
    pen.tap("ptap1", 3.0, row_a.right + 0.5, y_vss_top)
    pen.to_rail(row_a, range(0, 46), y_vss_mid + 0.5)
    pen.to_rail(row_b, range(0, 46), y_vss_top + 0.5)

    # Share one gate bar
    y_gate = (row_a.top + row_b.y) / 2
    left = row_a.finger(0)[0] - 0.15
    right = row_a.finger(44)[1] + 0.15
    pen.rect("poly", left, row_a.top + 0.105, right, row_b.y - 0.105)
    pen.rect("m1", left, y_gate - 0.15, right, y_gate + 0.15)
    pen.gate_contacts(row_a, y_gate)
    for j in range(45):
        pen.stack(row_a.finger(j)[0] + 3.0, y_gate)

    # Tie top rail down
    ties = [row_a.strip(k) for k in range(0, 46, 5)]
    for cx in ties:
        pen.rect("m2", cx - 0.15, y_vss_mid + 0.2, cx + 0.15, y_vss_top + 0.8)
        for y in (y_vss_mid + 0.5, y_vss_top + 0.5):
            pen.via1(cx, y)
        pen.via2(cx, y_vss_mid + 0.5)
    top = y_vss_top + 1.2

    # Strap VDD
    pen.rect("m3", 0.0, y_p + 1.9, STRAP_END, y_vdd_rail + 1.2)
    x = 5.0
    while x < upw.right:
        if abs(x - sum_x) > 0.8 and abs(x - psum.strip(1)) > 0.8:
            pen.stack(x, y_vdd_rail + 0.5)
        x += 3.0
    pen.pin("VDD", 0.0, y_p + 2.5, 1.5, y_vdd_rail + 0.6, pins)

    # Strap VSS
    pen.rect("m3", 0.0, y_s + 0.4, STRAP_END, y_vss_sink + 1.2)
    pen.rect("m3", 0.0, y_c + 1.6, STRAP_END, row_a.top - 0.8)
    pen.rect("m3", 0.0, y_s + 0.4, 2.6, row_a.top - 0.8)
    x = nsum.x
    while x < dns.right:
        if abs(x - riser_x) > 1.2:
            pen.stack(x, y_vss_sink + 0.5)
        x += 3.0
    x = 6.0
    while x < row_a.right:
        if all(abs(x - cx) > 1.0 for cx in ties):
            pen.stack(x, y_vss_mid + 0.5)
        x += 3.0
    pen.pin("VSS", 0.0, y_s + 1.0, 1.5, y_c + 4.0, pins)

    # Strap VDDI
    pen.rect("m3", 0.0, row_a.top - 0.2, SPINE_RIGHT, top)
    pen.rect("m3", SPINE_LEFT, y_p + 2.5, SPINE_RIGHT, top)
    for x in (10.0, 50.0, 90.0, 130.0, 170.0):
        pen.pin("VDDI", x, top - 1.2, x + 2.0, top, pins)

    # Take VRDDI to the top
    pen.rect("m2", CHANNEL - 0.15, vrddi_track - 0.15, CHANNEL + 0.15, top)
    pen.via2(CHANNEL, top - 0.4)
    pen.pin("VRDDI", WIDTH - 1.2, top - 1.2, WIDTH, top, pins)

    return cell, pins


def main():
    output = os.environ.get("DCO_GDS", "build/layout/dco.gds")
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("dco")
    dcr, dcr_pins = draw_dcr(layout)
    ring, ring_pins = draw_ring(layout)
    ppath, ppath_pins = draw_ppath(layout)

    # ring on the left, beside the DCR's supply trunks, so its VDDI and VSS straps reach them
    # across the trunks on Metal4
    ring_x, ring_y = 0.0, 48.6
    place(top, ring, ring_x, ring_y)

    # DCR above the P-path part, bottom aligned with the ring
    dcr_x, dcr_y = ring.dbbox().right + 3.0, ring_y
    place(top, dcr, dcr_x, dcr_y)

    # P-path part below the DCR, right of the supply trunks, which drop down to its side pins
    ppath_x, ppath_y = dcr_x + 14.0, 0.0
    place(top, ppath, ppath_x, ppath_y)

    def moved(pins, x, y):
        return {net: [pya.DBox(pin.left + x, pin.bottom + y, pin.right + x, pin.top + y) for pin in boxes]
                for net, boxes in pins.items()}

    dcr_pins = moved(dcr_pins, dcr_x, dcr_y)
    ring_pins = moved(ring_pins, ring_x, ring_y)
    ppath_pins = moved(ppath_pins, ppath_x, ppath_y)
    vss, vdd, vddi, vrddi = (dcr_pins[net][0] for net in ("VSS", "VDD", "VDDI", "VRDDI"))

    # VDD trunk down to the P-path part's VDD pin
    pin = ppath_pins["VDD"][0]
    box(top, "Metal3", vdd.left, pin.bottom, vdd.right, dcr_y + 0.5)
    box(top, "Metal3", vdd.left, pin.bottom, pin.right, pin.top)

    # VSS trunk down to the P-path part's VSS pin, over the VDD trunk on Metal4
    pin = ppath_pins["VSS"][0]
    box(top, "Metal3", vss.left, pin.bottom, vss.right, dcr_y + 0.5)
    box(top, "Metal4", vss.left + 0.2, pin.bottom + 0.5, pin.right - 0.1, pin.top - 0.5)
    vias(top, 3, vss.left + 0.2, pin.bottom + 0.5, vss.right - 0.2, pin.top - 0.5)
    vias(top, 3, pin.left + 0.1, pin.bottom + 0.5, pin.right - 0.1, pin.top - 0.5)

    # ring straps to the VSS and VDDI trunks on Metal4
    for net, trunk in (("VSS", vss), ("VDDI", vddi)):
        strap = ring_pins[net][0]
        box(top, "Metal4", strap.right - 8.0, strap.bottom + 0.5, trunk.right - 0.2, strap.top - 0.5)
        vias(top, 3, strap.right - 8.0, strap.bottom + 0.5, strap.right - 1.0, strap.top - 0.5)
        vias(top, 3, trunk.left + 0.2, strap.bottom + 0.5, trunk.right - 0.2, strap.top - 0.5)

    # VDDI trunk down into the channel over the P-path part, a Metal4 bus along it and a drop
    # onto each of the part's VDDI pins at the decap
    channel_bottom = max(pin.top for pin in ppath_pins["VDDI"]) + 1.4
    box(top, "Metal3", vddi.left, channel_bottom, vddi.right, dcr_y + 0.5)
    drops = ppath_pins["VDDI"]
    box(top, "Metal4", vddi.left + 0.2, channel_bottom, max(pin.right for pin in drops), channel_bottom + 3.0)
    vias(top, 3, vddi.left + 0.2, channel_bottom + 0.2, vddi.right - 0.2, channel_bottom + 2.8)
    for pin in drops:
        box(top, "Metal4", pin.left, pin.bottom, pin.right, channel_bottom + 3.0)
        vias(top, 3, pin.left + 0.1, pin.bottom + 0.1, pin.right - 0.1, pin.top - 0.1)

    # VRDDI from the P-path part's corner pin up into the channel and over to its trunk
    pin = ppath_pins["VRDDI"][0]
    box(top, "Metal3", pin.left, pin.bottom, pin.right, channel_bottom + 2.0)
    box(top, "Metal3", pin.left, channel_bottom, vrddi.right, channel_bottom + 2.0)
    box(top, "Metal3", vrddi.left, channel_bottom, vrddi.right, dcr_y + 0.5)

    # label the ports: supplies on their trunks, codes at the DCR's top edge, ring phases and
    # P-path controls on their parts' pins
    for net in ("VSS", "VDD", "VDDI", "VRDDI"):
        trunk = dcr_pins[net][0]
        label(top, "Metal3", net, trunk.center().x, trunk.top - 1.0)
    for net, boxes in dcr_pins.items():
        if net.startswith(("BANDB", "FINEB", "REPB")):
            label(top, "Metal3", net, boxes[0].center().x, boxes[0].top - 1.0)
    for pins in (ring_pins, ppath_pins):
        for net, boxes in pins.items():
            if net not in ("VSS", "VDD", "VDDI", "VRDDI"):
                label(top, "Metal3", net, boxes[0].center().x, boxes[0].center().y)

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    layout.write(output)
    print(f"wrote {output}")
    if os.environ.get("DCO_PNG"):
        picture(output, os.environ["DCO_PNG"])


def picture(gds, path):
    """Write a small view of the cell, marked in its first text chunk as generated."""
    view = pya.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 640, 480)

    # put the note right after the PNG header chunk
    with open(path, "rb") as handle:
        data = handle.read()
    note = b"Comment\0generated by make layout-png from layout/dco.py; do not edit"
    chunk = struct.pack(">I", len(note)) + b"tEXt" + note
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + note) & 0xFFFFFFFF)
    header_end = 8 + 8 + 13 + 4
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])
    print(f"wrote {path}")


main()
