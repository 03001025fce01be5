#!/usr/bin/env python3
# ============================================================================
# sizing/size_amp5.py    First-cut sizes of the shared amplifier
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from piaq.gmid import lookup  # noqa: E402

CORNERS = {"tt": 3.3, "slow_cold": 3.0, "fast_hot": 3.6}
VREF = 1.2
GRID_VSB = [0.0, 0.5, 1.2]

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
MASTER_DENSITY = 1e-6 / 2.5     # A/um on VBN at L = 2 um
TAIL_W = 10.0
CASCODE_BIAS = 0.16e-6          # each cascode bias leg
SHARED_UNITS = 4                # the shared branch halves its share of the spread
UNITS = SHARED_UNITS + 4
NMOS_PELGROM = 7.0              # mV um
PMOS_PELGROM = 4.5
INPUT_W, INPUT_L = 10.0, 5.0
LOAD_W, LOAD_L = 4.0, 5.0
NCASCODE_W, NCASCODE_L = 4.0, 1.0
NDIODE_W, NDIODE_L = 0.3, 10.0
PCASCODE_W, PCASCODE_L = 2.0, 1.0
PDIODE_W, PDIODE_L = 0.3, 5.0
INJECTION_W, INJECTION_L = 2.0, 10.0
MAX_PHOTOCURRENT = 105e-9
MIN_DRAIN_MARGIN = 0.2          # input drain above the tail, V


def operating_point(kind, corner, length, vsb, density):
    """Table point at any source-bulk voltage, linear between grid values."""
    vsb = min(max(vsb, GRID_VSB[0]), GRID_VSB[-1])
    upper = next(value for value in GRID_VSB[1:] if value >= vsb)
    lower = GRID_VSB[GRID_VSB.index(upper) - 1]
    low = lookup(kind, corner, length, lower, id_per_w=density)
    high = lookup(kind, corner, length, upper, id_per_w=density)
    fraction = (vsb - lower) / (upper - lower)
    return {key: low[key] + fraction * (high[key] - low[key]) for key in low}


def main():
    tail = TAIL_W * MASTER_DENSITY
    branch = (tail - CASCODE_BIAS) / UNITS
    print(f"tail      W={TAIL_W}u L=2u   {tail * 1e6:.2f} uA from VBN, "
          f"{branch * 1e6:.3f} uA a unit after the NMOS cascode bias leg, "
          f"{SHARED_UNITS} units in the shared branch")

    # ------------------------------------------------------------------------
    # Matching
    # ------------------------------------------------------------------------
    input_sigma = NMOS_PELGROM / math.sqrt(INPUT_W * INPUT_L)
    load_sigma = PMOS_PELGROM / math.sqrt(LOAD_W * LOAD_L)
    print(f"input     W={INPUT_W}u L={INPUT_L}u   {INPUT_W * INPUT_L:.0f} um2, "
          f"{input_sigma:.2f} mV a device")
    print(f"load      W={LOAD_W}u L={LOAD_L}u    {LOAD_W * LOAD_L:.0f} um2, "
          f"{load_sigma:.2f} mV a device")

    # ------------------------------------------------------------------------
    # Operating point over corners
    # ------------------------------------------------------------------------
    power = (tail + CASCODE_BIAS) * CORNERS["tt"]
    for corner, vdd in CORNERS.items():
        # tail node from the input gate-source voltage and its body effect
        node = 0.4
        for _ in range(30):
            node = VREF - operating_point("nmos", corner, INPUT_L, node, branch / INPUT_W)["vgs"]
        inputs = operating_point("nmos", corner, INPUT_L, node, branch / INPUT_W)
        tail_device = lookup("nmos", corner, 2.0, 0.0, id_per_w=MASTER_DENSITY)

        # input drains: NMOS cascode diode on the tail less the cascode itself
        diode = operating_point("nmos", corner, NDIODE_L, node, CASCODE_BIAS / NDIODE_W)
        drain = node + 0.2
        for _ in range(30):
            cascode = operating_point("nmos", corner, NCASCODE_L, drain, branch / NCASCODE_W)
            drain = node + diode["vgs"] - cascode["vgs"]

        # mirror drains: PMOS cascode diode less the PMOS cascode
        pdiode = lookup("pmos", corner, PDIODE_L, 0.0, id_per_w=CASCODE_BIAS / PDIODE_W)
        load = lookup("pmos", corner, LOAD_L, 0.0, id_per_w=branch / LOAD_W)
        pcascode = lookup("pmos", corner, PCASCODE_L, 0.0, id_per_w=branch / PCASCODE_W)
        mirror_vsd = pdiode["vgs"] - pcascode["vgs"]

        # output range against the injection gate at the largest photocurrent
        gate = VREF + operating_point("nmos", corner, INJECTION_L, VREF,
                                      MAX_PHOTOCURRENT / INJECTION_W)["vgs"]
        top = vdd - mirror_vsd - pcascode["vdsat"]
        gm = inputs["gm_id"] * branch
        unit_offset = math.hypot(input_sigma, load_sigma * load["gm_id"] / inputs["gm_id"])
        offset = unit_offset * math.sqrt(1 + 1 / SHARED_UNITS)

        print(f"{corner:9s} tail node {node:.3f} V (tail device needs {tail_device['vdsat']:.3f}), "
              f"input drains +{drain - node:.3f} V (vdsat {inputs['vdsat']:.3f})")
        print(f"{'':9s} mirror Vsd {mirror_vsd:.3f} V (vdsat {load['vdsat']:.3f}), "
              f"output top {top:.2f} V for a gate at {gate:.2f} V")
        print(f"{'':9s} input gm {gm * 1e6:.1f} uS, detector-bias sigma about {offset:.2f} mV")
        if drain - node < MIN_DRAIN_MARGIN or mirror_vsd < load["vdsat"] or top < gate:
            print(f"{'':9s} headroom missed at {corner}")
    print(f"power     {power * 1e6:.1f} uW at tt, tail and PMOS cascode bias leg")


if __name__ == "__main__":
    main()
