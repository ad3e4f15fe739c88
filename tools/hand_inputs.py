#!/usr/bin/env python3
"""Corner header and cell netlist for a bench run outside signoff"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from strobe.decks import BLOCKS  # noqa: E402

CORNERS = {
    "typical": ("tt", "typ", "typ", "typ", "tt", 27, 1.2),
    "slow": ("ss", "wcs", "wcs", "wcs", "ss", 125, 1.14),
    "fast": ("ff", "bcs", "bcs", "bcs", "ff", -40, 1.26),
}


def block_folder(folder, header):
    """Lay out a run folder for a block bench: corner headers, start-up file and links to the sources."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / "corner.spice").write_text("\n".join(header) + "\n")
    mismatch = [line + "_mismatch" if "cornerMOS" in line else line for line in header]
    (folder / "corner_mismatch.spice").write_text("\n".join(mismatch) + "\n")
    start = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(start + "\nset num_threads=1\n")
    for name, target in (("circuits", ROOT / "circuits"),
                         ("sg13g2_stdcell.spice", kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")):
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)


def main():
    arguments = [word for word in sys.argv[1:] if word != "--block"]
    if len(arguments) != 2 or arguments[0] not in CORNERS:
        raise SystemExit(f"usage: hand_inputs.py {{{'|'.join(CORNERS)}}} FOLDER [--block]")
    corner, folder = arguments[0], Path(arguments[1])
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not models.is_dir():
        raise SystemExit(f"missing {models}")
    mos, res, cap, hbt, diode, temperature, vdd = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)

    # write the same sections that signoff selects for this corner
    header = [f"* {corner}",
              f".lib {models}/cornerMOSlv.lib mos_{mos}", f".lib {models}/cornerMOShv.lib mos_{mos}",
              f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{cap}",
              f".lib {models}/cornerHBT.lib hbt_{hbt}", f".lib {models}/cornerDIO.lib dio_{diode}",
              f".include {models}/sg13g2_bondpad.lib", ".option seed=1", f".temp {temperature}",
              f".param vdd={vdd}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    if "--block" in sys.argv:
        block_folder(folder, header)
        print(f"laid out {folder} for a block bench at the {corner} corner")
        return
    cells = "".join((ROOT / "circuits" / f"{block}.sp").read_text() + "\n" for block in BLOCKS)
    (folder / "cells.spice").write_text(cells)
    print(f"wrote {folder / 'header.spice'} and {folder / 'cells.spice'} for the {corner} corner")


if __name__ == "__main__":
    main()
