#!/usr/bin/env python3
"""Draws the routed logic (rx_logic after the OpenROAD flow on ASAP7 cells) as a small PNG.

    $PYTHON_EXE flow/layout_png.py [RUN_FOLDER] [OUT_PNG]

RUN_FOLDER is the flow's run folder (default build/flow, where `make flow` runs flow/flow.py); the
picture is drawn with KLayout's Python module (klayout.lay LayoutView) from the flow's merged GDS,
results/asap7/eurus_span/base/6_final.gds, with the platform's layer properties
($FLOW_HOME/platforms/asap7/KLayout/asap7.lyp): metals M2 to M7 and the die outline only, every level
of the hierarchy, zoomed to fit.
OUT_PNG defaults to docs/flow_layout.png (`make flow` writes it). Caption: "rx_logic routed by the
stock OpenROAD flow on ASAP7 RVT/LVT cells (flow/config.mk), drawn by flow/layout_png.py from
6_final.gds". Exits non-zero when the GDS or the layer file is missing or the PNG is over 200 kB.
"""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
MAX_BYTES = 200_000
# GDS layer: datatype shown (asap7.lyp): M2-M7 drawing (the routing; M1 is mostly the cells and rails), and the die area
SHOWN = {20: 0, 30: 0, 40: 0, 50: 0, 60: 0, 70: 0, 235: 5}


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "flow"
    out = Path(argv[2]) if len(argv) > 2 else ROOT / "docs" / "flow_layout.png"
    gds = run / "results" / "asap7" / "eurus_span" / "base" / "6_final.gds"
    lyp = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for f in (gds, lyp):
        if not f.is_file():
            print(f"error: missing {f}", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(lyp))
    # only the routing: M1 to M7 drawn, the die outline; cell interiors, implants and text hidden
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.source_layer in SHOWN and props.source_datatype == SHOWN[props.source_layer]
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    for size in (700, 560, 440):
        view.save_image(str(out), size, size)
        if out.stat().st_size <= MAX_BYTES:
            break
    n = out.stat().st_size
    if n > MAX_BYTES:
        print(f"error: {out} is {n} bytes, over {MAX_BYTES}", file=sys.stderr)
        return 1
    print(f"wrote {out} ({size} x {size} px, {n} bytes) from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
