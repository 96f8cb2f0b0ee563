# Pictures of the leaves

Each PNG here is written by `make leaf-png` (doc/leaves/export.sh) from xschem/CELL.sch: xschem's
SVG export without a display, rsvg-convert and ImageMagick's convert. Regenerate them after a
schematic changes. ptd_ret's schematic (nine latches side by side, about 12,000 px) is too wide to
read when shrunk, so no picture of it is written.
