# ==========================================================================
#  lvs.py  --  LVS schematics of gm_lin_n and gm_lin_p
# ==========================================================================
"""Write gm_lin_n or gm_lin_p with its children and without wire loads.

The estimated wire loads (the Cw capacitors of the leaf cells) are ideal
elements, which no layout can match, so they are left out. Every other
line is copied as it stands.
"""
import re
import sys
from pathlib import Path

CHILDREN = ("inv_amp_1", "inv_amp_c", "unit_gm")
WIRE_LOAD = re.compile(r"(?i)^cw\w*\s")


def fail(message):
    sys.exit(f"lvs.py: {message}")


def main(argv):
    if len(argv) != 4:
        fail("usage: python3 mk/lvs.py CELL SPICE_FOLDER XSCHEM_FOLDER OUTPUT")
    cell, spice, xschem, output = argv[0], Path(argv[1]), Path(argv[2]), Path(argv[3])
    sources = [spice / f"{cell}.spice", *(xschem / f"{child}.spice" for child in CHILDREN)]

    parts, dropped = [], 0
    for source in sources:
        lines = source.read_text().splitlines()
        kept = [line for line in lines if not WIRE_LOAD.match(line)]
        dropped += len(lines) - len(kept)
        parts.append("\n".join(kept))
    if not re.search(rf"(?m)^\.subckt {cell} ", parts[0]):
        fail(f"no subcircuit {cell} in {sources[0]}")
    if not dropped:
        fail("no wire loads found; the leaf cells have changed")

    banner = ("* " + "=" * 74 + f"\n*  {cell}.spice  --  LVS schematic, without wire loads\n* " + "=" * 74 + "\n"
              f"* Written by mk/lvs.py from {', '.join(str(source) for source in sources)}.\n"
              "* Do not edit.\n")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(banner + "\n" + "\n\n".join(parts) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
