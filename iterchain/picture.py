# =============================================================================
# picture.py          layout pictures of the drawn cells
# =============================================================================

import argparse
import sys
from pathlib import Path

import gdstk
import klayout.lay as lay

from iterchain.kit import KitError, klayout_tech

# Layers shown, by name in the kit's layer properties
SHOWN = ("Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
         "Metal2.drawing", "Via2.drawing", "Metal3.drawing", "NWell.drawing", "pSD.drawing",
         "Metal1.pin", "Metal1.text")

PIXELS_PER_UM = 60


class PictureError(Exception):
    pass


def picture(gds, png, width_um, height_um=3.78):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"{gds}: layout not found")
    try:
        properties = klayout_tech() / "sg13g2.lyp"
    except KitError as error:
        raise PictureError(str(error))
    if not properties.is_file():
        raise PictureError(f"{properties}: the kit's layer properties are missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))

    # hide what the picture does not need
    layers = view.begin_layers()
    while not layers.at_end():
        layers.current().visible = layers.current().name in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), int(PIXELS_PER_UM * (width_um + 1)), int(PIXELS_PER_UM * (height_um + 1)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m iterchain.picture")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            gds = args.gds / f"{cell}.gds"
            if not gds.is_file():
                raise PictureError(f"{gds}: layout not found")
            (x0, _), (x1, _) = gdstk.read_gds(gds).top_level()[0].bounding_box()
            picture(gds, args.out / f"{cell}.png", x1 - x0)
            print(f"picture: {args.out / f'{cell}.png'}")
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
