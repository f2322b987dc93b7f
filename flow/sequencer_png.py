"""Writes doc/sequencer_layout.png, the routed sequencer as the stock flow pictures it
(build/flow, from `make flow`), scaled to 560 pixels and 64 colours.
Usage: python3 flow/sequencer_png.py [out.png]"""

import os
import sys

from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PICTURE = os.path.join(ROOT, "build", "flow", "reports", "ihp-sg13g2", "sequencer", "base", "final_all.webp.png")


def main(out):
    if not os.path.isfile(PICTURE):
        sys.exit(f"no picture {PICTURE}: run make flow first")
    image = Image.open(PICTURE)
    image.thumbnail((560, 560))
    image.convert("RGB").quantize(64).save(out, optimize=True)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "sequencer_layout.png"))
