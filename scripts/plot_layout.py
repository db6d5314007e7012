"""PNG of a drawn block from its GDS, with the kit's layer colours.

    python3 scripts/plot_layout.py build/gds/bor_comparator.gds doc/bor_comparator_layout.png
"""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# drawn layers only: no fill, text or markers
SHOWN = {"Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3",
         "NWell", "pSD", "nSD"}


def main(gds, png, width=1000, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        name = props.source_name if hasattr(props, "source_name") else ""
        props.visible = props.name.split(".")[0].split(" ")[0] in SHOWN or name in SHOWN
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
