"""Makes doc/plots/flow_layout.png, the routed logic from build/flow's final GDS, with $PYTHON_EXE's klayout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pavdrive import kit  # noqa: E402

GDS = ROOT / "build" / "flow" / "results" / "asap7" / "pavdrive_logic" / "base" / "6_final.gds"

# routing metal and the cell boundary only, so the wires show over the cells
COLOURS = {(19, 0): 0x9e9e9e, (20, 0): 0x1f77b4, (30, 0): 0xd62728, (40, 0): 0x2ca02c, (50, 0): 0xff7f0e,
           (60, 0): 0x9467bd, (70, 0): 0x8c564b, (100, 0): 0x000000}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "flow_layout.png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"missing {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        layers_file = kit.flow_file("platforms", "asap7", "KLayout", "asap7.lyp")
    except kit.KitError as error:
        print(error, file=sys.stderr)
        return 1
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(layers_file))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in COLOURS
        if key in COLOURS:
            props.fill_color = props.frame_color = COLOURS[key]
            props.dither_pattern = 0 if key != (100, 0) else 1
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.pixels, args.pixels)
    print(f"wrote {args.out} ({args.out.stat().st_size} bytes) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
