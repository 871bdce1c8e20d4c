"""Write the kit's PCell variants to one GDS, each as a plain cell. Runs under KLayout's Python."""

import json
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main(target, wanted):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    made = []

    # one variant at a time, each copied flat into a cell of its own name
    for variant in wanted:
        generated = layout.create_cell(variant["pcell"], "SG13_dev", variant["params"])
        if generated is None or generated.bbox().empty():
            sys.exit(f"the PCell {variant['pcell']} {variant['params']} drew nothing")
        plain = layout.create_cell(variant["name"])
        plain.copy_tree(generated)
        plain.flatten(True)
        made.append(plain.cell_index())

    # texts that the PCells leave are no net labels
    for index in made:
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)

    options = db.SaveLayoutOptions()
    options.select_all_layers()
    options.clear_cells()
    for index in made:
        options.add_cell(index)
    layout.write(target, options)


if __name__ == "__main__":
    main(sys.argv[1], json.load(sys.stdin))
