# Window quantizer layout finishing

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

BUILD = Path("build/layout")
PICTURE = Path("doc/ms_quantizer_layout.png")
POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
SLOT = (255, 0)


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


def picture(gds, slots, png):
    """Render the picture in doc/ from the GDS, in the kit's colours, with the empty comparator slots outlined
    on a scratch layer that exists only in the picture."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    names = []
    if slots.exists():
        for line in slots.read_text().split("\n"):
            if line.strip():
                name, *box = line.split()
                top.shapes(layout.layer(*SLOT)).insert(db.DBox(*map(float, box)))
                top.shapes(layout.layer(*SLOT)).insert(db.DText(f"{name} slot", db.DTrans(float(box[0]) + 4, float(box[1]) + 28)))
                names.append(name)
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    if names:
        outline = lay.LayerPropertiesNode()
        outline.source = f"{SLOT[0]}/{SLOT[1]}"
        outline.frame_color = outline.fill_color = 0xFFFFFF
        outline.dither_pattern = 1
        outline.width = 2
        view.insert_layer(view.end_layers(), outline)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 800)
    print(f"{png}: rendered from {gds}, slots {' '.join(names) or 'none'}")


def main():
    raw = BUILD / "ms_quantizer.raw.gds"
    for cell in ("ms_ladder", "ms_quantizer"):
        with_extblock(raw, cell, BUILD / f"{cell}.gds")
    picture(BUILD / "ms_quantizer.gds", BUILD / "ms_quantizer.slots", PICTURE)


if __name__ == "__main__":
    main()
