# ============================================================================
# tests/test_model_bench.py    Model bench: ngspice output, netlist, waveforms
# ============================================================================

from pathlib import Path

import pytest

from piaq import model_bench
from piaq.model_bench import (check_log, chain_terms, edge_start, find_pixel, fixture_copy, flatten,
                              pixel_terms, quad_elements, quad_terms, read_columns, read_figures,
                              read_subcircuits, repeated, single)
from piaq.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_figures_in_order_and_case_blind():
    text = "Note: gmin stepping\ngm = 1.5e-06\nGM = 2.5E-06\nother = 3\n  gate_cap =  3.1e-13  \n"
    found = read_figures(text, ["gm", "gate_cap", "absent"])
    assert found == {"gm": [1.5e-06, 2.5e-06], "gate_cap": [3.1e-13], "absent": []}


def test_a_garbled_figure_fails():
    with pytest.raises(MeasurementError, match="log:2: gm = '1.5e-06.3' is not a number"):
        read_figures("x\ngm = 1.5e-06.3\n", ["gm"])
    with pytest.raises(MeasurementError, match="not finite"):
        read_figures("gm = nan\n", ["gm"])
    with pytest.raises(MeasurementError, match="not a number"):
        read_figures("gm = \n", ["gm"])


def test_single_and_repeated_counts():
    found = {"gm": [1.0], "level": [1.0, 2.0]}
    assert single(found, "gm") == 1.0
    assert repeated(found, "level", 2) == [1.0, 2.0]
    with pytest.raises(MeasurementError, match="gate printed 0 times"):
        single(found, "gate")
    with pytest.raises(MeasurementError, match="level printed 2 times, expected once"):
        single(found, "level")
    with pytest.raises(MeasurementError, match="level printed 2 times, expected 3"):
        repeated(found, "level", 3)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error on line 12 or its substitute:",
    "    Simulation interrupted due to error!",
])
def test_an_ngspice_error_fails_the_log(line):
    with pytest.raises(MeasurementError, match="ngspice reports"):
        check_log(f"Note: fine\n{line}\ngm = 1\n", "run.log")


def test_a_clean_log_passes():
    check_log((CASES / "model_quad_good.log").read_text(), "quad.log")


def test_quad_log_known_values():
    terms = quad_terms((CASES / "model_quad_good.log").read_text())
    assert terms["amp_gain"] == pytest.approx(47224.1)
    assert terms["gm"] == pytest.approx(1.2796e-06)
    assert terms["gm_amp"] == pytest.approx(7.51732e-06)
    assert terms["gate_cap"] == pytest.approx(3.59262e-13)
    assert terms["drain_v"][0] == pytest.approx(2.69864)
    assert len(terms["gds_over_gm"]) == len(model_bench.LEVELS)
    assert terms["bias_lit_v"] == pytest.approx(3.0906e-05)


def test_quad_log_missing_a_figure_fails():
    with pytest.raises(MeasurementError, match="gate_cap printed 0 times"):
        quad_terms((CASES / "model_quad_missing.log").read_text())


def test_quad_log_garbled_fails():
    with pytest.raises(MeasurementError, match="gm_amp = '7.51732E-06.3' is not a number"):
        quad_terms((CASES / "model_quad_garbled.log").read_text())


def test_quad_log_with_an_error_fails():
    with pytest.raises(MeasurementError, match="no such vector"):
        check_log((CASES / "model_quad_error.log").read_text(), "quad.log")


def test_an_unheld_loop_gives_no_terms():
    text = (CASES / "model_quad_good.log").read_text().replace("bias_lit_v = 3.0906E-05", "bias_lit_v = -0.0312")
    with pytest.raises(MeasurementError, match="does not hold DET1"):
        quad_terms(text)


def test_noise_columns():
    columns = read_columns(CASES / "model_noise_good.txt", "frequency")
    assert columns["frequency"][:2] == [1.0, pytest.approx(1.1220184543)]
    assert columns["onoise_spectrum"][0] == pytest.approx(5.1471515137e-11)


