# Integrator array layout
import os

import klayout.db as db

OUTPUT = "build/gds/id_array.gds"

PITCH = 10.6
CAP_SIDE = 8.9
CAP_Y = 5.0
FET_X = 5.0
FET_WIDTH = 2.75
FINGER_PITCH = 0.51
RAIL_BOTTOM = -1.95
RESET_HALF_WIDTH = 0.5

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def cuts(cell, name, x1, y1, x2, y2, size, space):
    """Fill a box with as many square cuts as fit, centred."""
    count_x = max(1, int((x2 - x1 + space) // (size + space)))
    count_y = max(1, int((y2 - y1 + space) // (size + space)))
    start_x = (x1 + x2 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y1 + y2 - count_y * size - (count_y - 1) * space) / 2
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * (size + space)
            y = start_y + j * (size + space)
            box(cell, name, x, y, x + size, y + size)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal pads and via arrays from one metal up to another, in one box."""
    for index in range(METALS.index(bottom), METALS.index(top) + 1):
        box(cell, METALS[index], x1, y1, x2, y2)
    for index in range(METALS.index(bottom), METALS.index(top)):
        cuts(cell, VIAS[index], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.22)


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def place(cell, child, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    cell.insert(db.DCellInstArray(child.cell_index(), transform))


def label(cell, name, metal, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


capacitor = pcell("cmim", w="8.9u", l="8.9u")            # 120 fF integrator
transistor = pcell("pmos", w="22u", l="0.13u", ng="8")   # 120 ohm reset, 2.75 um fingers
well_tap = pcell("ntap1", w="4.38u", l="1u")             # 1 um wide for NBL.a

cap_x = (PITCH - CAP_SIDE) / 2
tab_x1, tab_x2 = 1.05, 2.75
column_x1, column_x2 = 1.4, 2.4
island_y1, island_y2 = CAP_Y - 1.8, CAP_Y - 0.9
sheet_y1 = CAP_Y - 0.6
sheet_y2 = CAP_Y + CAP_SIDE + 0.6

# Half slice: one reset PMOS, its well tap and the wiring of one integrator node.
# The slice centre (reset line) is at x = PITCH, the shared VCC column at x = 0.
half = layout.create_cell("id_half")
place(half, transistor, FET_X, 0)
place(half, well_tap, FET_X, RAIL_BOTTOM)

# Draw the VCC sheet under the plates and its column down to the rail
box(half, "Metal5", 0, sheet_y1, PITCH, sheet_y2)
box(half, "Metal5", 0, RAIL_BOTTOM, 1.0, sheet_y1)
stack(half, "Metal1", "Metal5", 0.12, RAIL_BOTTOM + 0.1, 1.0, -0.55)

# Strap the sources and the well tap to the Metal1 rail
box(half, "Metal1", 0, RAIL_BOTTOM, PITCH, -0.45)
for finger in range(0, 9, 2):
    x = FET_X + 0.07 + finger * FINGER_PITCH
    box(half, "Metal1", x, -0.45, x + 0.16, 0)
box(half, "NWell", FET_X - 0.31, RAIL_BOTTOM - 0.31, PITCH, FET_WIDTH + 0.31)

# Collect the drains on a Metal2 bar
bar_y1, bar_y2 = 1.0, 1.8
for finger in range(1, 9, 2):
    x = FET_X + 0.07 + finger * FINGER_PITCH + 0.08
    box(half, "Metal1", x - 0.105, bar_y1 + 0.05, x + 0.105, bar_y2 - 0.05)
    for y in (bar_y1 + 0.1, bar_y1 + 0.51):
        box(half, "Via1", x - 0.095, y, x + 0.095, y + 0.19)
box(half, "Metal2", column_x1, bar_y1, FET_X + 3.9, bar_y2)

# Take the node up to the top plate
stack(half, "Metal2", "Metal4", column_x1, bar_y1, column_x2, bar_y2)
box(half, "Metal4", column_x1, bar_y1, column_x2, island_y2)
stack(half, "Metal4", "Metal5", column_x1, island_y1, column_x2, island_y2)
tab_center = (column_x1 + column_x2) / 2
via_y = (island_y1 + island_y2) / 2
box(half, "TopVia1", tab_center - 0.21, via_y - 0.21, tab_center + 0.21, via_y + 0.21)

# Run the tab 1.5 um into the plate. The cmim PCell pulls its TopMetal1 in
# to the Vmim array when a side is no whole number of via pitches.
box(half, "TopMetal1", tab_x1, via_y - 0.7, tab_x2, CAP_Y + 1.5)

# Strap the gates on poly and run Metal1 to the slice centre
gate_y1, gate_y2 = FET_WIDTH + 0.18, FET_WIDTH + 0.58
box(half, "GatPoly", FET_X + 0.25, gate_y1, FET_X + 4.13, gate_y2)
for finger in range(8):
    x = FET_X + 0.34 + finger * FINGER_PITCH + 0.065
    box(half, "Cont", x - 0.08, gate_y1 + 0.12, x + 0.08, gate_y1 + 0.28)
box(half, "Metal1", FET_X + 0.25, gate_y1 + 0.02, PITCH, gate_y2 + 0.02)

# Run the reset line on Metal3 to the bottom edge
stack(half, "Metal1", "Metal3", PITCH - RESET_HALF_WIDTH, gate_y1 + 0.02, PITCH, gate_y2 + 0.02)
box(half, "Metal3", PITCH - RESET_HALF_WIDTH, RAIL_BOTTOM, PITCH, gate_y2 + 0.02)

# Tie the end dummy plate to the VCC sheet
dummy = layout.create_cell("id_dummy")
place(dummy, capacitor, cap_x, CAP_Y)
box(dummy, "Metal5", 0, RAIL_BOTTOM, PITCH, sheet_y2)
box(dummy, "Metal1", 0, RAIL_BOTTOM, PITCH, -0.45)
stack(dummy, "Metal1", "Metal5", 0.12, RAIL_BOTTOM + 0.1, 1.0, -0.55)
box(dummy, "TopVia1", tab_center - 0.21, via_y - 0.21, tab_center + 0.21, via_y + 0.21)
box(dummy, "TopMetal1", tab_x1, via_y - 0.7, tab_x2, CAP_Y + 1.5)

# Place the slices mirrored in pairs, dummies at both ends
top = layout.create_cell("id_array")
nodes = ["s0p", "s0n", "s1n", "s1p", "s2p", "s2n", "s3n", "s3p"]
for index, node in enumerate(nodes):
    mirrored = index % 2 == 1
    x = (index + 1) * PITCH if mirrored else index * PITCH
    place(top, half, x, 0, mirrored)
    place(top, capacitor, index * PITCH + cap_x, CAP_Y)
place(top, dummy, 0, 0, True)
place(top, dummy, 8 * PITCH, 0)

# Label the ports on metal
for index, node in enumerate(nodes):
    offset = FET_X + 2.0
    x = (index + 1) * PITCH - offset if index % 2 else index * PITCH + offset
    label(top, node, "Metal2", x, (bar_y1 + bar_y2) / 2)
for slice_index in range(4):
    label(top, f"rst{slice_index}", "Metal3", (2 * slice_index + 1) * PITCH, RAIL_BOTTOM + 0.3)
label(top, "vcc", "Metal1", 4 * PITCH + 0.4, RAIL_BOTTOM + 0.3)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
