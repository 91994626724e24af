# What reaches the left and right edges of kit cells: the distance (um) from each edge to the
# nearest diffusion, tap, poly, li1 and met1 (li1/met1 between the rails only) and whether the
# cell carries hvtp; the evidence for flow/pairs_kit.txt's choice. KLayout Python (GDS geometry).
# usage: klayout -b -r flow/kit_edges.py -rd kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds -rd cells=FILE
#   FILE: one cell name per line (the first word of each line that starts with sky130_fd_sc_hd__)
import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}
ly = db.Layout()
ly.read(kit)
names = [l.split()[0] for l in open(cells) if l.startswith("sky130_fd_sc_hd__")]
print("| cell | width | diff | tap | poly | li1 | met1 | hvtp |")
print("|---|---|---|---|---|---|---|---|")
for name in names:
    c = ly.cell(name)
    box = db.Region(c.begin_shapes_rec(ly.layer(81, 4))).bbox()
    row = ["%s" % name, "%.2f" % (box.width() * ly.dbu)]
    for k, ld in LAYERS.items():
        r = db.Region(c.begin_shapes_rec(ly.layer(*ld))).merged()
        if k in ("li1", "met1"):
            r = r & db.Region(db.Box(box.left, int(0.3 / ly.dbu), box.right, int(2.42 / ly.dbu)))
        if r.is_empty():
            row.append("-")
            continue
        bb = r.bbox()
        row.append("%.3f / %.3f" % ((bb.left - box.left) * ly.dbu, (box.right - bb.right) * ly.dbu))
    row.append("yes" if not db.Region(c.begin_shapes_rec(ly.layer(78, 44))).is_empty() else "no")
    print("| " + " | ".join(row) + " |")
