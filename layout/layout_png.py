# Draws doc/sieve_amp_trim_layout.png from the built GDS: klayout -zz -r layout/layout_png.py \
#   -rd gds=build/layout/sieve_amp_trim.gds -rd png=doc/sieve_amp_trim_layout.png   (make layout-png)
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
colours = {(31, 0): 0xc8e6c8, (1, 0): 0x3c9c3c, (5, 0): 0xd04040, (128, 0): 0xe0a000, (8, 0): 0x4060d0,
           (10, 0): 0xb040c0, (30, 0): 0x20a0a0, (14, 0): 0xf0d0f0}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    lp.visible = key in colours
    if key in colours:
        lp.fill_color = lp.frame_color = colours[key]
        lp.dither_pattern = 5 if key in ((31, 0), (14, 0)) else 1
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 900, 840)
print(f"wrote {png}")
