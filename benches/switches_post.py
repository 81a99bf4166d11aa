#!/usr/bin/env python3
"""Share time constant and share-gate gap"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lecsam.measure import (MeasureError, falling_edges, narrowest_gap, read_wrdata,  # noqa: E402
                            rising_edges, slowest_share)

CLOCK_PERIOD = 10e-9
UNITS = (1, 8)

# Gate level at which the share and sampling NMOS start to conduct, with their sources near
# the top of the swing (0.4 to 0.5 V in this bench)
SWITCH_THRESHOLD = 0.6

# The first share starts 140 mV from the held output; a start under 20 mV leaves its 1/e
# point within a few times the settled floor (under 0.5 mV), so it is not read.
MIN_START = 0.02

# the first share follows the phi2b fall after 3 ns, as in benches/switches.sp
FIRST_SHARE_AFTER = 3e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = ["phi1", "outp"] + [f"cp{unit}" for unit in UNITS] + [f"gs{unit}" for unit in UNITS]
    waves = read_wrdata(os.path.join(folder, "switches.txt"), names)
    time = waves["time"]

    # first share of each unit: from its gate rising to its gate falling
    errors, edges, stops = [], [], []
    for unit in UNITS:
        gate = waves[f"gs{unit}"]
        rises = rising_edges(time, gate, SWITCH_THRESHOLD)
        rises = rises[rises > FIRST_SHARE_AFTER]
        if rises.size == 0:
            raise MeasureError(f"the share gate of unit {unit} never rises after "
                               f"{FIRST_SHARE_AFTER * 1e9:.1f} ns")
        falls = falling_edges(time, gate, SWITCH_THRESHOLD)
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise MeasureError(f"the share gate of unit {unit} never falls after its share")
        errors.append(waves["outp"] - waves[f"cp{unit}"])
        edges.append(rises[0])
        stops.append(falls[0])
    tau, slowest = slowest_share(time, errors, edges, stops, MIN_START)
    print(f"switches_post: slowest share is unit {UNITS[slowest]}", file=sys.stderr)

    # share gates falling against phi1 rising, at every end of a share in the record
    gates = [waves[f"gs{unit}"] for unit in UNITS]
    gap, narrowest = narrowest_gap(time, gates, waves["phi1"], SWITCH_THRESHOLD, CLOCK_PERIOD / 4)
    print(f"switches_post: narrowest gap is at unit {UNITS[narrowest]}", file=sys.stderr)

    print(f"share_tau_ns = {tau * 1e9:.5g}")
    print(f"share_gap_ps = {gap * 1e12:.5g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"switches_post: {error}", file=sys.stderr)
        sys.exit(1)
