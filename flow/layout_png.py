"""Draw the routed lemclk_ctrl (6_final.gds of an ORFS run folder) to a small PNG; run with $PYTHON_EXE."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("results") / "asap7" / "lemclk_ctrl" / "base" / "6_final.gds"

# GDS layer, name and fill colour, bottom layer first
LAYERS = [
    ((235, 0), "die", None),
    ((19, 0), "M1", 0xb8b8b8),
    ((20, 0), "M2", 0x3a6fd8),
    ((30, 0), "M3", 0x2ca05a),
    ((40, 0), "M4", 0xe0842a),
    ((50, 0), "M5", 0xc03c9c),
    ((60, 0), "M6", 0x8c5a2b),
    ((70, 0), "M7", 0x17a9b8),
    ((21, 0), "V1", 0x202020),
    ((25, 0), "V2", 0x202020),
    ((35, 0), "V3", 0x202020),
]


def find_gds(path):
    path = Path(path)
    if path.is_file():
        return path
    for candidate in (path / GDS, path / "6_final.gds"):
        if candidate.is_file():
            return candidate
    raise FileNotFoundError(f"no 6_final.gds under {path}")


def draw(gds, png, size=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), name, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        if colour is None:
            props.frame_color = 0x000000
            props.dither_pattern = 1
        else:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, size)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "flow"),
                        help="ORFS run folder (WORK_HOME) or the GDS itself")
    parser.add_argument("--out", default=str(ROOT / "doc" / "logic_layout.png"))
    args = parser.parse_args(argv)
    try:
        gds = find_gds(args.run)
    except FileNotFoundError as error:
        print(f"# layout_png: {error}", file=sys.stderr)
        return 1
    png = draw(gds, Path(args.out))
    print(f"# {png}: {png.stat().st_size // 1024} kB from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
