# Unit MIM cell from the kit PCell
import os
import sys

import pya

out = os.environ.get("CMIM_OUT", "build/array/cap_cmim.gds")
side = os.environ.get("CMIM_SIDE", "7u")

# Draw one unit with the kit's cmim PCell
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.exit("error: the SG13_dev PCell library is not loaded (set KLAYOUT_PATH to the kit's libs.tech/klayout)")
declaration = library.layout().pcell_declaration("cmim")
if declaration is None:
    sys.exit("error: SG13_dev has no cmim PCell")
variant = layout.add_pcell_variant(library, declaration.id(), {"w": side, "l": side})
top = layout.create_cell("cap_cmim")
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)

# Write it without PCell context, which gdstk would write back in a form KLayout refuses
options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out, options)
print(f"wrote {out}: bbox {top.bbox().to_s()} dbu {layout.dbu}")
for index in layout.layer_indexes():
    info = layout.get_info(index)
    region = pya.Region(top.begin_shapes_rec(index))
    if not region.is_empty():
        print(f"  layer {info.layer}/{info.datatype}: {region.bbox().to_s()} {region.count()} shapes")
