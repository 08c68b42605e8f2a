# KLayout (klayout -zz -r): draw cell $top of $gds with the layer properties $lyp into
# $png, $width pixels wide, height to scale; layers listed in $hide ("L/D,L/D") are not
# drawn. Label text shown, no grid.
import pya

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
hidden = set(hide.split(",")) if hide else set()
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    if f"{lp.source_layer}/{lp.source_datatype}" in hidden:
        lp.visible = False
        view.set_layer_properties(it, lp)
    it.next()
view.max_hier()
cv = view.cellview(0)
cv.cell_name = top
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.box()
w = int(width)
h = max(100, int(w * box.height() / box.width()))
view.save_image(png, w, h)