@pytest.mark.parametrize("name, message", [
    ("model_noise_garbled.txt", "not a number"),
    ("model_noise_wrong_scale.txt", "not frequency"),
    ("model_noise_short_row.txt", "1 fields, expected 2"),
    ("model_noise_absent.txt", "missing"),
])
def test_bad_noise_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_columns(CASES / name, "frequency")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_edge_start_of_a_ramp():
    time = [0.0, 21e-9, 30e-9, 32e-9, 40e-9]
    signal = [0.0, 0.0, 0.0, 3.3, 3.3]
    assert edge_start(time, signal, 31e-9) == pytest.approx(30e-9)
    falling = [3.3, 3.3, 3.3, 0.0, 0.0]
    assert edge_start(time, falling, 31e-9) == pytest.approx(30e-9)
    with pytest.raises(MeasurementError, match="no edge"):
        edge_start(time, [1.0] * 5, 31e-9)


def test_pixel_steps_known_answers():
    terms = pixel_terms(CASES / "model_pixel_good.txt", "xquad.xpix1_x")
    assert terms["kick"] == pytest.approx(5e-3, abs=1e-9)
    assert terms["switch"] == pytest.approx(4e-3, abs=1e-9)
    assert terms["reset"] == pytest.approx(3e-3, abs=1e-9)
    assert terms["level"] == pytest.approx(2.705)


def test_pixel_with_one_read_fails():
    with pytest.raises(MeasurementError, match="1 reads"):
        pixel_terms(CASES / "model_pixel_one_read.txt", "xquad.xpix1_x")


def test_pixel_with_two_releases_fails():
    with pytest.raises(MeasurementError, match="2 releases"):
        pixel_terms(CASES / "model_pixel_two_releases.txt", "xquad.xpix1_x")


def test_pixel_of_another_node_fails():
    with pytest.raises(MeasurementError, match="no vector"):
        pixel_terms(CASES / "model_pixel_good.txt", "xquad.xpix2_x")


def test_chain_reads_known_answers():
    terms = chain_terms(CASES / "model_chain_good.txt", "xdut.xquad.xpix1_x")
    assert terms["output"] == pytest.approx(0.985)
    assert terms["column"] == pytest.approx(0.985)
    assert terms["swing"] == pytest.approx(0.922)


def test_chain_with_a_garbled_waveform_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        chain_terms(CASES / "settle_garbled.txt", "xdut.xquad.xpix1_x")


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

PORTS = ("VDD VSS VREF VRST DET1 DET2 DET3 DET4 COL RST_N INT INT_N SEL1 SEL2 SEL3 SEL4 "
         "GN GN_N VBN VPARK PD PD_N")

EXTRACTED = f"""* extracted
.subckt piaq_quad {PORTS}
X60 xpix1_d gate1 DET1 VSS sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u
X11 xpix1_x INT_N xpix1_d VDD sg13_hv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u
X93 xpix1_x INT xpix1_d VSS sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.6u
X71 xpix1_d RST_N VRST VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u
X43 xpix1_xg GN xpix1_x VDD sg13_hv_pmos w=0.6u l=0.6u
X44 xpix1_xg GN_N xpix1_x VSS sg13_hv_nmos w=0.6u l=0.6u
X58 xpix1_x VSS cap_cmim l=12.86u w=12.86u
X25 COL SEL1 xpix1_x VSS sg13_hv_nmos w=2u l=0.6u
X16 VSS gate1 VSS VSS sg13_hv_nmos w=8u l=8u
Cw0 xpix1_x xpix1_d 1.3e-15
Cw1 gate1 xpix1_d 5e-16
Cw2 xpix1_x COL 5.5e-16
.ends piaq_quad
"""


def test_extracted_pixel_nodes():
    nodes = find_pixel(quad_elements(EXTRACTED))
    assert nodes.drain == "xquad.xpix1_d"
    assert nodes.node == "xquad.xpix1_x"
    assert nodes.gain == "xquad.xpix1_xg"
    assert nodes.device == "n.xquad.x60.nsg13_hv_nmos"


