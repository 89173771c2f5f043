# Run by layout/core.py as: klayout -zz -t -r layout/pcells.py -rd request=FILE
# Each request line is "NAME PCELL key=value ...". Every device is made on its own and written flat,
# without the PCell's text, because Magic would read that text as a net name.
import pya

request_path = globals().get("request")
if not request_path:
    raise SystemExit("pcells.py: no request file given (-rd request=FILE)")

folder = request_path.rsplit("/", 1)[0]
with open(request_path) as handle:
    lines = [line.split() for line in handle if line.strip()]

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("pcells.py: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")

for words in lines:
    name, pcell = words[0], words[1]
    params = dict(word.split("=", 1) for word in words[2:])
    for key in ("vn_columns", "vn_rows", "vt1_columns", "vt1_rows", "vt2_columns", "vt2_rows"):
        if key in params:
            params[key] = int(params[key])
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        raise SystemExit(f"pcells.py: SG13_dev has no PCell {pcell}")
    flat = layout.create_cell(name)
    flat.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    flat.flatten(True)
    for layer in layout.layer_indexes():
        texts = [shape for shape in flat.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            flat.shapes(layer).erase(shape)
    options = pya.SaveLayoutOptions()
    options.add_cell(flat.cell_index())
    layout.write(f"{folder}/{name}.gds", options)
