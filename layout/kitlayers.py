"""Layer numbers from the kit's layer table, and the GDS reader shared by the rule scripts."""
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# The kit's KLayout layer properties name every layer as NAME.PURPOSE with its GDS source
# (for example Activ.drawing 1/0). The kit's DRC deck reads the same numbers
# (rule_decks/layers_def.drc: activ_drw = get_polygons(1, 0) and so on).
KIT_LYP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class RuleError(Exception):
    """An input that the check can't use: it fails, never passes."""


def kit_layers(names, lyp=None):
    """GDS (layer, datatype) of each name, read from the kit's .lyp."""
    if lyp is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be found")
        lyp = os.path.join(root, KIT_LYP)
    if not os.path.isfile(lyp):
        raise RuleError(f"layer table {lyp} not found")
    try:
        tree = ElementTree.parse(lyp)
    except ElementTree.ParseError as err:
        raise RuleError(f"layer table {lyp} unreadable: {err}")
    table = {}
    for props in tree.iter("properties"):
        name = props.findtext("name")
        source = props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name.strip()] = (int(layer), int(datatype))
    missing = [n for n in names if n not in table]
    if missing:
        raise RuleError(f"layer table {lyp} has no {', '.join(missing)}")
    return {n: table[n] for n in names}


def read_top(path, top=None):
    """The layout and its top cell (the only one, or the one named)."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise RuleError(f"{path} unreadable: {str(err).splitlines()[0]}")
    if top is not None:
        if not layout.has_cell(top):
            raise RuleError(f"{path} has no cell {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def region(layout, cell, layer):
    """Merged polygons of one GDS layer, flattened under cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def parse_args(argv, usage):
    """GDS [--top CELL] [--lyp FILE]"""
    args = list(argv)
    opts = {"--top": None, "--lyp": None}
    rest = []
    while args:
        arg = args.pop(0)
        if arg in opts:
            if not args:
                raise RuleError(f"{arg} needs a value\n{usage}")
            opts[arg] = args.pop(0)
        elif arg.startswith("-"):
            raise RuleError(f"unknown option {arg}\n{usage}")
        else:
            rest.append(arg)
    if len(rest) != 1:
        raise RuleError(usage)
    return rest[0], opts["--top"], opts["--lyp"]


def load(argv, usage, names):
    """The command line GDS [--top CELL] [--lyp FILE] read: the GDS path, its layout, the top cell, and
    each named layer's merged region under it."""
    path, top, lyp = parse_args(argv, usage)
    layers = kit_layers(names, lyp)
    layout, cell = read_top(path, top)
    return path, layout, cell, {n: region(layout, cell, layers[n]) for n in names}


def run(main, name):
    """Exit 0 clean, 1 on a violation, 2 when the check could not run."""
    try:
        violations = main(sys.argv[1:])
    except RuleError as err:
        print(f"{name}: error: {err}", file=sys.stderr)
        sys.exit(2)
    except Exception as err:  # a crash is never a pass
        print(f"{name}: error: {type(err).__name__}: {err}", file=sys.stderr)
        sys.exit(2)
    sys.exit(1 if violations else 0)
