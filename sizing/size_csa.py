#!/usr/bin/env python3
# ============================================================================
# sizing/size_csa.py    First-cut sizes of the column amplifier
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.gmid import lookup  # noqa: E402

# ----------------------------------------------------------------------------
# Loads and targets
# ----------------------------------------------------------------------------

VBN_DENSITY = 1e-6 / 2.5       # A per um of W at L=2u on VBN
BUS = 72 * 41e-15              # column bus: each drawn quad's 31 fF of wiring and select junctions
PIXEL_HIGH, PIXEL_LOW = 0.25e-12, 1.0e-12
INPUT = 0.03e-12               # input pair gates and switch junctions
FEEDBACK_UNIT = 0.246e-12      # centres the frame transfer between the corners
SWING = 1.1                    # VRST minus VCM, a dark pixel

TAIL = 8e-6
PAIR_GM_ID, PAIR_L = 15.0, 1.0
MIRROR_GM_ID, MIRROR_L = 10.0, 0.6
SECOND = 70e-6                 # second pole over the bus in reset
CROSSOVER_HIGH = 22e6          # loop crossover, integrating, high gain
CROSSOVER_LOW = 16.2e6         # loop crossover, integrating, low gain
CROSSOVER_RESET = 17e6         # loop crossover with the reset switch closed

MIM_AREA, MIM_EDGE = 1.5e-15, 40e-18   # F/um2 and F/um of cap_cmim
NMOS_RON_1U = 5.1e3            # W=1u L=0.6u at 1.6 V, gate 3.3 V, tt


def mim_side(capacitance):
    """Side in um of a square cap_cmim of the given value."""
    a, b, c = MIM_AREA, 4 * MIM_EDGE, -capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def mim_value(side):
    return MIM_AREA * side * side + 4 * MIM_EDGE * side


def row(name, size, reason):
    print(f"{name:8s} {size:24s} {reason}")


