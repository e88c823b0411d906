# Makes cdac_layout.png from build/cdac.gds (run `make layout` first):
#   $PYTHON_EXE doc/plots/cdac_layout.py
import os
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
view = lay.LayoutView()
view.load_layout(os.path.join(root, "build", "cdac.gds"))
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "plots", "cdac_layout.png"), 1400, 620)
