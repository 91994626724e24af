# Test input for the XOR's window search (flow/xor_kit.py): a cell made of sky130_fd_sc_hd__fill_2,
# sky130_fd_sc_hd__dlxtp_1 and sky130_fd_sc_hd__fill_1 side by side, written to out; the XOR must
# find the kit's dlxtp_1 inside it at x 0.92 um with an XOR of 0.
# usage: klayout -b -r tests/faults/xor_window.py -rd kit=KIT.gds -rd out=OUT.gds
import klayout.db as db

ly = db.Layout()
ly.read(kit)
top = ly.create_cell("xor_window_case")
x = 0
for name in ("sky130_fd_sc_hd__fill_2", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__fill_1"):
    c = ly.cell(name)
    top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
    x += db.Region(c.begin_shapes_rec(ly.layer(81, 4))).bbox().width()
ly.write(out, db.SaveLayoutOptions())
