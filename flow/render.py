# Renders a cell's GDS to a small PNG for its datasheet (KLayout's LayoutView; Tcl cannot draw GDS).
# usage: klayout -zz -r flow/render.py -rd gds=IN.gds -rd cell=NAME -rd png=OUT.png [-rd lyp=FILE.lyp]
import klayout.db as db
import klayout.lay as lay

g = globals()
view = lay.LayoutView()
view.load_layout(g["gds"], True)
if g.get("lyp"):
    view.load_layer_props(g["lyp"])
ly = view.cellview(0).layout()
view.select_cell(ly.cell(g["cell"]).cell_index(), 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
# hide the rails' nwell spill and implants so the devices read clearly
show = {(64, 20), (65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (66, 44)}
it = view.begin_layers()
while not it.at_end():
    p = it.current()
    p.visible = (p.source_layer, p.source_datatype) in show
    view.set_layer_properties(it, p)
    it.next()
view.zoom_fit()
view.save_image(g["png"], 640, 300)
