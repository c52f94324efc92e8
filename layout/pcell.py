import json
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

name, pcell, params, path = sys.argv[1], sys.argv[2], json.loads(sys.argv[3]), sys.argv[4]

layout = db.Layout()
layout.technology_name = "sg13g2"
variant = layout.create_cell(pcell, "SG13_dev", params)
if variant is None or variant.bbox().empty():
    sys.exit(f"SG13_dev drew nothing for {pcell} {params}")

top = layout.create_cell(name)
top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
top.flatten(True)
layout.write(path)
