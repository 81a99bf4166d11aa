#!/usr/bin/env python3
"""MOS count of each block and of the whole circuit"""

import os
import re
import sys

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def read_subckts(paths):
    """Instance lists of every subckt in the files: {name: [(model or subckt), ...]}"""
    subckts = {}
    for path in paths:
        current = None
        with open(path) as netlist:
            lines = netlist.read().replace("\n+", " ").splitlines()
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                subckts[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword[0] == "x":
                names = [w for w in words[1:] if "=" not in w]
                subckts[current].append(names[-1])
    return subckts


def count(name, subckts):
    total = 0
    for child in subckts.get(name, []):
        if child in MOS_MODELS:
            total += 1
        elif child in subckts:
            total += count(child, subckts)
    return total


def main():
    paths = sys.argv[1:]
    if not paths:
        sys.exit("usage: mos_count.py NETLIST ...")
    subckts = read_subckts(paths + [STDCELLS])
    blocks = []
    for path in paths:
        with open(path) as netlist:
            blocks += re.findall(r"^\.subckt\s+(\S+)", netlist.read(), re.M)[:1]
    grand = 0
    print(f"{'block':24s} MOS")
    for block in blocks:
        number = count(block, subckts)
        grand += number
        print(f"{block:24s} {number}")
    print(f"{'whole circuit':24s} {grand}")


if __name__ == "__main__":
    main()
