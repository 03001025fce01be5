# ============================================================================
# tests/test_stress.py    Netlist flattening, rawfiles and device stress
# ============================================================================

import struct

import pytest

from piaq.netlist import kit_devices, read_deck
from piaq.stress import device_stress
from piaq.waveform import MeasurementError, Waveform, read_raw

DECK = """stress test deck
.subckt cell A B VSS
XM1 A B mid VSS sg13_hv_nmos w=1u l=1u
+ ad=0.3p as=0.3p pd=2u ps=2u
XC1 mid VSS cap_cmim w=5u l=5u $ inner node
.ends cell
.subckt pair P Q VSS
Xleft P Q VSS cell
Xright Q P VSS cell
.ends pair
Xdut a b 0 pair
Xbench a 0 a a sg13_hv_pmos w=1u l=1u
.control
Xnot_a_device in out cell
.endc
.end
"""


def write_raw(path, names, rows, flags="real", declared=None):
    header = (f"Title: test\nDate: now\nPlotname: Transient Analysis\nFlags: {flags}\n"
              f"No. Variables: {declared or len(names)}\nNo. Points: {len(rows)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
    payload = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(header.encode() + b"Binary:\n" + payload)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_devices_are_flattened_with_hierarchical_nodes(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    subcircuits, top = read_deck(tmp_path / "run.sp")
    devices = {path: (model, nodes) for path, model, nodes in kit_devices(subcircuits, top)}
    assert set(devices) == {"xdut.xleft.xm1", "xdut.xleft.xc1", "xdut.xright.xm1",
                            "xdut.xright.xc1", "xbench"}
    assert devices["xdut.xleft.xm1"] == ("sg13_hv_nmos",
                                         {"d": "a", "g": "b", "s": "xdut.xleft.mid", "b": "0"})
    assert devices["xdut.xright.xm1"][1] == {"d": "b", "g": "a", "s": "xdut.xright.mid", "b": "0"}
    assert devices["xdut.xright.xc1"][1] == {"top": "xdut.xright.mid", "bottom": "0"}


def test_scope_keeps_only_devices_under_an_instance(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    subcircuits, top = read_deck(tmp_path / "run.sp")
    assert len(kit_devices(subcircuits, top, scope="xdut")) == 4
    assert [path for path, _, _ in kit_devices(subcircuits, top, scope="Xdut.xleft")] == \
        ["xdut.xleft.xm1", "xdut.xleft.xc1"]
    with pytest.raises(MeasurementError, match="no kit device"):
        kit_devices(subcircuits, top, scope="xdu")


def test_includes_are_read(tmp_path):
    body = DECK.split("\n", 1)[1].split("Xdut")[0]
    (tmp_path / "cells.spice").write_text(body)
    (tmp_path / "run.sp").write_text("title\n.lib /nowhere/models.lib mos_tt\n"
                                     ".include cells.spice\nXdut a b 0 pair\n.end\n")
    subcircuits, top = read_deck(tmp_path / "run.sp")
    assert len(kit_devices(subcircuits, top)) == 4


@pytest.mark.parametrize("text, message", [
    ("t\n.subckt cell A B\nXM1 A B A A sg13_hv_nmos\n", "no .ends"),
    ("t\n.ends\n", ".ends with no .subckt"),
    ("t\nXdut a b nokit_device\n", "unknown subcircuit"),
    ("t\nXM1 a b c sg13_hv_nmos w=1u\n", "takes 4 nodes"),
    ("t\n.subckt cell A B\n.ends\nXdut a cell\n", "has 2 ports"),
    ("t\n+ w=1u\n", "continuation"),
])
def test_garbled_decks_fail(tmp_path, text, message):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        subcircuits, top = read_deck(tmp_path / "run.sp")
        kit_devices(subcircuits, top)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_deck(tmp_path / "run.sp")


# ----------------------------------------------------------------------------
# Rawfile
# ----------------------------------------------------------------------------

def test_rawfile_columns(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], [(0, 1.0, 2.0), (1e-9, 1.5, -2.0)])
    wave = read_raw(tmp_path / "a.raw")
    assert list(wave.time) == [0, 1e-9]
    assert list(wave["v(a)"]) == [1.0, 1.5]
    assert list(wave["v(b)"]) == [2.0, -2.0]


@pytest.mark.parametrize("kind", ["complex", "short", "declared", "order", "nan", "ascii"])
def test_garbled_rawfiles_fail(tmp_path, kind):
    path = tmp_path / "bad.raw"
    rows = [(0, 1.0), (1e-9, 2.0)]
    if kind == "complex":
        write_raw(path, ["time", "v(a)"], rows, flags="complex")
    elif kind == "short":
        write_raw(path, ["time", "v(a)"], rows)
        path.write_bytes(path.read_bytes()[:-4])
    elif kind == "declared":
        write_raw(path, ["time", "v(a)"], rows, declared=3)
    elif kind == "order":
        write_raw(path, ["time", "v(a)"], [(1e-9, 1.0), (0, 2.0)])
    elif kind == "nan":
        write_raw(path, ["time", "v(a)"], [(0, 1.0), (1e-9, float("nan"))])
    else:
        path.write_text("Title: t\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                        "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n0 0 1\n")
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_missing_rawfile_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_raw(tmp_path / "none.raw")


# ----------------------------------------------------------------------------
# Device stress
# ----------------------------------------------------------------------------

def wave_of(columns):
    return Waveform({"time": [0.0, 1e-9, 2e-9], **columns})


MOS = ("xm1", "sg13_hv_nmos", {"d": "d", "g": "g", "s": "s", "b": "0"})
CAP = ("xc1", "cap_cmim", {"top": "top", "bottom": "s"})


def test_stress_finds_the_pair_and_time():
    wave = wave_of({"v(d)": [3.0, 3.3, 3.0], "v(g)": [0.0, 0.0, -0.2], "v(s)": [1.0, 1.0, 1.0],
                    "v(top)": [1.0, 1.0, 1.0]})
    volts, path, pair, moment = device_stress(wave, [MOS, CAP])
    assert volts == pytest.approx(3.3)
    assert (path, pair, moment) == ("xm1", ("d", "g"), 1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_stress_takes_the_worst_device_in_either_order(order):
    wave = wave_of({"v(d)": [1.0, 1.0, 1.0], "v(g)": [0.0, 0.0, 0.0], "v(s)": [0.5, 0.5, 0.5],
                    "v(top)": [0.5, 3.1, 0.5]})
    volts, path, pair, _ = device_stress(wave, [MOS, CAP][::order])
    assert volts == pytest.approx(2.6)
    assert path == "xc1" and set(pair) == {"top", "bottom"}


def test_stress_sees_a_negative_swing():
    wave = wave_of({"v(d)": [0.0, -3.4, 0.0], "v(g)": [0.0, 0.0, 0.0], "v(s)": [0.0, 0.0, 0.0]})
    volts, _, pair, _ = device_stress(wave, [MOS])
    assert volts == pytest.approx(3.4)
    assert pair in (("d", "g"), ("d", "s"), ("d", "b"))


def test_stress_fails_on_a_missing_terminal():
    wave = wave_of({"v(d)": [0.0, 1.0, 0.0], "v(g)": [0.0, 0.0, 0.0]})
    with pytest.raises(MeasurementError, match="v\\(s\\)"):
        device_stress(wave, [MOS])


def test_stress_fails_with_no_device():
    with pytest.raises(MeasurementError):
        device_stress(wave_of({}), [])
