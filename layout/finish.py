# Window quantizer layout finishing

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BUILD = Path("build/layout")
PICTURE = Path("doc/ms_quantizer_layout.png")
POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def with_extblock(raw, cell, final):
    """Write CELL and its subcells, with each resistor's poly grown by 0.18 um onto EXTBlock (111/0),
    which Magic leaves out."""
    source = db.Layout()
    source.read(str(raw))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(cell)
    top.copy_tree(source.cell(cell))
    region = {key: db.Region(top.begin_shapes_rec(layout.layer(*key))) for key in (POLY, POLYRES)}
    bodies = region[POLYRES].merged()
    resistors = (region[POLY].interacting(bodies) + bodies).merged()
    block = resistors.sized(180).sized(155).sized(-155)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(str(final))
    print(f"{final}: EXTBlock added over {bodies.count()} resistor bodies")
    return final


def picture(gds, png):
    """Render the picture in doc/ from the GDS, in the kit's colours."""
    layout = db.Layout()
    layout.read(str(gds))
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 800)
    print(f"{png}: rendered from {gds}")


def main():
    raw = BUILD / "ms_quantizer.raw.gds"
    for cell in ("ms_ladder", "ms_comp", "ms_quantizer"):
        with_extblock(raw, cell, BUILD / f"{cell}.gds")
    picture(BUILD / "ms_quantizer.gds", PICTURE)


if __name__ == "__main__":
    main()
