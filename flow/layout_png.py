#!/usr/bin/env python3
"""A small PNG of the routed rx_logic: the flow's 6_final.gds drawn with the asap7 platform's
KLayout layer properties, through the klayout Python module (no display needed).

    python3 flow/layout_png.py WORK OUT.png [--size PIXELS]
WORK is the folder that flow/run.sh wrote (for example build/work/flow/run).
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SUB = Path("asap7") / "komrix" / "base"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("work", type=Path)
    ap.add_argument("out", type=Path)
    ap.add_argument("--size", type=int, default=800)
    args = ap.parse_args()
    gds = args.work / "results" / SUB / "6_final.gds"
    lyp = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, lyp):
        if not path.is_file():
            print(f"layout_png: missing {path}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.out), args.size, args.size)
    top = view.cellview(0).layout().top_cell()
    box = top.dbbox()
    print(f"{args.out}: {top.name}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
