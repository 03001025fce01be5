#!/usr/bin/env python3
# ============================================================================
# sizing/size_bias.py    First-cut sizes of the bias tree
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.gmid import lookup  # noqa: E402

IBIAS = 1e-6             # bench reference current
VBP_CURRENT = 5e-6       # PMOS reference leg
INJECTION_W, INJECTION_L = 2.0, 10.0
PARK_EQUIVALENT = 100e-9  # photocurrent whose gate level VPARK copies
STACK_W, STACK_L = 0.5, 20.0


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

    # keep-alive: series stack of long devices, gates on VBN
    for count in range(1, 13):
        ratio = (STACK_W / (STACK_L * count)) / (master_w / 2.0)
        keep = IBIAS * ratio
        if keep <= 3e-9:
            break
    print(f"keep     {count} x W={STACK_W}u L={STACK_L}u in series, "
          f"about {keep * 1e9:.1f} nA by W/L")

    # replica: same density as the injection device at 100 nA
    replica_ratio = keep / PARK_EQUIVALENT
    replica_wl = INJECTION_W / INJECTION_L * replica_ratio
    replica_l = 10 * round(STACK_W / replica_wl / 10)
    print(f"replica  W={STACK_W}u L={replica_l:.0f}u   W/L {replica_wl:.4f}, "
          f"{keep * 1e9:.1f} nA copies {PARK_EQUIVALENT * 1e9:.0f} nA in W={INJECTION_W}u L={INJECTION_L}u")
    for corner in ("tt", "slow_cold", "fast_hot"):
        injection = lookup("nmos", corner, INJECTION_L, 1.2, id_per_w=PARK_EQUIVALENT / INJECTION_W)
        print(f"  {corner:9s} gate level at {PARK_EQUIVALENT * 1e9:.0f} nA: "
              f"VREF + {injection['vgs']:.3f} V")


if __name__ == "__main__":
    main()
