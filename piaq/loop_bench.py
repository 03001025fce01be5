# ============================================================================
# piaq/loop_bench.py    Loop bench with the quad's gate lines opened
# ============================================================================
"""usage: python3 -m piaq.loop_bench [DECK]

Runs the loop deck (benches/loop.sp by default) on the quad that signoff
supplies in $SIGNOFF_NETLIST, schematic or extracted. The deck instantiates
piaq_quad_probed, a copy of piaq_quad in which each gate line GATEk is cut
between the amplifier and the devices whose gates it drives, so that the
deck can put a Tian probe into each cut. Prints the deck's figures and exits
non-zero when the run fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from piaq.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LINES = 4


def subcircuit_text(text, name):
    """The lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined,
                      flags=re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no .subckt {name} in the netlist")
    return match.group(0).splitlines()


def probed_quad(text):
    """piaq_quad with each gate line split into GATEk (amplifier side) and
    GATEk_LOAD (gates of the injection device and its compensation)."""
    lines = subcircuit_text(text, "piaq_quad")
    header = lines[0].split()
    gates = [f"gate{line}" for line in range(1, LINES + 1)]
    moved = {gate: 0 for gate in gates}
    body = []
    for line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        lowered = [word.lower() for word in words]
        nodes = [index for index, word in enumerate(lowered[1:], start=1) if "=" not in word]
        model = lowered[nodes[-1]] if nodes else ""
        if lowered[0].startswith("x") and model.startswith("sg13_") and model.endswith("mos"):
            # a kit MOS: d g s b, and only its gate moves
            if lowered[2] in moved:
                moved[lowered[2]] += 1
                words[2] = lowered[2] + "_load"
        elif lowered[0].startswith("x") and model == "piaq_pixel":
            for index in nodes[:-1]:
                if lowered[index] in moved:
                    moved[lowered[index]] += 1
                    words[index] = lowered[index] + "_load"
        body.append(" ".join(words))
    missing = [gate for gate, count in moved.items() if count == 0]
    if missing:
        raise MeasurementError(f"no device gate on {', '.join(missing)} in piaq_quad")
    ports = header[2:] + [gate.upper() for gate in gates] + [f"{gate.upper()}_LOAD" for gate in gates]
    return ["* piaq_quad with its gate lines opened for the loop bench",
            ".subckt piaq_quad_probed " + " ".join(ports)] + body + [".ends piaq_quad_probed"], moved


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    deck = Path(argv[0]) if argv else ROOT / "benches" / "loop.sp"
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"loop_bench: {missing} is not set", file=sys.stderr)
        return 1
    try:
        text = netlist.read_text()
        probed, moved = probed_quad(text)
    except (OSError, MeasurementError) as error:
        print(f"loop_bench: {error}", file=sys.stderr)
        return 1
    print("* gates moved behind the probes: "
          + ", ".join(f"{gate} {count}" for gate, count in moved.items()))

    # the row's photocurrent arrives as SIGNOFF_IPH, as a deck would get it
    parameters = [f".param iph={os.environ['SIGNOFF_IPH']}"] if "SIGNOFF_IPH" in os.environ else []
    body = deck.read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
    run = folder / "loop_run.sp"
    run.write_text("\n".join([deck.read_text().split("\n", 1)[0],
                              f".include {header}", f".include {netlist}"]
                             + probed + parameters + [body]))
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loop_run.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    figures = [line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]
    for line in figures:
        print(line.strip())
    if result.returncode != 0 or errors or not any(line.startswith("pm_deg") for line in figures):
        print(f"loop_bench: ngspice failed or gave no pm_deg, see {folder / 'loop_run.log'}",
              file=sys.stderr)
        for line in errors[:5]:
            print(line, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
