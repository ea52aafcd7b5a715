import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = {  # layer: (colour, dither pattern)
    (64, 20): (0x80c080, 1), (65, 20): (0x00cc66, 5), (65, 44): (0x8080ff, 5), (66, 20): (0xff4040, 9),
    (75, 20): (0xcccc00, 1), (66, 44): (0x404040, 0), (67, 20): (0xa060ff, 13), (67, 44): (0x202020, 0),
    (68, 20): (0x4080ff, 10), (69, 20): (0xff8040, 11), (70, 20): (0x40c0c0, 12), (71, 20): (0xc0c040, 14),
    (89, 44): (0xff40ff, 2),
}


def render(gds, png, width, box=None):
    view = pya.LayoutView()
    view.load_layout(str(gds), 0)
    # the column lies on its side, bitcells to the right
    layout = view.cellview(0).layout()
    layout.top_cell().transform(pya.Trans(pya.Trans.R270))
    view.max_hier()
    for (layer, datatype), (colour, dither) in LAYERS.items():
        props = pya.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    bbox = pya.DBox(*box) if box else layout.top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(bbox)
    height = int(width * bbox.height() / bbox.width())
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    # klayout -rd NAME=VALUE sets globals
    args = {name: globals()[name] for name in ("gds", "png", "width", "box") if name in globals()}
    box = tuple(float(v) for v in args["box"].split(",")) if "box" in args else None
    render(args.get("gds", ROOT / "build/gds/column.gds"), args.get("png", ROOT / "doc/column.png"),
           int(args.get("width", 400)), box)
