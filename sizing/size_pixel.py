#!/usr/bin/env python3
# ============================================================================
# sizing/size_pixel.py    First-cut sizes of the injection path
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.gmid import load, lookup  # noqa: E402

CORNERS = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.3}   # vctrl
VREF = 1.2
VCM = 1.6
RD = 100e3
CDET = 1e-12
PHOTOCURRENT = 100e-9
WINDOW = 2.5e-6
INTEGRATION_C = 0.25e-12
GAIN_C = 0.75e-12
AMP_GM = 10e-6            # input gm of piaq_amp5 at tt, from size_amp5.py
TAIL_SHARE = 0.8          # one input of five moves the tail by a fifth

# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------
INJECTION_W = 2.0
INJECTION_LENGTHS = [2.0, 5.0, 10.0]
CROSSOVER_SHARE = 0.3     # crossover over detector pole at slow_cold
GATE_WIRE = 8e-15
MIM_AREA = 1.5e-15        # F/um2
MIM_EDGE = 40e-18         # F/um
SELECT_L = 0.6
SELECT_RC = 5e-9
BUS_C = 1e-12


def mim_side(capacitance):
    """Side of a square cap_cmim for a given capacitance, in um."""
    area, edge = MIM_AREA, 4 * MIM_EDGE
    return (-edge + math.sqrt(edge * edge + 4 * area * capacitance)) / (2 * area)


def strong_inversion_density(corner, length):
    """Gate capacitance per area of a strongly inverted device, F/um2."""
    rows = [row for row in load("nmos", corner) if row["l_um"] == length and row["vsb"] == 0.0]
    return max(rows, key=lambda row: row["vgs"])["cgg_per_w"] / length


def main():
    density = PHOTOCURRENT / INJECTION_W

    # ------------------------------------------------------------------------
    # Injection device length
    # ------------------------------------------------------------------------
    # The drain falls by the integrated swing, so the gate must climb by the
    # swing over gm/gds. The amplifier charges the gate line for that with an
    # input error that the shunt turns into lost photocurrent. This part is a
    # lower bound of the loss, which the inj bench measures whole.
    swing = PHOTOCURRENT * WINDOW / INTEGRATION_C
    print(f"integration swing {swing:.2f} V at {PHOTOCURRENT * 1e9:.0f} nA, high gain")
    for length in INJECTION_LENGTHS:
        point = lookup("nmos", "fast_hot", length, 1.2, id_per_w=density)
        gate_climb = swing / point["gm_gds"]
        gate_c = 0.2e-12
        error = gate_c * gate_climb / WINDOW / AMP_GM
        loss = error / RD / PHOTOCURRENT
        print(f"injection W={INJECTION_W}u L={length}u  gm/gds {point['gm_gds']:.0f}, "
              f"gate climbs {gate_climb * 1e3:.1f} mV, loss about {loss * 100:.2f} % with 0.2 pF")
    length = INJECTION_LENGTHS[-1]
    print(f"chosen    W={INJECTION_W}u L={length}u, the bias tree replica follows")

    for corner in CORNERS:
        point = lookup("nmos", corner, length, 1.2, id_per_w=density)
        gm = point["gm_id"] * PHOTOCURRENT
        share = gm / (gm + 1 / RD)
        print(f"  {corner:9s} gm {gm * 1e6:.2f} uS, gate at VREF + {point['vgs']:.3f} V, "
              f"loop share gm/(gm + 1/rd) {share:.2f}")

    # ------------------------------------------------------------------------
    # Gate compensation
    # ------------------------------------------------------------------------
    point = lookup("nmos", "slow_cold", length, 1.2, id_per_w=density)
    gm = point["gm_id"] * PHOTOCURRENT
    share = gm / (gm + 1 / RD)
    pole = (gm + 1 / RD) / (2 * math.pi * CDET)
    crossover = CROSSOVER_SHARE * pole
    amp_gm = AMP_GM * 11.1 / 10.0
    total = amp_gm * TAIL_SHARE * share / (2 * math.pi * crossover)
    gate_self = point["cgg_per_w"] * INJECTION_W
    moscap = total - gate_self - GATE_WIRE
    per_area = strong_inversion_density("slow_cold", 10.0)
    side = math.sqrt(moscap / per_area)
    print(f"detector pole {pole / 1e6:.2f} MHz at slow_cold, crossover target {crossover / 1e3:.0f} kHz")
    print(f"gate line {total * 1e15:.0f} fF: injection gate {gate_self * 1e15:.0f} fF, "
          f"wire {GATE_WIRE * 1e15:.0f} fF, MOS capacitor {moscap * 1e15:.0f} fF")
    print(f"moscap    W={side:.1f}u L={side:.1f}u at {per_area * 1e15:.2f} fF/um2, inverted")

    # ------------------------------------------------------------------------
    # Capacitors
    # ------------------------------------------------------------------------
    for name, value in (("integration", INTEGRATION_C), ("gain", GAIN_C)):
        print(f"{name:11s} cap_cmim {mim_side(value):.2f} um square for {value * 1e15:.0f} fF")

    # ------------------------------------------------------------------------
    # Select switch
    # ------------------------------------------------------------------------
    # The tables stop at VSB 1.2 V, so the bus level of 1.6 V is approximated
    # by that curve; the bench measures the real value.
    for corner, vctrl in CORNERS.items():
        overdrive = vctrl - VCM - lookup("nmos", corner, SELECT_L, 1.2, gm_id=10.0)["vth"]
        rows = [row for row in load("nmos", corner) if row["l_um"] == SELECT_L and row["vsb"] == 1.2]
        row = min(rows, key=lambda candidate: abs(candidate["vgs"] - (vctrl - VCM)))
        mobility_cox = 2 * SELECT_L * row["id_per_w"] / max(row["vgs"] - row["vth"], 1e-3) ** 2
        width = SELECT_L / (mobility_cox * overdrive * SELECT_RC / BUS_C)
        print(f"select    {corner:9s} overdrive {overdrive:.2f} V needs W >= {width:.1f}u at L={SELECT_L}u")


if __name__ == "__main__":
    main()
