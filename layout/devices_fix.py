import sys
from pathlib import Path

import klayout.db as db

EXTBLOCK = (111, 0)
PSD = (14, 0)


def add_extblock(path):
    """Magic writes rppd without EXTBlock, which the kit's deck needs over the whole pSD of the device."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    if psd.is_empty():
        raise SystemExit(f"devices_fix: {path} has no pSD, so it is no rppd")
    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()
    top.shapes(target).insert(psd.merged())
    layout.write(str(path))


def main():
    directory = Path(sys.argv[1])
    resistors = sorted(directory.glob("rppd_*.gds"))
    for path in resistors:
        add_extblock(path)
    print(f"devices_fix: EXTBlock added to {len(resistors)} rppd layouts")


if __name__ == "__main__":
    main()
