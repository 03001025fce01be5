#!/usr/bin/env python3
# ============================================================================
# sizing/size_bias.py    First-cut sizes of the bias tree
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.gmid import lookup  # noqa: E402

IBIAS = 1e-6              # bench reference current
VBP_CURRENT = 5e-6        # PMOS reference leg
INJECTION_W, INJECTION_L = 2.0, 10.0
HIGH_GAIN_FULL_SCALE = 120e-9
LOW_GAIN_FULL_SCALE = 480e-9
PARK_DENSITY_RATIO = 5.5  # replica density over the high-gain full scale
STACK_W, STACK_L = 0.5, 20.0
PASS_RATIO = 4            # pass device over its gate-bias copy
PASS_W, PASS_L = 2.0, 0.6
REPLICA_W = 0.3
COUPLING = 0.25e-12       # capacitor from the pass gate to VPARK
RESTORE_W, RESTORE_L = 0.3, 6.0
LIFT = 10e-6              # shortest sleep, in which VPARK is lifted


def main():
    # master diode near gm/ID 12 at tt: accurate mirrors, 0.2 V of saturation
    master = lookup("nmos", "tt", 2.0, 0.0, gm_id=12.0)
    master_w = round(IBIAS / master["id_per_w"] * 2) / 2
    print(f"master   W={master_w}u L=2u   gm/ID 12 at {IBIAS * 1e6:.1f} uA, "
          f"VGS {master['vgs']:.3f} V")

    # VBP diode near gm/ID 8: its VSG exceeds a weak-inversion cascode's by 0.2 V
    diode = lookup("pmos", "tt", 2.0, 0.0, gm_id=8.0)
    diode_w = 5 * math.ceil(VBP_CURRENT / diode["id_per_w"] / 5)
    print(f"vbp      W={diode_w}u L=2u    gm/ID 8 rounded up to 5 um at {VBP_CURRENT * 1e6:.0f} uA, "
          f"VSG {diode['vgs']:.3f} V")
    leg_w = round(master_w * VBP_CURRENT / IBIAS, 2)
    print(f"vbp leg  W={leg_w}u L=2u  mirror of the master, x{VBP_CURRENT / IBIAS:.0f}")

    # pass-device bias: series stack of long devices, gates on VBN
    for count in range(1, 13):
        ratio = (STACK_W / (STACK_L * count)) / (master_w / 2.0)
        bias = IBIAS * ratio
        if bias <= 3e-9:
            break
    held = PASS_RATIO * bias
    print(f"bias     {count} x W={STACK_W}u L={STACK_L}u in series, "
          f"about {bias * 1e9:.1f} nA by W/L")
    print(f"pass     W={PASS_W}u L={PASS_L}u, x{PASS_RATIO} of its copy: about {held * 1e9:.1f} nA "
          f"held in VPARK")

    # replica: injection device density at 5.5 times the high-gain full scale
    park_current = PARK_DENSITY_RATIO * HIGH_GAIN_FULL_SCALE
    replica_wl = INJECTION_W / INJECTION_L * held / park_current
    replica_l = REPLICA_W / replica_wl
    print(f"replica  W={REPLICA_W}u L={replica_l:.0f}u in total, W/L {replica_wl:.5f}: "
          f"{held * 1e9:.1f} nA copies {park_current * 1e9:.0f} nA in W={INJECTION_W}u L={INJECTION_L}u")
    for corner in ("tt", "slow_cold", "fast_hot"):
        levels = []
        for current in (100e-9, LOW_GAIN_FULL_SCALE, park_current):
            point = lookup("nmos", corner, INJECTION_L, 1.2, id_per_w=current / INJECTION_W)
            levels.append(f"{current * 1e9:.0f} nA VREF + {point['vgs']:.3f} V")
        print(f"  {corner:9s} gate levels: " + ", ".join(levels))

    # pass gate follows VPARK through the capacitor at sleep entry
    gate = lookup("pmos", "tt", PASS_L, 0.0, id_per_w=held / PASS_W)
    gate_capacitance = gate["cgg_per_w"] * PASS_W
    print(f"coupling {COUPLING * 1e12:.2f} pF against {gate_capacitance * 1e15:.1f} fF of pass gate: "
          f"the gate follows VPARK to {COUPLING / (COUPLING + gate_capacitance) * 100:.0f} %")

    # restore device: gate one copy's drop below the copy, so its current
    # saturates at its share of the copy's
    copy_wl = PASS_W / PASS_RATIO / PASS_L
    restore = bias * (RESTORE_W / RESTORE_L) / copy_wl
    print(f"restore  W={RESTORE_W}u L={RESTORE_L}u, 1/{copy_wl * RESTORE_L / RESTORE_W:.0f} of the copy: "
          f"{restore * 1e12:.0f} pA at most, {restore * LIFT / COUPLING * 1e3:.1f} mV "
          f"on the pass gate in a {LIFT * 1e6:.0f} us lift")


if __name__ == "__main__":
    main()
