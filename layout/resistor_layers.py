import sys

import klayout.db as db

PSD, NSD, EXTBLOCK = (14, 0), (7, 0), (111, 0)


def main(path):
    """Adds to each poly resistor that Magic wrote the layers that its GDS output leaves out.

    Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD. In the kit's own
    PCells both layers are the pSD rectangle over the resistor, so that rectangle is copied.
    """
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    found = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_", 1)[0]
        if kind not in ("rhigh", "rppd"):
            continue
        implant = db.Region(cell.shapes(psd)).merged()
        if implant.is_empty():
            raise ValueError(f"{path}: resistor {cell.name} has no pSD")
        cell.shapes(layout.layer(*EXTBLOCK)).insert(implant)
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(implant)
        found += 1
    if found:
        layout.write(path)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except Exception as error:
        print("resistor_layers.py:", error, file=sys.stderr)
        sys.exit(1)
