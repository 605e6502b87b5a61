# Layout pictures for the datasheet
# Run: klayout -zz -r layout/plot.py -rd cells=pair,tail,bank,varactor,buffer
import os
import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

for name in globals().get("cells", "pair,tail,bank,varactor,buffer").split(","):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(f"build/layout/{name}.gds", LYP, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"doc/plots/layout_{name}.png", 900, 700)
    print(f"{name}: doc/plots/layout_{name}.png")
