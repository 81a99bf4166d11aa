"""The bench-driven top level against the whole circuit"""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def subckt_instances(path, name):
    """Instance lines of one subcircuit, continuation lines joined and spaces normalised"""
    lines, inside = [], False
    for raw in (ROOT / path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if line.startswith("+"):
            # a continuation before any instance belongs to the .subckt line
            if lines:
                lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    assert lines, f"no subcircuit {name} in {path}"
    return [" ".join(line.split()) for line in lines]


def test_driven_top_has_the_blocks_of_the_whole_circuit():
    whole = [line for line in subckt_instances("spice/lecsam.spice", "lecsam") if not line.startswith("xlogic ")]
    driven = [line for line in subckt_instances("spice/lecsam_driven.spice", "lecsam_driven")
              if not line.startswith("xlogic ")]
    print(f"comparing {len(whole)} block instances")
    assert driven == whole


def test_driven_pins_repeat_the_engine_cells():
    engine = [line for line in subckt_instances("spice/lecsam_logic.spice", "lecsam_logic")
              if line.lower().startswith("x")]
    pins = subckt_instances("spice/lecsam_driven.spice", "lecsam_pins")
    print(f"comparing {len(engine)} kit cells around the engine")
    assert pins == engine


def test_driven_logic_is_placed_first():
    whole = subckt_instances("spice/lecsam.spice", "lecsam")
    driven = subckt_instances("spice/lecsam_driven.spice", "lecsam_driven")
    assert whole[0].startswith("xlogic ") and driven[0].startswith("xlogic ")
