"""Kit device cells for the drawing, one PCell at a time"""
import json
import os
import sys

root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


def main(request, out):
    variants = json.loads(open(request).read())
    target = db.Layout()
    target.dbu = 0.001
    for variant in variants:
        scratch = db.Layout()
        scratch.dbu = 0.001
        cell = scratch.create_cell(variant["pcell"], "SG13_dev", variant["params"])
        if cell is None:
            sys.exit(f"pcells: no PCell {variant['pcell']}")
        copy = target.create_cell(variant["name"])
        copy.copy_tree(cell)
        print(f"pcells: {variant['name']} {cell.bbox()}")
    target.write(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
