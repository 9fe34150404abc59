import sys
from pathlib import Path

import klayout.lay as lay

# drawn from the bottom up; implants and markers are left out to keep the picture readable
STYLE = [
    ("nwell", "64/20", 0xb0b0b0, 1),
    ("diff", "65/20", 0x2e9e3e, 2),
    ("tap", "65/44", 0x7a5c2e, 2),
    ("poly", "66/20", 0xd02020, 3),
    ("li", "67/20", 0x8040c0, 5),
    ("met1", "68/20", 0x2060e0, 9),
    ("met2", "69/20", 0xe08020, 10),
    ("met3", "70/20", 0x20a0a0, 11),
    ("capm", "89/44", 0x606060, 4),
    ("met4", "71/20", 0xc0c020, 12),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, source, colour, pattern in STYLE:
        layer = lay.LayerProperties()
        layer.source = source
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = round(width * box.height() / box.width())
    view.save_image(str(png), width, height)


def main():
    source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/figures")
    target.mkdir(parents=True, exist_ok=True)
    for cell in ("tia_pair", "pa1"):
        render(source / f"{cell}.gds", target / f"{cell}.png", 480)


if __name__ == "__main__":
    main()
