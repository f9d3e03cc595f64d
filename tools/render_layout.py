# Layout picture
import os
import pya

# draw every level of the GDS with the kit's layer colours
view = pya.LayoutView()
view.load_layout(os.environ["GDS"], True)
view.load_layer_props(os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
size = int(os.environ.get("SIZE", "900"))
view.save_image(os.environ["PNG"], size, size)
print(f"wrote {os.environ['PNG']}")
