import os
import klayout.lay as lay

gds = globals().get("gds", "build/layout/resonator.gds")
png = globals().get("png", "doc/resonator_layout.png")
size = int(globals().get("size", "900"))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", "").split(":")[0], "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, size, size)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
