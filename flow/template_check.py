# Template band check: the layers a cell's GDS carries (Magic derives nsdm, psdm and hvtp from the
# devices and adds the mask hints) lie inside the bands of docs/template.md, so that the cell
# abuts any other cell of the template and any sky130_fd_sc_hd cell.
# Tcl cannot read GDS geometry, so this one step is KLayout Python.
# usage: klayout -b -r flow/template_check.py -rd gds=CELL.gds -rd cell=NAME [-rd damage=RULE]
#   damage=RULE adds one shape one grid step (5 nm) past that rule's band before checking (the
#   just-past case of the test: the check must then fail); damage=RULE:inside adds it exactly
#   at the band's edge (the check must still pass).
# Prints "template ok ..." or "template FAIL <rule>: ..." lines; exit status 1 on a failure.
import sys
import klayout.db as db

STEP = 0.005
# rule: layer, band (x from the left edge and from the right edge W, y) in um
#   x given as (lo, hi) offsets: lo from 0, hi from W (W + hi)
BANDS = {
    "nwell": ((64, 20), (-0.19, 0.19), (1.305, 2.91)),
    "hvtp": ((78, 44), (0.0, 0.0), (1.25, 2.72)),
    "nsdm": ((93, 44), (0.0, 0.0), (-0.19, 1.015)),
    "psdm": ((94, 20), (0.0, 0.0), (1.355, 2.91)),
    "ndiff": ((65, 20), (0.135, -0.135), (0.235, 0.89)),
    "pdiff": ((65, 20), (0.135, -0.135), (1.48, 2.485)),
    "poly": ((66, 20), (0.105, -0.105), (0.105, 2.615)),
}
# a tap column carries nsdm over its nwell tap and psdm over its substrate tap, as hd's tap cells
# do: nsdm y 1.395..2.53, psdm y 0.19..0.975, within 0.4 um of the tap in x (the tap cell's
# column is one site, sub4_1's two)
TAP = (65, 44)
TAP_REACH = 0.4
TAP_NSDM = (1.395, 2.53)
TAP_PSDM = (0.19, 0.975)
BOUND = (81, 4)


def um(x, dbu):
    return int(round(x / dbu))


def region(layout, cell, ld):
    li = layout.find_layer(*ld)
    return db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()


def band_box(name, w, dbu):
    _, (xlo, xhi), (ylo, yhi) = BANDS[name]
    return db.Box(um(xlo, dbu), um(ylo, dbu), um(w + xhi, dbu), um(yhi, dbu))


def diff_split(layout, cell):
    """n and p diffusion: diffusion under nsdm / psdm (taps excluded)."""
    diff = region(layout, cell, (65, 20))
    return diff & region(layout, cell, (93, 44)), diff & region(layout, cell, (94, 20))


def damaged(layout, cell, rule, w, inside):
    """one rectangle one grid step past (or exactly at) the band's top edge of a rule's layer"""
    dbu = layout.dbu
    ld, (xlo, xhi), (ylo, yhi) = BANDS[rule]
    y = yhi + (0.0 if inside else STEP)
    x0 = max(xlo, 0.0) + 1.0
    box = db.Box(um(x0, dbu), um(y - 0.2, dbu), um(x0 + 0.2, dbu), um(y, dbu))
    layers = [ld]
    if rule == "ndiff":
        layers.append((93, 44))  # an n diffusion is diffusion under nsdm
        box = db.Box(um(x0, dbu), um(0.5, dbu), um(x0 + 0.2, dbu), um(y, dbu))
    if rule == "pdiff":
        layers.append((94, 20))
        box = db.Box(um(x0, dbu), um(2.0, dbu), um(x0 + 0.2, dbu), um(y, dbu))
    for l in layers:
        cell.shapes(layout.layer(*l)).insert(box)


def check(layout, cell):
    dbu = layout.dbu
    bound = region(layout, cell, BOUND).bbox()
    w = bound.width() * dbu
    tap_implant = {"nsdm": db.Region(), "psdm": db.Region()}
    for t in region(layout, cell, TAP).merged().each():
        b = t.bbox()
        x0 = b.left * dbu - TAP_REACH
        x1 = b.right * dbu + TAP_REACH
        above = b.bottom * dbu > 1.3
        ylo, yhi = TAP_NSDM if above else TAP_PSDM
        tap_implant["nsdm" if above else "psdm"].insert(db.Box(um(x0, dbu), um(ylo, dbu), um(x1, dbu), um(yhi, dbu)))
    ndiff, pdiff = diff_split(layout, cell)
    shapes = {"ndiff": ndiff, "pdiff": pdiff}
    faults = []
    for name, (ld, _, _) in BANDS.items():
        r = shapes.get(name, region(layout, cell, ld))
        allowed = db.Region(band_box(name, w, dbu))
        if name in ("nsdm", "psdm"):
            allowed += tap_implant[name]
        out = r - allowed
        if not out.is_empty():
            b = out.bbox()
            faults.append("%s: %d shape(s) outside x %.3f..%.3f, y %.3f..%.3f, first at (%.3f, %.3f)-(%.3f, %.3f)" % (
                name, out.count(), band_box(name, w, dbu).left * dbu, band_box(name, w, dbu).right * dbu,
                BANDS[name][2][0], BANDS[name][2][1], b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu))
    return w, faults


gds = globals()["gds"]
name = globals()["cell"]
layout = db.Layout()
layout.read(gds)
cell = layout.cell(name)
if cell is None:
    print("template FAIL no cell %s in %s" % (name, gds))
    sys.exit(1)
dmg = globals().get("damage", "")
if dmg:
    rule, _, where = dmg.partition(":")
    w0 = region(layout, cell, BOUND).bbox().width() * layout.dbu
    damaged(layout, cell, rule, w0, where == "inside")
w, faults = check(layout, cell)
for f in faults:
    print("template FAIL " + f)
if faults:
    sys.exit(1)
print("template ok %s: nwell, hvtp, nsdm, psdm, n and p diffusion and poly inside the template bands (W %.2f um)" % (name, w))
