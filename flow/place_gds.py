# Places the cells of a Magic parent layout (.mag "use"/"transform" lines, 5 nm units) as
# instances in a new top cell over a GDS that holds the cells (flow/gds_cells.tcl), as a
# placer's merge would: the top cell holds instances only.
# klayout -b -r flow/place_gds.py -rd mag=PARENT.mag -rd cells=CELLS.gds -rd out=OUT.gds
import re
import klayout.db as db

ly = db.Layout()
ly.read(cells)
unit = int(round(0.005 / ly.dbu))
top_name = re.sub(r"\.mag$", "", mag.split("/")[-1])
top = ly.create_cell(top_name)
text = open(mag).read()
for name, a, b, c, d, e, f in re.findall(
        r"^use\s+(\S+)\s+\S+\s*\n(?:timestamp[^\n]*\n)?transform\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)",
        text, re.M):
    cell = ly.cell(name)
    if cell is None:
        raise SystemExit("cell %s not in %s" % (name, cells))
    a, b, c, d, e, f = (int(v) for v in (a, b, c, d, e, f))
    # x' = a x + b y + c, y' = d x + e y + f
    if (a, b, d, e) == (1, 0, 0, 1):
        t = db.Trans(0, False, c * unit, f * unit)
    elif (a, b, d, e) == (-1, 0, 0, 1):
        t = db.Trans(2, True, c * unit, f * unit)    # mirror about y axis
    elif (a, b, d, e) == (1, 0, 0, -1):
        t = db.Trans(0, True, c * unit, f * unit)    # mirror about x axis
    elif (a, b, d, e) == (-1, 0, 0, -1):
        t = db.Trans(2, False, c * unit, f * unit)
    else:
        raise SystemExit("unsupported transform %s" % ((a, b, d, e),))
    top.insert(db.CellInstArray(cell.cell_index(), t))
ly.write(out)
