# ============================================================================
# tests/test_loop_bench.py    Gate lines opened for the loop probes
# ============================================================================

import pytest

from piaq.loop_bench import probed_quad
from piaq.waveform import MeasurementError

PORTS = ("VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N SEL1 SEL2 SEL3 SEL4 "
         "GN GN_N VBN VPARK PD PD_N")

FLAT = f"""* extracted
.subckt piaq_quad {PORTS}
X1 VSS gate1 VSS VSS sg13_hv_nmos w=8u l=8u
X2 xpix1_d gate1 DET1 VSS sg13_hv_nmos w=2u l=10u
X3 gate1 xamp_vcn xamp_d1 VSS sg13_hv_nmos w=4u l=1u
X4 VPARK PD_N gate1 VDD sg13_hv_pmos w=0.6u
+ l=0.6u
X5 xpix2_d GATE2 DET2 VSS sg13_hv_nmos w=2u l=10u
X6 xpix3_d gate3 DET3 VSS sg13_hv_nmos w=2u l=10u
X7 xpix4_d gate4 DET4 VSS sg13_hv_nmos w=2u l=10u
Cw1 gate1 VSS 1.4e-14
X8 xpix1_xg VSS cap_cmim l=12.86u w=12.86u
.ends piaq_quad
"""

HIERARCHICAL = f""".subckt piaq_amp5 A B
.ends piaq_amp5
.subckt piaq_quad {PORTS}
XAMP VDD VSS VREF DET1 DET2 DET3 DET4 GATE1 GATE2 GATE3 GATE4 VBN VPARK PD PD_N piaq_amp5
XPIX1 VDD VSS DET1 GATE1 VRST COL RST_N INT INT_N SEL1 GN GN_N piaq_pixel
XPIX2 VDD VSS DET2 GATE2 VRST COL RST_N INT INT_N SEL2 GN GN_N piaq_pixel
XPIX3 VDD VSS DET3 GATE3 VRST COL RST_N INT INT_N SEL3 GN GN_N piaq_pixel
XPIX4 VDD VSS DET4 GATE4 VRST COL RST_N INT INT_N SEL4 GN GN_N piaq_pixel
.ends piaq_quad
"""


def device_lines(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "XC"}


def test_flat_quad_moves_only_gates():
    lines, moved = probed_quad(FLAT)
    assert moved == {"gate1": 2, "gate2": 1, "gate3": 1, "gate4": 1}
    devices = device_lines(lines)
    assert devices["X1"][2] == "gate1_load"
    assert devices["X2"][2] == "gate1_load"
    assert devices["X3"][1] == "gate1"
    assert devices["X4"][3] == "gate1"
    assert devices["X5"][2] == "gate2_load"
    assert devices["Cw1"][1] == "gate1"
    assert lines[1].split()[-8:] == ["GATE1", "GATE2", "GATE3", "GATE4",
                                     "GATE1_LOAD", "GATE2_LOAD", "GATE3_LOAD", "GATE4_LOAD"]
    assert lines[-1] == ".ends piaq_quad_probed"


def test_hierarchical_quad_moves_the_pixel_ports():
    lines, moved = probed_quad(HIERARCHICAL)
    assert moved == {"gate1": 1, "gate2": 1, "gate3": 1, "gate4": 1}
    devices = device_lines(lines)
    assert devices["XPIX3"][4] == "gate3_load"
    assert devices["XAMP"][8:12] == ["GATE1", "GATE2", "GATE3", "GATE4"]


def test_a_gate_line_with_no_device_fails():
    text = FLAT.replace("X7 xpix4_d gate4 DET4", "X7 xpix4_d gate9 DET4")
    with pytest.raises(MeasurementError, match="gate4"):
        probed_quad(text)


def test_a_netlist_without_the_quad_fails():
    with pytest.raises(MeasurementError, match="no .subckt piaq_quad"):
        probed_quad(".subckt piaq_quadx A\n.ends\n")
