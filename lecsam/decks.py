"""Running the project's decks from a command bench"""

import os
import re
import resource
import subprocess
import sys

from lecsam.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run the bench from signoff")
    return value


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# Deck assembly: the sign-off header and cells, the kit's standard cells, then the deck
# itself with its project includes made absolute. Files that name $ROOT are copied with the
# path written out, since ngspice does not expand it.
def assemble(deck, folder, header, netlist):
    with open(header, encoding="utf-8") as handle:
        header_text = handle.read()
    kit = re.search(r"^\.lib\s+(\S+)/libs\.tech/", header_text, re.MULTILINE)
    if not kit:
        raise MeasureError(f"{header} names no kit model library")
    stdcells = os.path.join(kit.group(1), "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    with open(os.path.join(ROOT, deck), encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("build/netlist/"):
            continue
        if words[:1] == [".include"]:
            source = os.path.join(ROOT, words[1])
            with open(source, encoding="utf-8") as handle:
                text = handle.read()
            if "$ROOT" in text:
                source = os.path.join(folder, os.path.basename(words[1]))
                with open(source, "w", encoding="utf-8") as handle:
                    handle.write(text.replace("$ROOT", ROOT))
            line = f".include {source}"
        body.append(line)
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join([lines[0], header_text.rstrip(), f".include {netlist}",
                                f".include {stdcells}"] + body) + "\n")
    return path


def run_ngspice(deck, name, header, netlist):
    """Run a project deck in its own folder under $SIGNOFF_DIR and return the folder.

    Fails on a non-zero exit, an error line, an aborted simulation or a time step too small.
    """
    folder = os.path.join(environment("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    path = assemble(deck, folder, header, netlist)
    print(f"simulating {deck} in {folder}", file=sys.stderr, flush=True)
    with open(os.path.join(folder, "ngspice.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=ROOT), check=False)
    with open(os.path.join(folder, "ngspice.log"), encoding="utf-8", errors="replace") as log:
        text = log.read()
    failed = re.search(r"^\s*(Error|.*simulation\(s\) aborted|.*timestep too small)", text, re.MULTILINE | re.IGNORECASE)
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}); see {folder}/ngspice.log")
    return folder
