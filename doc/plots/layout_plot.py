# Makes doc/plots/CELL_layout.png from build/CELL.gds (run `make layout` first):
#   $PYTHON_EXE doc/plots/layout_plot.py CELL [WIDTH HEIGHT]
import os
import sys
import klayout.lay as lay

if len(sys.argv) not in (2, 4):
    sys.exit("usage: layout_plot.py CELL [WIDTH HEIGHT]")
cell = sys.argv[1]
width, height = (int(sys.argv[2]), int(sys.argv[3])) if len(sys.argv) == 4 else (1400, 620)
root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
gds = os.path.join(root, "build", cell + ".gds")
if not os.path.isfile(gds):
    sys.exit(f"layout_plot.py: no {gds}; run make layout")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "plots", cell + "_layout.png"), width, height)