def test_hierarchical_pixel_nodes():
    pixel = """.subckt piaq_pixel VDD VSS DET GATE VRST COL RST_N INT INT_N SEL GN GN_N
XMINJ  D     GATE   DET    VSS  sg13_hv_nmos w=2u    l=10u
XMIN   D     INT    X      VSS  sg13_hv_nmos w=0.6u  l=0.6u
XMIP   D     INT_N  X      VDD  sg13_hv_pmos w=0.6u  l=0.6u
XMGN   X     GN_N   XG     VSS  sg13_hv_nmos w=0.6u  l=0.6u
XMGP   X     GN     XG     VDD  sg13_hv_pmos w=0.6u  l=0.6u
.ends piaq_pixel
"""
    quad = f""".subckt piaq_quad {PORTS}
XPIX1 VDD VSS DET1 GATE1 VRST COL RST_N INT INT_N SEL1 GN GN_N piaq_pixel
+ $ continued line
.ends piaq_quad
"""
    nodes = find_pixel(quad_elements(pixel + quad))
    assert (nodes.drain, nodes.node, nodes.gain) == ("xquad.xpix1.d", "xquad.xpix1.x", "xquad.xpix1.xg")
    assert nodes.device == "n.xquad.xpix1.xminj.nsg13_hv_nmos"


def test_a_quad_without_its_injection_device_fails():
    text = EXTRACTED.replace("X60 xpix1_d gate1 DET1", "X60 xpix1_d gate2 DET1")
    with pytest.raises(MeasurementError, match="0 injection devices"):
        find_pixel(quad_elements(text))


def test_a_quad_whose_switch_is_missing_fails():
    text = EXTRACTED.replace("INT_N xpix1_d", "INT_N xpix1_y").replace("INT xpix1_d", "INT xpix1_y")
    with pytest.raises(MeasurementError, match="integrate switches"):
        find_pixel(quad_elements(text))


def test_netlist_structure_faults():
    with pytest.raises(MeasurementError, match="no .ends"):
        read_subcircuits(".subckt a x\nR1 x 0 1\n")
    with pytest.raises(MeasurementError, match="no .subckt piaq_quad"):
        quad_elements(".subckt other a\n.ends\n")
    with pytest.raises(MeasurementError, match="unknown subcircuit"):
        flatten(read_subcircuits(".subckt a x\nX1 x y missing\n.ends\n"), "a", "", {})
    with pytest.raises(MeasurementError, match="takes 4 nodes"):
        flatten(read_subcircuits(".subckt a x\nX1 x y z sg13_hv_nmos w=1u\n.ends\n"), "a", "", {})


def fixture_pixels(elements):
    first = find_pixel(elements)
    return [first]


def test_fixture_integrating_ties_node_and_drain():
    elements = quad_elements(EXTRACTED)
    lines = fixture_copy(elements, fixture_pixels(elements), "integrate", 1, 1e-5, 2.1, "ih")
    devices = {line.split()[0]: line.split() for line in lines}
    injection = next(words for name, words in devices.items() if "sg13_hv_nmos" in words and "w=2u" in words
                     and "l=10u" in words)
    assert injection[1:5] == ["ih_x", "ih_gate", "ih_det1", "0"]
    coupling = next(words for words in devices.values() if words[0].startswith("C") and words[3] == "1.3e-15")
    assert coupling[1:3] == ["ih_x", "ih_x"]
    assert "Vih_rst_n ih_rst_n 0 {vctrl}" in lines
    assert "Vih_gate ih_gate 0 2.1" in lines


def test_fixture_in_hold_holds_the_drain():
    elements = quad_elements(EXTRACTED)
    lines = fixture_copy(elements, fixture_pixels(elements), "hold", 1, 1e-5, 2.1, "oh")
    coupling = next(line.split() for line in lines if line.startswith("C") and line.endswith("1.3e-15"))
    assert coupling[1:3] == ["oh_x", "oh_d"]
    assert any(line.startswith("Voh_d oh_d 0") for line in lines)
    assert not any(line.startswith("Voh_rst_n") for line in lines)


def test_fixture_refuses_a_device_on_an_unknown_node():
    text = EXTRACTED.replace("X25 COL SEL1 xpix1_x", "X25 xamp_d1 SEL1 xpix1_x")
    elements = quad_elements(text)
    with pytest.raises(MeasurementError, match="reaches xquad.xamp_d1"):
        fixture_copy(elements, fixture_pixels(elements), "hold", 1, 1e-5, 2.1, "oh")
