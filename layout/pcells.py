# Kit PCells for the core's passives, made in KLayout for layout/core.py to place
# Run as: klayout -zz -r layout/pcells.py -rd out=build/gds/pcells.gds

import os
import re
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
import pya  # noqa: E402

PCELLS = {"rppd": "rppd", "cap_cmim": "cmim"}

variants = set()
for path in ("cells/chopamp.spice", "cells/bias.spice"):
    for line in open(path):
        words = line.split()
        if len(words) > 3 and words[0][0] in "xX" and words[-3] in PCELLS:
            sizes = dict(re.findall(r"(\w+)=([\d.]+)u", line))
            variants.add((words[-3], sizes["w"], sizes["l"]))

library = pya.Library.library_by_name("SG13_dev")
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pcells")

# One variant at a time, each under the name that core.py looks for
for model, width, length in sorted(variants):
    declaration = library.layout().pcell_declaration(PCELLS[model])
    made = layout.add_pcell_variant(library, declaration.id(), {"w": f"{width}u", "l": f"{length}u"})
    flat = layout.cell(layout.add_cell(f"{model}_w{width}_l{length}"))
    flat.copy_tree(layout.cell(made))
    top.insert(pya.CellInstArray(flat.cell_index(), pya.Trans()))
    layout.delete_cell(made)

# out is set by klayout -rd
os.makedirs(os.path.dirname(out), exist_ok=True)  # noqa: F821
layout.write(out)  # noqa: F821
