import os

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

# Coordinates in nm.
TIE = [(ACTIV, (0, 0, 1000, 1000)), (PSD, (-100, -100, 1100, 1100))]


def options():
    # Without timestamps and with a fixed library name a rerun writes the same bytes.
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    save.gds2_libname = "written by tests/cases/rules/make_cases.py"
    return save


def layout_of(cells):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, boxes in cells:
        cell = layout.create_cell(name)
        for layer, (left, bottom, right, top) in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(left, bottom, right, top))
    return layout


def write(folder, name, boxes):
    layout_of([(name, boxes)]).write(os.path.join(folder, name + ".gds"), options())


def nplus(left, bottom, right, top):
    return (ACTIV, (left, bottom, right, top))


# LU.B
def latch_up(folder):
    write(folder, "lub_inside", TIE + [nplus(20400, 0, 20900, 1000)])
    write(folder, "lub_at_limit", TIE + [nplus(20500, 0, 21000, 1000)])
    write(folder, "lub_past", TIE + [nplus(20600, 0, 21100, 1000)])
    write(folder, "lub_whole_past", TIE + [nplus(21100, 0, 21600, 1000)])

    # Wholly beyond 20.5 um, towards 22.5 degrees from the tie's corner.
    write(folder, "lub_oblique", TIE + [nplus(19940, 8845, 20340, 9245)])

    # N+ in the NWell is an NWell tie and is not counted.
    well = [(NWELL, (39000, -1000, 43000, 3000)), nplus(40000, 0, 41000, 1000)]
    write(folder, "lub_nwell", TIE + [nplus(10500, 0, 11000, 1000)] + well)

    write(folder, "lub_no_tie", [nplus(0, 0, 1000, 1000)])
    pmos = [(NWELL, (5000, -1000, 9000, 3000)), (ACTIV, (6000, 0, 7000, 1000)), (PSD, (5900, -100, 7100, 1100))]
    write(folder, "lub_no_nplus", TIE + pmos)

    write(folder, "lub_worse_first", TIE + [nplus(-16500, 0, -16000, 1000), nplus(12000, 0, 12500, 1000)])
    write(folder, "lub_worse_last", TIE + [nplus(-12500, 0, -12000, 1000), nplus(16000, 0, 16500, 1000)])

    # A closed tie ring, whose farthest N+ point is the centre.
    for name, inner in (("lub_ring_inside", 19900), ("lub_ring_past", 20100)):
        outer = inner + 1000
        ring = [
            (ACTIV, (-outer, -outer, outer, -inner)),
            (ACTIV, (-outer, inner, outer, outer)),
            (ACTIV, (-outer, -inner, -inner, inner)),
            (ACTIV, (inner, -inner, outer, inner)),
            (PSD, (-outer - 100, -outer - 100, outer + 100, -inner + 100)),
            (PSD, (-outer - 100, inner - 100, outer + 100, outer + 100)),
            (PSD, (-outer - 100, -inner, -inner + 100, inner)),
            (PSD, (inner - 100, -inner, outer + 100, inner)),
        ]
        write(folder, name, ring + [nplus(-250, -250, 250, 250)])


# WIDE-LINE SPACING
def beside(layer, wide, space, run, other, length=None):
    """A wide line from x = 0 and a second line at the given space to its right, over the given run."""
    length = length or run + 2000
    return [
        (layer, (0, 0, wide, length)),
        (layer, (wide + space, 1000, wide + space + other, 1000 + run)),
    ]


def spacing(folder):
    m1 = METALS["m1"]
    write(folder, "m1e_inside", beside(m1, 310, 230, 1100, 160))
    write(folder, "m1e_at_limit", beside(m1, 310, 220, 1100, 160))
    write(folder, "m1e_past", beside(m1, 310, 210, 1100, 160))
    write(folder, "m1e_short_run", beside(m1, 310, 210, 900, 160))
    write(folder, "m1e_narrow", beside(m1, 290, 210, 1100, 160))

    # The worse line on the left, then on the right.
    for name, left, right in (("m1e_worse_first", 210, 230), ("m1e_worse_last", 230, 210)):
        lines = beside(m1, 310, right, 1100, 160) + [(m1, (-left - 160, 1000, -left, 2100))]
        write(folder, name, lines)

    write(folder, "m1e_both_wide_inside", beside(m1, 310, 230, 1100, 310))
    write(folder, "m1e_both_wide_past", beside(m1, 310, 210, 1100, 310))

    write(folder, "m1f_inside", beside(m1, 10100, 610, 10100, 500))
    write(folder, "m1f_past", beside(m1, 10100, 590, 10100, 500))
    write(folder, "m1f_short_run", beside(m1, 10100, 590, 9900, 500, 12100))

    for metal in ("m2", "m3", "m4", "m5"):
        layer = METALS[metal]
        write(folder, f"{metal}e_inside", beside(layer, 400, 250, 1100, 200))
        write(folder, f"{metal}e_past", beside(layer, 400, 230, 1100, 200))
        write(folder, f"{metal}f_inside", beside(layer, 10100, 610, 10100, 500))
        write(folder, f"{metal}f_past", beside(layer, 10100, 590, 10100, 500))

    write(folder, "m2f_both_wide_past", beside(METALS["m2"], 10100, 590, 10100, 10100))

    tm2 = METALS["tm2"]
    write(folder, "tm2_inside", beside(tm2, 5100, 5100, 51000, 2000))
    write(folder, "tm2_past", beside(tm2, 5100, 4900, 51000, 2000))
    write(folder, "tm2_short_run", beside(tm2, 5100, 4900, 49000, 2000, 53000))
    write(folder, "tm2_both_wide_past", beside(tm2, 5100, 4900, 51000, 5100))
    write(folder, "tm2_ind", beside(tm2, 5100, 4900, 51000, 2000) + [(IND, (-1000, -1000, 6100, 54000))])


# FILES THAT MUST NOT BE READ AS A CELL
def broken(folder):
    with open(os.path.join(folder, "garbled.gds"), "w") as file:
        file.write("This is not a GDS file. It was written by tests/cases/rules/make_cases.py.\n")

    layout_of([("one", [nplus(0, 0, 1000, 1000)]), ("two", TIE)]).write(os.path.join(folder, "two_tops.gds"), options())
    layout_of([]).write(os.path.join(folder, "no_cell.gds"), options())

    # The first 200 bytes of a whole case, cut inside the boundary records.
    with open(os.path.join(folder, "lub_inside.gds"), "rb") as file:
        head = file.read(200)
    with open(os.path.join(folder, "truncated.gds"), "wb") as file:
        file.write(head)


folder = globals().get("out") or os.path.dirname(os.path.abspath(__file__))
os.makedirs(folder, exist_ok=True)
latch_up(folder)
spacing(folder)
broken(folder)
