# KLayout XOR of diffusion, poly, li1 and met1 of each of our cells against every
# sky130_fd_sc_hd cell of the same width, in the four row orientations.
# Tcl cannot read GDS geometry, so this one step is KLayout Python.
# usage: klayout -b -r flow/xor_kit.py -rd kit=KIT.gds -rd ours="a.gds:cellA b.gds:cellB" -rd report=OUT.txt
import klayout.db as db

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]  # diff, poly, li1, met1
BOUND = (81, 4)  # areaid.standardc gives the cell box

def cell_regions(layout, cell):
    box = db.Region(cell.begin_shapes_rec(layout.layer(*BOUND))).bbox()
    regs = {}
    for ld in LAYERS:
        li = layout.find_layer(*ld)
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        # only what lies inside the cell box (rails and nwell reach beyond it)
        regs[ld] = (r & db.Region(box)).moved(-box.left, -box.bottom)
    return box.width(), box.height(), regs

def oriented(regs, w, h, orient):
    t = {"R0": db.Trans(0, False, 0, 0), "MX": db.Trans(2, True, 0, h),
         "MY": db.Trans(0, True, w, 0), "R180": db.Trans(2, False, w, h)}[orient]
    return {ld: r.transformed(t) for ld, r in regs.items()}

def xor_area(a, b):
    return sum((a[ld] ^ b[ld]).area() for ld in LAYERS)

kit_gds = globals()["kit"]
kit = db.Layout(); kit.read(kit_gds)
kitcells = {}
for c in kit.each_cell():
    if c.name.startswith("sky130_fd_sc_hd__") and kit.find_layer(*BOUND) is not None:
        w, h, regs = cell_regions(kit, c)
        if w > 0:
            kitcells.setdefault(w, []).append((c.name, regs))

lines = []
for item in globals()["ours"].split():
    path, name = item.split(":")
    ly = db.Layout(); ly.read(path)
    w, h, regs = cell_regions(ly, ly.cell(name))
    best = None
    for kname, kregs in kitcells.get(w, []):
        for o in ("R0", "MX", "MY", "R180"):
            a = xor_area(oriented(regs, w, h, o), kregs) * ly.dbu * ly.dbu
            if best is None or a < best[0]:
                best = (a, kname, o)
    if best is None:
        lines.append("%s width %.2f um: no kit cell of this width, xor_min_um2 none" % (name, w * ly.dbu))
    else:
        lines.append("%s width %.2f um: %d kit cells compared, xor_min_um2 %.4f (%s %s)" %
                     (name, w * ly.dbu, len(kitcells[w]), best[0], best[1], best[2]))
open(globals()["report"], "w").write("\n".join(lines) + "\n")