def main():
    # ------------------------------------------------------------------------
    # Feedback network
    # ------------------------------------------------------------------------
    unit = round(mim_side(FEEDBACK_UNIT), 2)
    high = mim_value(unit)
    # low gain: four units in all, so both gains transfer about 1.05
    low = 4 * high
    row("XCF1", f"cap_cmim {unit}u", f"{high * 1e15:.1f} fF, gain "
        f"{PIXEL_HIGH / high:.3f} against the 0.25 pF pixel")
    row("XCF2-4", f"3 x cap_cmim {unit}u", f"adds {3 * high * 1e15:.0f} fF in low gain, gain "
        f"{PIXEL_LOW / low:.3f} against the 1.0 pF pixel")
    beta_high = high / (high + BUS + PIXEL_HIGH + INPUT)
    beta_low = low / (low + BUS + PIXEL_LOW + INPUT)
    print(f"         feedback factor {beta_high:.3f} in high gain, {beta_low:.3f} in low gain")
    charge = PIXEL_LOW * SWING
    print(f"         a dark low-gain read moves {charge * 1e12:.2f} pC through the output")

    # ------------------------------------------------------------------------
    # First stage
    # ------------------------------------------------------------------------
    half = TAIL / 2
    pair = lookup("nmos", "tt", PAIR_L, 0.5, gm_id=PAIR_GM_ID)
    pair_w = round(half / pair["id_per_w"])
    gm1 = PAIR_GM_ID * half
    row("XM1,2", f"W={pair_w}u L={PAIR_L}u", f"gm/ID {PAIR_GM_ID:.0f} at {half * 1e6:.0f} uA, "
        f"gm {gm1 * 1e6:.0f} uS, VGS {pair['vgs']:.2f} V")
    tail_w = TAIL / VBN_DENSITY
    row("XM5", f"W={tail_w:.0f}u L=2u", f"{TAIL * 1e6:.0f} uA from VBN")
    for corner in ("slow_cold", "fast_hot"):
        edge = lookup("nmos", corner, PAIR_L, 0.5, id_per_w=half / pair_w)
        print(f"         {corner:9s} tail node at {1.6 - edge['vgs']:.2f} V")
    mirror = lookup("pmos", "tt", MIRROR_L, 0.0, gm_id=MIRROR_GM_ID)
    mirror_w = round(half / mirror["id_per_w"], 1)
    row("XM3,4", f"W={mirror_w}u L={MIRROR_L}u", f"gm/ID {MIRROR_GM_ID:.0f} at {half * 1e6:.0f} uA, "
        f"VSG {mirror['vgs']:.2f} V")

    # ------------------------------------------------------------------------
    # Second stage
    # ------------------------------------------------------------------------
    second_w = round(mirror_w * SECOND / half)
    gm6 = MIRROR_GM_ID * SECOND
    row("XM6", f"W={second_w}u L={MIRROR_L}u", f"{SECOND / half:.2f} x XM3 for {SECOND * 1e6:.0f} uA, "
        f"gm {gm6 * 1e6:.0f} uS")
    row("XM7", f"W={SECOND / VBN_DENSITY:.1f}u L=2u", f"{SECOND * 1e6:.0f} uA from VBN, slews the "
        f"low-gain charge in {charge / SECOND * 1e9:.0f} ns")
    sink = lookup("nmos", "slow_cold", 2.0, 0.0, id_per_w=VBN_DENSITY)
    print(f"         XM7 needs {sink['vdsat']:.2f} V at slow_cold, the dark output is 0.4 V")

    # ------------------------------------------------------------------------
    # Compensation
    # ------------------------------------------------------------------------
    cc_high = beta_high * gm1 / (2 * math.pi * CROSSOVER_HIGH)
    side = round(mim_side(cc_high), 1)
    row("XCC1", f"cap_cmim {side}u", f"{mim_value(side) * 1e15:.0f} fF for "
        f"{CROSSOVER_HIGH / 1e6:.0f} MHz in high gain")
    cc_low = beta_low * gm1 / (2 * math.pi * CROSSOVER_LOW) - mim_value(side)
    side_low = round(mim_side(cc_low), 1)
    row("XCC2", f"cap_cmim {side_low}u", f"{mim_value(side_low) * 1e15:.0f} fF more for "
        f"{CROSSOVER_LOW / 1e6:.0f} MHz in low gain")
    cc_reset = gm1 / (2 * math.pi * CROSSOVER_RESET) - mim_value(side)
    side_reset = round(mim_side(cc_reset))
    row("XCCR", f"cap_cmim {side_reset}u", f"{mim_value(side_reset) * 1e15:.0f} fF more for "
        f"{CROSSOVER_RESET / 1e6:.0f} MHz at unity feedback in reset")
    load = BUS + INPUT
    nulling = (1 + load / (mim_value(side) + mim_value(side_reset))) / gm6
    null_w = max(0.5, round(NMOS_RON_1U / nulling * 2) / 2)
    row("XMCR", f"W={null_w}u L=0.6u", f"{NMOS_RON_1U / null_w / 1e3:.0f} kOhm nulls the "
        "second pole with the bus as load")

    # ------------------------------------------------------------------------
    # Switches
    # ------------------------------------------------------------------------
    reset_w = 8.0
    reset_ron = NMOS_RON_1U / reset_w
    row("XMRS", f"W={reset_w}u L=0.6u", f"{reset_ron / 1e3:.1f} kOhm, {reset_ron * low * 1e9:.1f} ns "
        f"on the low-gain capacitors, pole at {1 / (2 * math.pi * reset_ron * load) / 1e6:.0f} MHz "
        "with the bus")
    gain_w = 4.0
    row("XMGN", f"W={gain_w}u L=0.6u", f"{NMOS_RON_1U / gain_w * 3 * high * 1e9:.1f} ns "
        "with the gain capacitor")
    row("XMCC", "W=4u L=0.6u", "PMOS on N1, which sits 2.1 to 2.9 V over corners")
    row("XMCK,GK", "W=1u L=0.6u", "only hold the unused capacitors on OUT")
    row("XM5S", "W=4u L=0.6u", "power-down switch, 4 mV at 8 uA")
    row("XM7S", "W=40u L=0.6u", "power-down switch, 4 mV at 70 uA")
    row("XMPN", "W=1u L=0.6u", "parks N1 at VCM in power-down")
    keeper = 2 * 0.5e6
    row("XMK0,1", "2 x W=0.5u L=20u", f"about {keeper / 1e6:.0f} MOhm, "
        f"{keeper * mim_value(side_reset) * 1e6:.1f} us with XCCR")


if __name__ == "__main__":
    main()
