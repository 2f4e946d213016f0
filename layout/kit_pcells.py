# kit_pcells: the kit's PCells into one GDS
# Draws the kit's PCells (library SG13_dev), one flat cell each.
# Run by layout/rows.py as: klayout -zz -rd spec=FILE.json -rd out=FILE.gds -r layout/kit_pcells.py
# FILE.json maps a cell name to [pcell, {parameters}].
import json
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
for name, (pcell, params) in json.load(open(spec)).items():
    dev = ly.create_cell(pcell, "SG13_dev", params)
    if dev is None:
        raise SystemExit("kit_pcells: no PCell %s in SG13_dev" % pcell)
    top = ly.create_cell(name)
    top.insert(pya.CellInstArray(dev.cell_index(), pya.Trans()))
    top.flatten(True)
ly.write(out)
