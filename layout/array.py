#!/usr/bin/env python3
"""Draw the 16 x 16 bitcell array with its replica column: layout/array.py OUT.gds [PICTURES_FOLDER]"""

import sys

import klayout.db as db

# kit layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
BOUNDARY = (189, 0)

ROWS, COLUMNS = 16, 16

# Cell pitch. The width is set by the PMOS pair in its own NWell column between the two NMOS halves
# (0.31 um from the well to either diffusion) and by the two gate contacts beside each NMOS strip;
# the height by the 1 um pull-up gates and the substrate tie row at the VSS edge.
INNER, EDGE, HEIGHT = 6.47, 0.01, 2.50
WIDTH = INNER + 2 * EDGE       # 0.01 um more at each side keeps the word contacts' pads 0.21 um apart
CENTER = INNER / 2

# Every cell is mirror-symmetric about its centre in diffusion and gates, and every gate runs along x,
# so both halves of a cell and all cells of a row face the same way. Rows are mirrored about their
# edges: the VDDC edge (y = 0) carries the well tie and the pull-up sources, the VSS edge (y = HEIGHT)
# the substrate tie row. Coordinates below are in um for the left half of a cell.

# Diffusion strips: read stack (A), access and pull-down (B), pull-up (C)
A_STRIP = (0.51, 0.71)          # w = 0.2
B_STRIP = (1.49, 1.69)          # w = 0.2
C_STRIP = (2.615, 2.765)        # w = 0.15
DOGBONE = 0.05                  # NMOS strips widen to 0.3 um at a contact
NWELL_EDGE = 2.23               # 0.31 um from C's contacts, 0.49 um from B
TAP_END = 1.99                  # substrate tie stops 0.24 um short of the well


