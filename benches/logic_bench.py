#!/usr/bin/env python3
"""Calibration logic bench: RTL and synthesized netlist in Icarus"""

import os
import re
import resource
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import MeasureError  # noqa: E402
from lecsam.model import read_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CELL_MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
LIBERTY = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SYNTH_NETLIST = "results/ihp-sg13g2/lecsam_cal/base/1_2_yosys.v"

ENGINE = "rtl/lecsam_cal.sv"
MODEL = "model/lecsam_model.sv"
RESET_TB = "rtl/tb/lecsam_cal_reset_tb.sv"
LOOP_TB = "rtl/tb/lecsam_cal_loop_tb.sv"
LOOP_CASES = ["+parameters=" + os.path.join(ROOT, "tests/cases/loop_model_tt.par"),
              "+poles=" + os.path.join(ROOT, "tests/cases/output_pole.par"), "+quiet"]

LISTED_MISSES = os.path.join(ROOT, "tests/cases/logic_listed_misses.txt")

LOOP_FIGURES = {"checks": int, "failures": int, "stretch_misses": int, "calibrations": int,
                "worst_cycles": int, "worst_residual_mv": float, "worst_rule_residual_mv": float,
                "worst_code_error": float,
                "worst_settling_step": float}
RESET_FIGURES = {"unknown_outputs": int}


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(command, log, cwd):
    """Run a tool into its log; its failure is the bench's"""
    with open(log, "w", encoding="utf-8") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, check=False)
    with open(log, encoding="utf-8", errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"{command[0]} stopped with status {result.returncode}; see {log}\n{text[-1500:]}")
    return text


def simulate(work, name, sources, top, plusargs=(), defines=()):
    """Compile one testbench with iverilog and run it; returns the simulator's output"""
    binary = os.path.join(work, f"{name}.vvp")
    flags = ["-gspecify"] if "GATE_LEVEL" in defines else []
    run(["iverilog", "-g2012", *flags, *[f"-D{define}" for define in defines], "-s", top, "-o", binary, *sources],
        os.path.join(work, f"{name}.compile.log"), work)
    text = run(["vvp", "-n", binary, *plusargs], os.path.join(work, f"{name}.log"), work)
    if re.search(r"SDF (ERROR|WARNING)(?!.*TIMINGCHECK)", text):
        raise MeasureError(f"the delay file was not taken whole; see {work}/{name}.log")
    return text


def synthesize(work):
    """The flow's synthesis step of the engine, in its own folder"""
    folder = os.path.join(work, "synth")
    run(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow/config.mk')}", f"WORK_HOME={folder}",
         "synth"], os.path.join(work, "synth.log"), work)
    netlist = os.path.join(folder, SYNTH_NETLIST)
    if not os.path.isfile(netlist) or "sg13g2_" not in open(netlist, encoding="utf-8").read():
        raise MeasureError(f"synthesis left no mapped netlist {netlist}")
    return netlist


def plain_name(name):
    return re.sub(r"\W", "_", name)


def gate_netlist(netlist, work):
    """Netlist with plain instance names and its cell delays at typical, in a form Icarus reads.

    Icarus reads neither escaped names nor the min::max triples, conditional paths and
    interconnect entries of the SDF that OpenSTA writes, so they are rewritten or dropped; an
    unplaced netlist has no wire delays anyway.
    """
    with open(netlist, encoding="utf-8") as handle:
        text = re.sub(r"\\(\S+)", lambda match: plain_name(match.group(1)), handle.read())
    plain = os.path.join(work, "lecsam_cal_gates.v")
    with open(plain, "w", encoding="utf-8") as handle:
        handle.write(text)

    # cell delays from the Liberty view
    raw = os.path.join(work, "lecsam_cal_raw.sdf")
    script = os.path.join(work, "sdf.tcl")
    with open(script, "w", encoding="utf-8") as handle:
        handle.write(f"read_liberty {LIBERTY}\nread_verilog {plain}\nlink_design lecsam_cal\n"
                     f"write_sdf -no_timestamp -no_version {raw}\nexit\n")
    run(["sta", "-no_init", "-exit", script], os.path.join(work, "sdf.log"), work)
    with open(raw, encoding="utf-8") as handle:
        delays = sdf_for_icarus(handle.read())
    sdf = os.path.join(work, "lecsam_cal_gates.sdf")
    with open(sdf, "w", encoding="utf-8") as handle:
        handle.write(delays)
    return plain, sdf


