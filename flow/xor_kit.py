# KLayout XOR of diffusion, poly, li1 and met1 of each of our cells against every
# sky130_fd_sc_hd cell no wider than it, at every site-aligned window, in the four row orientations.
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
kitcells = []
for c in kit.each_cell():
    if c.name.startswith("sky130_fd_sc_hd__") and kit.find_layer(*BOUND) is not None:
        w, h, regs = cell_regions(kit, c)
        if w > 0:
            kitcells.append((c.name, w, regs))

SITE = int(round(0.46 / kit.dbu))

# Every kit cell no wider than ours is compared with every site-aligned window of ours of its
# width (a kit cell copied into a wider cell of ours shows there as a window), in the four row
# orientations; a cell with no kit cell to compare is "not run".


def window(regs, x, w):
    """our regions between x and x + w, moved to start at 0"""
    box = db.Region(db.Box(x, -10 ** 7, x + w, 10 ** 7))
    return {ld: (r & box).moved(-x, 0) for ld, r in regs.items()}


by_width = {}
for kname, kw, kregs in kitcells:
    by_width.setdefault(kw, []).append((kname, kregs, {ld: kregs[ld].area() for ld in LAYERS}))

lines = []
for item in globals()["ours"].split():
    path, name = item.split(":")
    ly = db.Layout(); ly.read(path)
    w, h, regs = cell_regions(ly, ly.cell(name))
    best = None
    n = 0
    for kw in sorted(by_width):
        if kw > w:
            continue
        # a narrower kit cell without devices (fill, tap) matches any empty stretch of ours:
        # it is compared only as a whole cell of the same width
        kits = [k for k in by_width[kw] if kw == w or not k[1][(66, 20)].is_empty()]
        for x in range(0, w - kw + 1, SITE):
            win = window(regs, x, kw)
            warea = {ld: win[ld].area() for ld in LAYERS}
            oriented_win = None
            for kname, kregs, karea in kits:
                n += 4
                # the areas bound the XOR from below in every orientation
                bound = sum(abs(warea[ld] - karea[ld]) for ld in LAYERS) * ly.dbu * ly.dbu
                if best is not None and bound >= best[0]:
                    continue
                if oriented_win is None:
                    oriented_win = {o: oriented(win, kw, h, o) for o in ("R0", "MX", "MY", "R180")}
                for o, wo in oriented_win.items():
                    a = xor_area(wo, kregs) * ly.dbu * ly.dbu
                    if best is None or a < best[0]:
                        best = (a, kname, o, x * ly.dbu)
    if best is None:
        lines.append("%s width %.2f um: no kit cell as narrow, xor not run" % (name, w * ly.dbu))
    else:
        lines.append("%s width %.2f um: %d windows of kit-cell width compared, xor_min_um2 %.4f (%s %s at x %.2f)" %
                     (name, w * ly.dbu, n, best[0], best[1], best[2], best[3]))
open(globals()["report"], "w").write("\n".join(lines) + "\n")
