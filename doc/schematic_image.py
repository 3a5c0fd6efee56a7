"""Schematic pictures of the leaf cells"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import cairosvg
from PIL import Image

WIDTH = 1400


def main(png_folder, cells):
    """cells as CELL or CELL:WIDTH, for a sheet too large to read at the default width"""
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    (Path(os.environ["HOME"]) / ".xschem").mkdir(exist_ok=True)
    for arg in cells:
        cell, _, width = arg.partition(":")
        print(f"schematic_image: {cell}")

        # export the sheet as SVG on a light background
        with tempfile.TemporaryDirectory() as folder:
            svg = Path(folder) / f"{cell}.svg"
            subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                            "--tcl", "set dark_colorscheme 0; set undo_type memory",
                            "--svg", "--plotfile", str(svg), f"xschem/{cell}.sch"],
                           check=True, capture_output=True)
            if not svg.exists():
                sys.exit(f"schematic_image: xschem wrote no picture of {cell}")

            # render it to PNG, on a small palette to keep the file small
            png = Path(png_folder) / f"{cell}.png"
            cairosvg.svg2png(url=str(svg), write_to=str(png), background_color="white",
                             output_width=int(width or WIDTH))
            Image.open(png).convert("RGB").quantize(colors=32).save(png, optimize=True)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("schematic_image: give the picture folder and one or more cells")
    main(sys.argv[1], sys.argv[2:])
