# Writes a small PNG of each drawn block, with the kit's layer colours.
# Run as: klayout -zz -r layout/plot_layouts.py -rd gds=build/layout -rd out=doc/layout,
# with -rd blocks=delay_line,path_mirrors for a subset.
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
BLOCKS = ["delay_line", "path_mirrors", "comparator", "sample_hold"]
if "blocks" in globals():
    BLOCKS = blocks.split(",")  # noqa: F821, set by -rd

os.makedirs(out, exist_ok=True)  # noqa: F821, set by -rd
for block in BLOCKS:
    path = os.path.join(gds, block + ".gds")  # noqa: F821, set by -rd
    if not os.path.exists(path):
        raise SystemExit(f"missing layout {path}")
    view = pya.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    target = os.path.join(out, block + ".png")
    view.save_image(target, 640, 400)
    print(target)
