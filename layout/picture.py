"""Picture of a drawn cell for the datasheet. Run with $PYTHON_EXE, which has KLayout."""

import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# LAYERS
# layer, datatype, fill, frame, dither pattern (0 solid, 1 hollow, 5 and up hatched)
STYLE = [
    (64, 20, 0xE8E0C0, 0xB0A070, 0),  # nwell
    (125, 44, 0xF0D0F0, 0xC080C0, 1),  # lvtn
    (65, 44, 0x60A060, 0x307030, 0),  # tap
    (65, 20, 0x40B040, 0x207020, 0),  # diff
    (66, 20, 0xE03030, 0xA01010, 0),  # poly
    (67, 20, 0xC080E0, 0x8040A0, 5),  # li1
    (68, 20, 0x4070E0, 0x2040A0, 9),  # met1
    (69, 20, 0xE0A020, 0xA06010, 13),  # met2
    (70, 20, 0x20C0C0, 0x108080, 1),  # met3
    (86, 20, 0xF08080, 0xC04040, 1),  # rpm, high-sheet poly
    (89, 44, 0x909090, 0x505050, 1),  # capm
    (71, 20, 0x8060C0, 0x503090, 1),  # met4
    (68, 44, 0x202020, 0x202020, 0),  # via
    (69, 44, 0x202020, 0x202020, 0),  # via2
    (70, 44, 0x202020, 0x202020, 0),  # via3
]


def main(name):
    gds = ROOT / f"build/gds/{name}.gds"
    picture = ROOT / f"doc/{name}_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.load_layout(str(gds), False)
    for layer, datatype, fill, frame, dither in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    labels = lay.LayerPropertiesNode()
    labels.source = "68/5@1"
    labels.frame_color = 0x000000
    view.insert_layer(view.end_layers(), labels)
    view.max_hier()
    view.zoom_fit()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), 1100, 1000)


if __name__ == "__main__":
    for name in sys.argv[1:] or ["comparator"]:
        main(name)
