"""Makes doc/plots/flow_layout.png, the routed logic from build/flow's final GDS, with $PYTHON_EXE's klayout."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "pavdrive_logic" / "base" / "6_final.gds"
TECH = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "flow_layout.png")
    parser.add_argument("--pixels", type=int, default=800)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"missing {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(args.gds), True)
    if TECH.is_file():
        view.load_layer_props(str(TECH))
    view.max_hier()
    view.zoom_fit()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.out), args.pixels, args.pixels)
    print(f"wrote {args.out} ({args.out.stat().st_size} bytes) from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