def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def contact_at(x, y):
    return box(x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via_at(x, y):
    return box(x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def strip_with_contacts(x1, x2, y1, y2, contacts, dogbone=DOGBONE):
    """A vertical NMOS strip, 0.3 um wide at each contact height (its centre y)."""
    shapes = [(ACTIV, box(x1, y1, x2, y2))]
    xm = (x1 + x2) / 2
    for y in contacts:
        shapes.append((ACTIV, box(x1 - dogbone, y - 0.15, x2 + dogbone, y + 0.15)))
        shapes.append((CONT, contact_at(xm, y)))
    return shapes


# Heights of the contacts and gates (centre of contacts, span of gates)
A_CONTACTS = {"pred": 0.85, "n0": 1.42, "rbl": 1.99}
B_CONTACTS = {"bl": 0.85, "q": 1.42, "vss": 1.99}
LOWER_GATE = (1.07, 1.20)       # data (A) and access (B)
UPPER_GATE = (1.64, 1.77)       # word (A) and pull-down (B)
C_GATE = (0.22, 1.22)           # pull-up, l = 1.0
C_CONTACT_Q = 1.44


def half_devices(kind):
    """Diffusion, gates and contacts of the left half. kind: cell, dummy or replica."""
    shapes = []
    ax1, ax2 = A_STRIP
    bx1, bx2 = B_STRIP
    cx1, cx2 = C_STRIP

    # read stack: the replica's runs the other way up, with its long data gate
    if kind == "replica":
        shapes += strip_with_contacts(ax1, ax2, 0.31, 2.14, [0.46, 1.99])
        shapes.append((GATPOLY, box(ax1 - 0.18, 0.68, ax2 + 0.18, 0.81)))           # word, l = 0.13
        shapes.append((GATPOLY, box(0.09, 0.51, 0.39, 0.81)))                        # its contact pad
        shapes.append((CONT, contact_at(0.24, 0.66)))
        shapes.append((GATPOLY, box(ax1 - 0.18, 0.99, 1.13, 1.77)))                  # data, l = 0.78, on VDDC
        shapes.append((CONT, contact_at(0.98, 1.50)))
    else:
        contacts = list(A_CONTACTS.values())
        if kind == "cell":
            contacts = [A_CONTACTS["pred"], A_CONTACTS["rbl"]]
        shapes += strip_with_contacts(ax1, ax2, 0.70, 2.14, contacts)
        if kind == "cell":
            # N0 is drawn 0.3 um wide like a dummy's, whose N0 is contacted to VSS
            shapes.append((ACTIV, box(ax1 - DOGBONE, 1.27, ax2 + DOGBONE, 1.57)))
        shapes.append((GATPOLY, box(ax1 - 0.18, *LOWER_GATE[:1], 1.13, LOWER_GATE[1])))   # data
        shapes.append((GATPOLY, box(0.83, 0.985, 1.13, 1.285)))                      # its contact pad
        shapes.append((CONT, contact_at(0.98, 1.135)))
        shapes.append((GATPOLY, box(0.09, UPPER_GATE[0], ax2 + 0.18, UPPER_GATE[1])))  # word
        shapes.append((GATPOLY, box(0.09, 1.555, 0.39, 1.855)))                      # its contact pad
        shapes.append((CONT, contact_at(0.24, 1.705)))

    # access and pull-down
    shapes += strip_with_contacts(bx1, bx2, 0.70, 2.14, list(B_CONTACTS.values()))
    shapes.append((GATPOLY, box(bx1 - 0.18, LOWER_GATE[0], 2.16, LOWER_GATE[1])))      # access
    shapes.append((GATPOLY, box(1.86, 0.79, 2.16, LOWER_GATE[1])))                    # its contact pad
    shapes.append((CONT, contact_at(2.01, 0.94)))
    if kind == "cell":
        shapes.append((GATPOLY, box(bx1 - 0.18, UPPER_GATE[0], 2.47, UPPER_GATE[1])))  # pull-down, on to the pull-up
        shapes.append((GATPOLY, box(2.34, 1.05, 2.47, UPPER_GATE[1])))
    else:
        # dummy pull-down gate cut from the pull-up and tied down on a pad of its own
        shapes.append((GATPOLY, box(bx1 - 0.18, UPPER_GATE[0], 2.20, UPPER_GATE[1])))
        shapes.append((GATPOLY, box(1.90, 1.555, 2.20, 1.855)))
        shapes.append((CONT, contact_at(2.05, 1.705)))

    # pull-up, source on the shared bar at the VDDC edge
    shapes.append((ACTIV, box(cx1, -0.15, cx2, 1.59)))
    shapes.append((ACTIV, box(cx1 - 0.075, 1.29, cx2 + 0.075, 1.59)))
    shapes.append((CONT, contact_at((cx1 + cx2) / 2, C_CONTACT_Q)))
    shapes.append((CONT, contact_at((cx1 + cx2) / 2, 0.0)))
    shapes.append((GATPOLY, box(cx1 - 0.18, C_GATE[0], cx2 + 0.18, C_GATE[1])))
    shapes.append((PSD, box(cx1 - 0.30, -0.33, cx2 + 0.30, 1.77)))                   # 0.3 um round the gate

    # substrate tie contacts under the VSS rail
    for x in (0.28, 0.88, 1.48):
        shapes.append((CONT, contact_at(x, HEIGHT)))
    return shapes


def half_wiring(kind):
    """Metal of the left half: contacts to lines, and the dummies' ties to the rails."""
    shapes = []
    if kind == "cell":
        # PRED: via straight up to the line
        shapes += [(METAL1, box(0.505, 0.55, 0.715, 0.995)), (VIA1, via_at(0.61, 0.85))]
        # RBL0: jog over the gap to its line
        shapes += [(METAL1, box(0.53, 1.86, 1.245, 2.12)), (VIA1, via_at(1.10, 1.99))]
        # RWL: contact, via and pad up to the wordline
        shapes += [(METAL1, box(0.095, 1.42, 0.32, 1.85)), (VIA1, via_at(0.20, 1.705)),
                   (METAL2, box(0.10, 1.41, 0.30, 2.13)), (VIA2, via_at(0.20, 1.985))]
        # BL
        shapes += [(METAL1, box(1.485, 0.55, 1.695, 0.995)), (VIA1, via_at(1.59, 0.85))]
        # VSS of the pull-down
        shapes.append((METAL1, box(1.51, 1.86, 1.67, HEIGHT)))
    if kind in ("cell", "replica"):
        # WWL: contact, via and pad up to the wordline
        shapes += [(METAL1, box(1.905, 0.56, 2.115, 1.07)), (VIA1, via_at(2.01, 0.705)),
                   (METAL2, box(1.91, 0.45, 2.11, 1.17)), (VIA2, via_at(2.01, 1.025))]
    if kind in ("dummy", "replica"):
        # B: every terminal on VSS but the replica's access gates, which load the write wordline
        shapes.append((METAL1, box(1.51, 0.72, 1.67, HEIGHT)))
        shapes.append((METAL1, box(1.97, 1.575, 2.13, HEIGHT)))
        if kind == "dummy":
            shapes.append((METAL1, box(1.93, 0.81, 2.13, 1.575)))
        # pull-up drain on VDDC
        shapes.append((METAL1, box(2.61, 0.0, 2.77, 1.57)))
    if kind == "dummy":
        # A: every terminal on VSS
        shapes.append((METAL1, box(0.53, 0.72, 0.69, HEIGHT)))
        shapes.append((METAL1, box(0.16, 1.575, 0.32, HEIGHT)))
        shapes.append((METAL1, box(0.69, 1.005, 1.11, 1.265)))
    return shapes


def mirrored(shapes):
    return [(layer, box(INNER - x1, y1, INNER - x2, y2)) for layer, (x1, y1, x2, y2) in shapes]


def cell_shapes(kind):
    """Every shape of one cell: bitcell, dummy or replica."""
    shapes = half_devices(kind) + mirrored(half_devices("dummy" if kind == "replica" else kind))
    shapes += half_wiring(kind)
    if kind == "replica":
        # the right half is the word-load device on RWL and two access gates on WWL, the rest tied off
        right = half_wiring("replica") + [(METAL1, box(0.53, 0.72, 0.69, HEIGHT)), (METAL1, box(0.69, 1.005, 1.11, 1.265))]
        right += [(METAL1, box(0.095, 1.42, 0.32, 1.85)), (VIA1, via_at(0.20, 1.705)),
                  (METAL2, box(0.10, 1.41, 0.30, 2.13)), (VIA2, via_at(0.20, 1.985))]
        shapes += mirrored(right)
        # replica stack: RBLR jogs to its line, the data gate goes to the VDDC strap, the footer to VSS
        shapes += [(METAL1, box(0.53, 0.33, 1.245, 0.62)), (VIA1, via_at(1.10, 0.475)),
                   (METAL1, box(0.095, 0.36, 0.32, 0.805)), (VIA1, via_at(0.20, 0.66)),
                   (METAL2, box(0.10, 0.50, 0.30, 2.13)), (VIA2, via_at(0.20, 1.985)),
                   (METAL1, box(0.505, 1.35, 1.06, 1.65)), (VIA1, via_at(0.61, 1.50)),
                   (METAL1, box(0.53, 1.86, 0.69, HEIGHT))]
    else:
        shapes += mirrored(half_wiring(kind))

    # well, rails and the shared bar with its well tie
    shapes.append((NWELL, box(NWELL_EDGE, -0.46, INNER - NWELL_EDGE, HEIGHT)))
    shapes.append((ACTIV, box(C_STRIP[0] - 0.075, -0.15, INNER - C_STRIP[0] + 0.075, 0.15)))
    shapes.append((CONT, contact_at(CENTER, 0.0)))

    # cross-coupling: each pull-up gate sends a tail across the well gap to a contact on the far side
    left_tail, right_tail = (3.195, 0.45), (3.275, 0.95)
    shapes.append((GATPOLY, box(C_STRIP[1] + 0.18, 0.30, left_tail[0] + 0.15, 0.60)))
    shapes.append((GATPOLY, box(right_tail[0] - 0.15, 0.80, INNER - C_STRIP[1] - 0.18, 1.10)))
    shapes.append((CONT, contact_at(*left_tail)))
    shapes.append((CONT, contact_at(*right_tail)))
    if kind == "cell":
        q = [box(0.90, 1.005, 1.06, 1.57), box(0.90, 1.29, 2.84, 1.57),               # Q: data gate, B and C drains
             box(2.61, 0.87, 2.77, 1.57), box(2.61, 0.87, right_tail[0] + 0.13, 1.03)]  # and on to the right gate
        shapes += [(METAL1, b) for b in q]
        shapes += mirrored([(METAL1, b) for b in q[:2]])
        shapes += [(METAL1, box(INNER - 2.77, 0.37, INNER - 2.61, 1.57)),
                   (METAL1, box(left_tail[0] - 0.13, 0.37, INNER - 2.61, 0.53))]
    else:
        shapes.append((METAL1, box(3.065, 0.0, 3.405, 1.08)))
    return shapes


def edge_shapes():
    """Rails and substrate tie rows, which run on into the neighbouring cells."""
    tap = TAP_END + EDGE
    return [(METAL1, box(0.0, -0.15, WIDTH, 0.15)), (METAL1, box(0.0, HEIGHT - 0.15, WIDTH, HEIGHT + 0.15)),
            (ACTIV, box(0.0, HEIGHT - 0.15, tap, HEIGHT + 0.15)), (ACTIV, box(WIDTH - tap, HEIGHT - 0.15, WIDTH, HEIGHT + 0.15)),
            (PSD, box(-0.03, HEIGHT - 0.18, tap + 0.03, HEIGHT + 0.18)),
            (PSD, box(WIDTH - tap - 0.03, HEIGHT - 0.18, WIDTH + 0.03, HEIGHT + 0.18))]


def make_cell(layout, name, kind):
    cell = layout.create_cell(name)
    for layer, (x1, y1, x2, y2) in cell_shapes(kind):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1 + EDGE, y1, x2 + EDGE, y2))
    for layer, (x1, y1, x2, y2) in edge_shapes():
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    return cell


