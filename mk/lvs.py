# ==========================================================================
#  lvs.py  --  LVS schematic of a drawn cell
# ==========================================================================
"""Write a drawn cell's schematic with its children and without wire loads.

The estimated wire loads (the leaf cells' ideal capacitors) are ideal
elements, which no layout can match, so they are left out. Every other
line is copied as it stands.
"""
import re
import sys
from pathlib import Path

WIRE_LOAD = re.compile(r"(?i)^c\w*\s")


def fail(message):
    sys.exit(f"lvs.py: {message}")


def main(argv):
    if len(argv) < 3:
        fail("usage: python3 mk/lvs.py CELL OUTPUT SOURCE [CHILD ...]")
    cell, output, sources = argv[0], Path(argv[1]), [Path(source) for source in argv[2:]]

    parts = []
    for source in sources:
        if not source.is_file():
            fail(f"no file {source}")
        lines = source.read_text().splitlines()
        parts.append("\n".join(line for line in lines if not WIRE_LOAD.match(line)))
    if not re.search(rf"(?m)^\.subckt {cell} ", parts[0]):
        fail(f"no subcircuit {cell} in {sources[0]}")

    banner = ("* " + "=" * 74 + f"\n*  {cell}.spice  --  LVS schematic, without wire loads\n* " + "=" * 74 + "\n"
              f"* Written by mk/lvs.py from {', '.join(str(source) for source in sources)}.\n"
              "* Do not edit.\n")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(banner + "\n" + "\n\n".join(parts) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
