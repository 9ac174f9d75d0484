"""PNG of a cell's layout (klayout.lay LayoutView with the kit's layer colours)."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .rules import kit_root


def png(gds: Path, out: Path, width: int = 600, height: int = 600, cell: str | None = None):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    lyp = kit_root() / "libs.tech/klayout/tech/sg13g2.lyp"
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    if cell:
        cv = view.active_cellview()
        cv.cell_name = cell
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), width, height)


if __name__ == "__main__":
    png(Path(sys.argv[1]), Path(sys.argv[2]))