def label(top, layout, layer, name, x1, y1, x2, y2):
    top.shapes(layout.layer(*PIN[layer])).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = make_cell(layout, "bitcell", "cell")
    dummy = make_cell(layout, "dummy", "dummy")
    replica = make_cell(layout, "replica", "replica")
    top = layout.create_cell("array")

    # dummy column at each side, dummy row at top and bottom; the replica is column 16
    columns, rows = COLUMNS + 3, ROWS + 2
    for row in range(rows):
        for column in range(columns):
            real_row = 0 < row < rows - 1
            if column in (0, columns - 1) or not real_row:
                cell = dummy
            elif column == columns - 2:
                cell = replica
            else:
                cell = bitcell
            x = column * WIDTH
            if row % 2:
                trans = db.DCplxTrans(1, 0, True, x, (row + 1) * HEIGHT)
            else:
                trans = db.DCplxTrans(1, 0, False, x, row * HEIGHT)
            top.insert(db.DCellInstArray(cell.cell_index(), trans))

    height, width = rows * HEIGHT, columns * WIDTH
    m2, m3 = layout.layer(*METAL2), layout.layer(*METAL3)

    # column lines on Metal2, the full height; pins at the bottom edge
    for column in range(COLUMNS):
        x0 = (column + 1) * WIDTH + EDGE
        lines = {f"PL{column}": 0.61, f"RBL0_{column}": 1.10, f"BL{column}": 1.59,
                 f"BLB{column}": INNER - 1.59, f"RBL1_{column}": INNER - 1.10, f"PLB{column}": INNER - 0.61}
        for name, x in lines.items():
            top.shapes(m2).insert(db.DBox(x0 + x - 0.10, 0, x0 + x + 0.10, height))
            label(top, layout, METAL2, name, x0 + x - 0.10, 0, x0 + x + 0.10, 0.40)
    x0 = (COLUMNS + 1) * WIDTH + EDGE
    top.shapes(m2).insert(db.DBox(x0 + 1.00, 0, x0 + 1.20, height))
    label(top, layout, METAL2, "RBLR", x0 + 1.00, 0, x0 + 1.20, 0.40)
    top.shapes(m2).insert(db.DBox(x0 + 0.51, -0.15, x0 + 0.71, height + 0.15))                 # VDDC strap of the replica stack
    for row in range(0, rows + 1, 2):
        top.shapes(layout.layer(*VIA1)).insert(db.DBox(*via_at(x0 + 0.61, row * HEIGHT)))
    # VSS where a real column has BL, so that RBLR has the neighbours of a real read bitline and its load
    top.shapes(m2).insert(db.DBox(x0 + 1.49, -0.15, x0 + 1.69, height + 0.15))
    for row in range(1, rows + 1, 2):
        top.shapes(layout.layer(*VIA1)).insert(db.DBox(*via_at(x0 + 1.59, row * HEIGHT)))

    # wordlines on Metal3 across the row; pins at the left edge
    for row in range(ROWS):
        r = row + 1
        for name, (y1, y2) in {f"RWL{row}": (1.84, 2.13), f"WWL{row}": (0.88, 1.17)}.items():
            if r % 2:
                y1, y2 = (r + 1) * HEIGHT - y2, (r + 1) * HEIGHT - y1
            else:
                y1, y2 = r * HEIGHT + y1, r * HEIGHT + y2
            top.shapes(m3).insert(db.DBox(0, y1, width, y2))
            label(top, layout, METAL3, name, 0, y1, 0.40, y2)

    # rails: VDDC edges at even boundaries, VSS at odd; straps at each side on Metal2
    m1, v1 = layout.layer(*METAL1), layout.layer(*VIA1)
    for boundary in range(rows + 1):
        y = boundary * HEIGHT
        if boundary % 2 == 0:
            top.shapes(m1).insert(db.DBox(-1.0, y - 0.15, 0, y + 0.15))
            top.shapes(v1).insert(db.DBox(*via_at(-0.6, y)))
        else:
            top.shapes(m1).insert(db.DBox(width, y - 0.15, width + 1.0, y + 0.15))
            top.shapes(v1).insert(db.DBox(*via_at(width + 0.6, y)))
    top.shapes(m2).insert(db.DBox(-0.8, -0.15, -0.4, height + 0.15))
    top.shapes(m2).insert(db.DBox(width + 0.4, HEIGHT - 0.15, width + 0.8, height - HEIGHT + 0.15))
    label(top, layout, METAL2, "VDDC", -0.8, height / 2, -0.4, height / 2 + 0.4)
    label(top, layout, METAL2, "VSS", width + 0.4, height / 2, width + 0.8, height / 2 + 0.4)
    top.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(-1.0, -0.46, width + 1.0, height + 0.46))
    return layout, top


def pictures(gds, folder):
    """The whole array and one bitcell, in the kit's layer colours."""
    import os
    import klayout.lay as lay
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(os.path.join(folder, "layout_array.png"), 1000, 380)
    # the close-up shows diffusion, gates, contacts and Metal1 only
    shown = {ACTIV, GATPOLY, CONT, PSD, NWELL, METAL1}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()
    x, y = 3 * WIDTH, 2 * HEIGHT
    view.zoom_box(db.DBox(x - 0.2, y - 0.4, x + WIDTH + 0.2, y + HEIGHT + 0.4))
    view.save_image(os.path.join(folder, "layout_bitcell.png"), 760, 380)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: array.py OUT.gds [PICTURES_FOLDER]")
    layout, top = draw()
    layout.write(sys.argv[1])
    if len(sys.argv) == 3:
        pictures(sys.argv[1], sys.argv[2])
    box_um = top.dbbox()
    print(f"array: {box_um.width():.2f} x {box_um.height():.2f} um, bit pitch {WIDTH:.2f} x {HEIGHT:.2f} um")
