#!/usr/bin/env python3
# ============================================================================
# sizing/size_colbuf.py    First-cut sizes of the column buffer
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.corners import corner  # noqa: E402
from piaq.gmid import lookup  # noqa: E402

BUS = 2e-12                    # output bus
STEP = 1.1                     # bus rise after a dark read
CURRENT = 35e-6
VBP_DENSITY = 5e-6 / 15.0      # A per um of W at L=2u on VBP
FOLLOWER_GM_ID, FOLLOWER_L = 15.0, 0.6
INPUT_TOP = 1.7                # column amplifier output at the top of the range


def row(name, size, reason):
    print(f"{name:4s} {size:15s} {reason}")


def main():
    # current source: the bus must rise within the reset pulse
    source_w = CURRENT / VBP_DENSITY
    row("XMB", f"W={source_w:.0f}u L=2u", f"{CURRENT * 1e6:.0f} uA from VBP, the bus rises "
        f"{STEP} V in {BUS * STEP / CURRENT * 1e9:.0f} ns")

    # follower: body on the source, so VSB is zero; sized where headroom is least
    follower = lookup("pmos", "slow_cold", FOLLOWER_L, 0.0, gm_id=FOLLOWER_GM_ID)
    follower_w = round(CURRENT / follower["id_per_w"] / 10) * 10
    gm = FOLLOWER_GM_ID * CURRENT
    row("XMF", f"W={follower_w}u L={FOLLOWER_L}u", f"gm/ID {FOLLOWER_GM_ID:.0f} at slow_cold, "
        f"gm {gm * 1e6:.0f} uS, bus time constant {BUS / gm * 1e9:.1f} ns")

    # headroom of the current source at the top of the range
    slow = corner("slow_cold")
    top = INPUT_TOP + follower["vgs"]
    source = lookup("pmos", "slow_cold", 2.0, 0.0, id_per_w=VBP_DENSITY)
    print(f"                     output top {top:.2f} V at slow_cold, {slow.vdd - top:.2f} V left for XMB, "
          f"which needs {source['vdsat']:.2f} V")
    for name in ("tt", "fast_hot"):
        level = lookup("pmos", name, FOLLOWER_L, 0.0, id_per_w=CURRENT / follower_w)
        print(f"                     {name:9s} VSG {level['vgs']:.2f} V")

    row("XMS", "W=10u L=0.6u", "power-down switch, under 10 mV at 35 uA")


if __name__ == "__main__":
    main()
