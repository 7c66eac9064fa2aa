import argparse
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

PURPOSES = {"": "drawing", "PIN": "pin", "LABEL": "text"}  # DEF reader suffix: kit purpose
OUTLINE = "prBoundary.drawing"


def kit_layers(lyp):
    """Kit layer names (Metal1.drawing) and their GDS numbers, from the layer properties file."""
    layers = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].strip().split("/")
            layers[name] = (int(number), int(datatype))
    return layers


def kit_name(def_layer):
    if def_layer == "OUTLINE":
        return OUTLINE
    base, _, suffix = def_layer.partition(".")
    return f"{base}.{PURPOSES[suffix]}" if suffix in PURPOSES else None


def main():
    parser = argparse.ArgumentParser(description="Merge the row cells' GDS into a routed DEF.")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="tech LEF first, then the site and cell LEFs")
    parser.add_argument("--gds", nargs="+", required=True, help="one GDS for each row cell")
    parser.add_argument("--lyp", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    layers = kit_layers(args.lyp)

    # ROUTED DEF
    # LEF paths are made absolute because the DEF reader looks for relative ones beside the DEF file.
    # Macros become ghost cells, filled below from the cells' own GDS.
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(path) for path in args.lef]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    layout = db.Layout()
    layout.read(args.def_file, options)
    top = layout.top_cells()[0]

    # KIT LAYER NUMBERS
    # The DEF reader numbers its layers freely, and some of its numbers are the kit's numbers of other layers,
    # so every layer is renamed first and numbered afterwards.
    indexes = list(layout.layer_indexes())
    names = {index: layout.get_info(index).name for index in indexes}
    for index in indexes:
        layout.set_info(index, db.LayerInfo(f"def_layer_{index}"))
    for index in indexes:
        name = kit_name(names[index])
        if name is None:
            layout.delete_layer(index)
            continue
        if name not in layers:
            sys.exit(f"merge: DEF layer {names[index]} has no kit layer {name} in {args.lyp}")
        layout.set_info(index, db.LayerInfo(*layers[name]))

    # ROW CELLS
    for path in args.gds:
        layout.read(path)
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if ghosts:
        sys.exit(f"merge: no GDS for {', '.join(sorted(ghosts))}")

    top.write(args.out)
    print(f"merge: wrote {args.out} with top cell {top.name} and {len(list(top.each_inst()))} instances")


if __name__ == "__main__":
    main()
