# Layout picture for the design notes
import os
import pya

gds = "build/layout/osc.gds"
png = "doc/osc_layout.png"
if not os.path.exists(gds):
    raise SystemExit(f"picture: {gds} is missing, run make layout first")

# Load the drawn core with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Write a small picture
view.save_image(png, 1200, 330)
print(f"picture: wrote {png} from {gds}")
