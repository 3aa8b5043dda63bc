# Run by KLayout in batch mode: klayout -zz -rd requests=FILE -r layout/pcells.py
import json

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the SG13_dev library is not registered; set KLAYOUT_PATH to the kit's klayout folder")

for request in json.load(open(requests)):
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(request["cell"])
    device = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if device is None:
        raise SystemExit(f"no PCell {request['pcell']} in SG13_dev")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    layout.write(request["path"])
