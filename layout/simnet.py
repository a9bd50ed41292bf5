"""Simulation netlist of the drawn front end from signoff's extraction (written by make layout)."""
import re
import sys
from pathlib import Path

NPN = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+npn13g2\b(.*)$", re.IGNORECASE)


def simulation_netlist(text, ground="VSS"):
    """The extracted netlist less every npn13G2 with all four terminals on `ground`, and with
    selft=0 on the others as in the schematic. Returns the text and the number left out."""
    if not re.search(r"^\.subckt frontend\b", text, re.MULTILINE | re.IGNORECASE):
        raise ValueError("no .subckt frontend line in the extracted netlist")
    kept, dropped, npns = [], 0, 0
    for line in text.splitlines():
        found = NPN.match(line)
        if found:
            npns += 1
            if all(node == ground for node in found.group(2, 3, 4, 5)):
                dropped += 1
                continue
            if "selft" not in found.group(6).lower():
                line = f"{line} selft=0"
        kept.append(line)
    if not npns:
        raise ValueError("the extracted netlist holds no npn13G2")
    return "\n".join(kept) + "\n", dropped


def main(argv):
    if len(argv) != 3:
        print("usage: simnet.py EXTRACTED.spice TARGET.spice", file=sys.stderr)
        return 2
    text, dropped = simulation_netlist(Path(argv[1]).read_text())
    header = (f"* Written by layout/simnet.py from {Path(argv[1]).name}: {dropped} npn13G2 dummies with every\n"
              "* terminal on VSS left out, selft=0 on the others as in the schematic\n")
    Path(argv[2]).write_text(header + text)
    print(f"{argv[2]}: {dropped} VSS-tied npn13G2 left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