def sdf_for_icarus(text):
    """Keep the plain IOPATH delays of every cell instance, as min:typ:max triples"""
    lines, skip, kept_paths = [], 0, 0
    for line in text.splitlines():
        stripped = line.strip()
        if skip:
            skip += line.count("(") - line.count(")")
            continue
        if stripped.startswith(("(COND", "(TIMINGCHECK")):
            skip = line.count("(") - line.count(")")
            continue
        if stripped.startswith("(INTERCONNECT"):
            continue
        line = re.sub(r"([-\d.]+)::([-\d.]+)", r"\1:\1:\2", line)
        kept_paths += stripped.startswith("(IOPATH")
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = re.sub(r"\(CELL\s*\(CELLTYPE \"lecsam_cal\"\)\s*\(INSTANCE\)\s*\(DELAY\s*\(ABSOLUTE\s*\)\s*\)\s*\)\s*",
                  "", text)
    if kept_paths == 0:
        raise MeasureError("the delay file holds no cell delay")
    return text


def read_listed_misses(path):
    """Starts of the FAIL lines that stay listed as misses"""
    with open(path, encoding="utf-8") as handle:
        listed = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    if not listed:
        raise MeasureError(f"{path} lists no case")
    return listed


def split_failures(log, listed):
    """Failed checks of one run, as unlisted lines and the listed cases that failed"""
    unlisted, missed = [], set()
    for line in log.splitlines():
        if not line.startswith("FAIL "):
            continue
        message = line[5:]
        match = next((case for case in listed
                      if message.startswith(case) and not message[len(case):len(case) + 1].isalnum()), None)
        if match is None:
            unlisted.append(message)
        else:
            missed.add(match)
    return unlisted, missed


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "logic")
    os.makedirs(work, exist_ok=True)
    cells = [os.path.join(CELL_MODELS, name) for name in ("sg13g2_udp.v", "sg13g2_stdcell.v")]
    totals = {"checks": 0, "failures": 0, "listed_misses": 0, "stretch_misses": 0, "unknown_outputs": 0}
    listed = read_listed_misses(LISTED_MISSES)

    # designs under test: the RTL, then the synthesized netlist with the kit's cell models
    progress("synthesizing the engine with the flow's synthesis step")
    netlist, sdf = gate_netlist(synthesize(work), work)
    designs = [("rtl", [os.path.join(ROOT, ENGINE)], [], ()),
               ("netlist", [*cells, netlist], [f"+sdf={sdf}"], ("GATE_LEVEL",))]

    for design, engine, plusargs, defines in designs:
        progress(f"reset test on the {design}")
        reset = read_figures(simulate(work, f"reset_{design}", [*engine, os.path.join(ROOT, RESET_TB)],
                                      "lecsam_cal_reset_tb", (), defines), RESET_FIGURES)
        progress(f"calibration loop on the {design}")
        sources = [*engine, os.path.join(ROOT, MODEL), os.path.join(ROOT, LOOP_TB)]
        log = simulate(work, f"loop_{design}", sources, "lecsam_cal_loop_tb", [*LOOP_CASES, *plusargs], defines)
        loop = read_figures(log, LOOP_FIGURES)
        if loop["checks"] == 0 or loop["calibrations"] == 0:
            raise MeasureError(f"the loop on the {design} ran no check")
        for line in log.splitlines():
            if line.startswith("FAIL") or line.startswith("pole "):
                print(f"{design}: {line}")

        # listed misses stay printed; every other failed check counts
        unlisted, missed = split_failures(log, listed)
        if sum(line.startswith("FAIL ") for line in log.splitlines()) != loop["failures"]:
            raise MeasureError(f"the loop on the {design} printed a FAIL line count unlike its failures figure")
        for case in listed:
            if case not in missed:
                print(f"{design}: listed case passed: {case}")
        loop["listed_misses"] = loop["failures"] - len(unlisted)
        loop["failures"] = len(unlisted)
        for name, value in {**reset, **loop}.items():
            print(f"{design}_{name} = {value}")
        for name in totals:
            totals[name] += {**reset, **loop}.get(name, 0)

    for name, value in totals.items():
        print(f"{name} = {value}")

    # this run's own CPU time (the tools it started), for the CI's cost report
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of this run (seconds) = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
