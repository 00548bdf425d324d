"""GDS, picture and own rule counts of a drawn cell, for the layout scripts."""

import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

import rule_check

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def render(gds, path, width, height):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), width, height)


def write(drawing, name, width, height=None):
    """Writes build/layout/NAME.gds and doc/NAME_layout.png, prints the size
    and the count of each own rule, and tells whether any rule was broken.
    Without a height the picture takes the cell's aspect."""
    out = ROOT / "build" / "layout"
    out.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    gds = out / f"{name}.gds"
    drawing.layout.write(str(gds), options)

    box = drawing.top.dbbox()
    if height is None:
        height = int(width * box.height() / box.width()) + 40
    render(gds, ROOT / "doc" / f"{name}_layout.png", width, height)
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um")

    # LU.b and the wide-line spaces, which the kit's deck reads differently
    results = rule_check.check(gds, name)
    for rule in rule_check.RULES:
        print(f"{name}: {rule} {len(results[rule])}")
    return any(results.values())
