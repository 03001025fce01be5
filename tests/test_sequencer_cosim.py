# ============================================================================
# tests/test_sequencer_cosim.py    Sequencer in d_cosim, checked on the waveform
# ============================================================================

import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from piaq.measure import value_at
from piaq.waveform import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = ROOT / "benches" / "inc" / "sequencer.sp"
VVP = ROOT / "build" / "rtl" / "piaq_cosim.vvp"

CLOCK = 25e-9
OUTPUTS = ["pd", "pd_n", "rst_n", "int", "int_n", "sel1", "sel2", "sel3", "sel4", "gn", "gn_n", "crst"]
COMPLEMENTS = [("pd", "pd_n"), ("int", "int_n"), ("gn", "gn_n")]

# ----------------------------------------------------------------------------
# Sequence from the state table, in clocks
# ----------------------------------------------------------------------------

PARK_CLOCKS       = 400
MIN_SLEEP_CLOCKS  = 400
WAKE_CLOCKS       = 120
FIRST_WAKE_CLOCKS = 400
RESET_CLOCKS      = 20
HOLD_CLOCKS       = 4
CRST_CLOCKS       = 6
SEL_CLOCKS        = 5
START_LATENCY     = 3
START_CLOCKS      = 4
RESET_RELEASE     = 105e-9

# Outputs may cross half swing only this long after a rising clock edge,
# which covers the bridge delays and half of the 2 ns ramp.
EDGE_WINDOW = 5e-9
TIME_TOLERANCE = 0.2e-9


@dataclass(frozen=True)
class Case:
    count: int
    gain: int
    vctrl: float
    tstart: float
    tperiod: float
    tstop: float
    frames: int


CASES = {
    # starts during the wake after reset, the first sleep, a frame and the
    # shortest sleep, all ignored, and two taken
    "repeated_starts": Case(count=7, gain=1, vctrl=3.3, tstart=6e-6, tperiod=5e-6, tstop=60e-6, frames=2),
    "long_count": Case(count=1234, gain=0, vctrl=3.0, tstart=21e-6, tperiod=1.0, tstop=67.5e-6, frames=1),
}


def read_slot(pixel):
    return ([{"rst", "crst"}] * CRST_CLOCKS + [{"rst"}]
            + [{"rst", f"sel{pixel}"}] * SEL_CLOCKS)


def frame_phases(wake, count):
    """Active controls of each clock of a frame, RST_N counted as rst."""
    phases = [{"rst", "crst"}] * wake + [{"rst", "int", "crst"}] * RESET_CLOCKS
    phases += [{"int", "crst"}] * count
    phases += [{"crst"}] + [{"rst", "crst"}] * HOLD_CLOCKS
    for pixel in range(1, 5):
        phases += read_slot(pixel)
    phases += [{"rst", "int", "crst"}] * RESET_CLOCKS
    for pixel in range(1, 5):
        phases += read_slot(pixel)
    return phases


def levels(active, gain):
    level = {
        "pd": "pd" in active,
        "rst_n": "rst" not in active,
        "int": "int" in active,
        "gn": bool(gain),
        "crst": "crst" in active,
    }
    for pixel in range(1, 5):
        level[f"sel{pixel}"] = f"sel{pixel}" in active
    level["pd_n"] = not level["pd"]
    level["int_n"] = not level["int"]
    level["gn_n"] = not level["gn"]
    return level


def expected_cycles(case, edges):
    """Levels after each rising clock edge, and the first cycle and start time
    of every frame.

    After reset the channel wakes for PARK_CLOCKS, then sleeps. A start is
    taken only once a sleep has lasted MIN_SLEEP_CLOCKS, and PD_N stays high
    in the first clock of every sleep.
    """
    sleep = {"pd"}
    cycles = [levels(sleep, 0) for _ in edges]
    released = next(k for k, edge in enumerate(edges) if edge > RESET_RELEASE)
    for k in range(released, released + PARK_CLOCKS):
        cycles[k] = levels({"rst", "crst"}, 0)
    last = released + PARK_CLOCKS - 1
    if last + 1 < len(cycles):
        cycles[last + 1]["pd_n"] = True
    starts = []
    time = case.tstart
    while time < case.tstop:
        first_edge = next((k for k, edge in enumerate(edges) if edge > time), None)
        if first_edge is None:
            break
        # the state machine sees the synchronized pulse at these edges
        seen = range(first_edge + START_LATENCY - 1, first_edge + START_LATENCY - 1 + START_CLOCKS)
        ready = last + MIN_SLEEP_CLOCKS + 1
        assert not seen[0] < ready <= seen[-1], f"start at {time:g} s straddles the end of a sleep"
        if seen[0] >= ready:
            begin = seen[0] + 1
            wake = FIRST_WAKE_CLOCKS if not starts else WAKE_CLOCKS
            phases = frame_phases(wake, case.count)
            for offset, active in enumerate(phases):
                if begin + offset < len(cycles):
                    cycles[begin + offset] = levels(active, case.gain)
            for k in range(begin + len(phases), len(cycles)):
                cycles[k] = levels(sleep, case.gain)
            last = begin + len(phases) - 1
            if last + 1 < len(cycles):
                cycles[last + 1]["pd_n"] = True
            starts.append((begin, time))
        time += case.tperiod
    return cycles, starts


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def crossings(time, values, threshold):
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            found.append((moment, after > 0))
    return found


def first_edge(edges, rising, after):
    found = [moment for moment, up in edges if up == rising and moment > after]
    assert found, f"no {'rising' if rising else 'falling'} edge after {after:g} s"
    return found[0]


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def cosim():
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["make", "-f", "mk/cosim.mk", "cosim"], cwd=ROOT,
                           capture_output=True, text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    assert VVP.is_file(), f"{VVP} was not built"
    return VVP


def write_deck(folder, case):
    """Copy the include into the run folder and point d_cosim at a link there.

    ngspice lowers the case of sim_args, so the compiled file is linked into
    the run folder by a lower-case name, as the sign-off tool does.
    """
    assert INCLUDE.is_file(), f"{INCLUDE} is missing"
    text = INCLUDE.read_text()
    text, replaced = re.subn(r'sim_args=\["\$ROOT/build/rtl/piaq_cosim\.vvp"\]',
                             'sim_args=["./piaq_cosim.vvp"]', text)
    assert replaced == 1, "the include has no d_cosim line with sim_args on $ROOT/build/rtl/piaq_cosim.vvp"
    (folder / "sequencer.sp").write_text(text)
    (folder / "piaq_cosim.vvp").symlink_to(VVP)

    vectors = " ".join(["v(xseq.clk)"] + [f"v({name})" for name in OUTPUTS])
    deck = f"""sequencer include alone
.param vctrl={case.vctrl}
.include sequencer.sp
Xseq PD PD_N RST_N INT INT_N SEL1 SEL2 SEL3 SEL4 GN GN_N CRST piaq_sequencer_drive
+ count={case.count} gain={case.gain} tstart={case.tstart} tperiod={case.tperiod}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 1n {case.tstop}
wrdata waves.txt {vectors}
.endc
.end
"""
    (folder / "deck.sp").write_text(deck)


def run_deck(folder):
    # ngspice can hang when Icarus finds no file, so the run is bounded.
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    assert result.returncode == 0, f"ngspice failed, see {folder / 'run.log'}"
    troubles = [line for line in log.splitlines()
                if re.search(r"error|unable to open|mismatched|cannot|in the past|overflow", line, re.I)]
    assert not troubles, "ngspice reported:\n" + "\n".join(troubles[:10])
    return read_wrdata(folder / "waves.txt")


@pytest.fixture(scope="module", params=sorted(CASES))
def simulated(request, cosim, tmp_path_factory):
    case = CASES[request.param]
    folder = tmp_path_factory.mktemp(request.param)
    write_deck(folder, case)
    wave = run_deck(folder)
    time = wave.time
    signals = {name: wave[f"v({name})"] for name in OUTPUTS}
    clock = [moment for moment, up in crossings(time, wave["v(xseq.clk)"], 0.5) if up]
    assert len(clock) > 100, "the clock did not run"
    edges = [moment for moment in clock if moment + CLOCK / 2 < time[-1]]
    samples = {name: [value_at(time, values, edge + CLOCK / 2) for edge in edges]
               for name, values in signals.items()}
    return case, time, signals, clock, edges, samples


def logic(case, samples):
    return [{name: samples[name][k] > case.vctrl / 2 for name in OUTPUTS}
            for k in range(len(samples["pd"]))]


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def test_clock_runs_at_40_mhz(simulated):
    case, time, signals, clock, edges, samples = simulated
    periods = [later - earlier for earlier, later in zip(clock, clock[1:])]
    assert max(abs(period - CLOCK) for period in periods) < TIME_TOLERANCE


def test_outputs_start_in_sleep_at_the_operating_point(simulated):
    case, time, signals, clock, edges, samples = simulated
    sleep = levels({"pd"}, 0)
    for name in OUTPUTS:
        target = case.vctrl if sleep[name] else 0.0
        held = [value for moment, value in zip(time, signals[name]) if moment < clock[0]]
        assert held, "no time point before the first clock edge"
        assert max(abs(value - target) for value in held) < 1e-3 * case.vctrl, name


def test_outputs_are_known_and_full_swing(simulated):
    case, time, signals, clock, edges, samples = simulated
    for name in OUTPUTS:
        for k, value in enumerate(samples[name]):
            assert min(abs(value), abs(value - case.vctrl)) < 0.01 * case.vctrl, \
                f"{name} is {value:.3f} V at cycle {k}, neither 0 nor vctrl"


def test_outputs_move_only_just_after_clock_edges(simulated):
    case, time, signals, clock, edges, samples = simulated
    for name in OUTPUTS:
        moved = set()
        for moment, _ in crossings(time, signals[name], case.vctrl / 2):
            k = max((k for k, edge in enumerate(clock) if edge <= moment), default=None)
            assert k is not None, f"{name} moved at {moment:g} s, before the first clock edge"
            assert moment - clock[k] < EDGE_WINDOW, f"{name} moved {moment - clock[k]:g} s after an edge"
            assert k not in moved, f"{name} moved twice after the clock edge at {clock[k]:g} s"
            moved.add(k)


def test_complements(simulated):
    case, time, signals, clock, edges, samples = simulated
    level = logic(case, samples)
    for k, state in enumerate(level):
        for name, complement in COMPLEMENTS:
            if (name, state[name], state[complement]) == ("pd", True, True):
                assert k > 0 and not level[k - 1]["pd"], f"PD and PD_N both high past the first clock of sleep, cycle {k}"
                continue
            assert state[name] != state[complement], f"{name} and {complement} agree at cycle {k}"


def test_pd_n_falls_one_clock_after_pd_rises(simulated):
    case, time, signals, clock, edges, samples = simulated
    threshold = case.vctrl / 2
    rises = [moment for moment, up in crossings(time, signals["pd"], threshold) if up]
    falls = [moment for moment, up in crossings(time, signals["pd_n"], threshold) if not up]
    assert len(rises) == case.frames + 1, f"PD rose {len(rises)} times"
    assert len(falls) == len(rises)
    for rise, fall in zip(rises, falls):
        assert fall - rise == pytest.approx(CLOCK, abs=TIME_TOLERANCE)


def test_reset_switch_opens_only_for_the_gap_while_awake(simulated):
    case, time, signals, clock, edges, samples = simulated
    level = logic(case, samples)
    gaps = [k for k, state in enumerate(level)
            if state["rst_n"] and not state["int"] and not state["pd"]]
    for k in gaps:
        assert 0 < k < len(level) - 1, f"gap at the end of the run, cycle {k}"
        assert level[k - 1]["int"] and level[k - 1]["rst_n"], f"gap at cycle {k} does not follow integration"
        assert not level[k + 1]["rst_n"], f"RST_N is high for more than one clock after cycle {k}"
    assert len(gaps) == case.frames


def test_sequence_matches_the_state_table(simulated):
    case, time, signals, clock, edges, samples = simulated
    expected, starts = expected_cycles(case, edges)
    assert len(starts) == case.frames
    for k, (seen, wanted) in enumerate(zip(logic(case, samples), expected)):
        if seen != wanted:
            differ = sorted(name for name in OUTPUTS if seen[name] != wanted[name])
            pytest.fail(f"cycle {k} at {edges[k]:g} s: {differ} differ from the state table")


def test_state_durations(simulated):
    case, time, signals, clock, edges, samples = simulated
    threshold = case.vctrl / 2
    edge = {name: crossings(time, signals[name], threshold) for name in OUTPUTS}
    _, starts = expected_cycles(case, edges)
    assert len(starts) == case.frames
    for frame, (_, start) in enumerate(starts):
        wake = FIRST_WAKE_CLOCKS if frame == 0 else WAKE_CLOCKS
        power_up = first_edge(edge["pd"], False, start)
        int_rise = first_edge(edge["int"], True, power_up)
        int_fall = first_edge(edge["int"], False, int_rise)
        integrate = first_edge(edge["rst_n"], True, int_rise)
        hold = first_edge(edge["rst_n"], False, integrate)
        crst_wake = first_edge(edge["crst"], True, start)
        crst_fall = first_edge(edge["crst"], False, hold)
        crst_rise = first_edge(edge["crst"], True, crst_fall)
        sel_rise = first_edge(edge["sel1"], True, crst_fall)
        sel_fall = first_edge(edge["sel1"], False, sel_rise)
        power_down = first_edge(edge["pd"], True, power_up)
        reads = 8 * (CRST_CLOCKS + 1 + SEL_CLOCKS)
        measured = {
            "wake": (int_rise - power_up, wake),
            "reset": (integrate - int_rise, RESET_CLOCKS),
            "integrate": (int_fall - integrate, case.count),
            "gap": (hold - int_fall, 1),
            "crst at wake": (crst_wake - power_up, 0),
            "hold and reset of the first read": (crst_fall - hold, HOLD_CLOCKS + CRST_CLOCKS),
            "transfer of the first read": (crst_rise - crst_fall, 1 + SEL_CLOCKS),
            "sel": (sel_fall - sel_rise, SEL_CLOCKS),
            "frame": (power_down - power_up, wake + 2 * RESET_CLOCKS + case.count + 1 + HOLD_CLOCKS + reads),
        }
        for name, (duration, clocks) in measured.items():
            assert duration == pytest.approx(clocks * CLOCK, abs=TIME_TOLERANCE), \
                f"frame {frame}: {name} lasts {duration:g} s, not {clocks} clocks"
        latency = power_up - start
        assert 87.5e-9 < latency < 87.5e-9 + EDGE_WINDOW, f"frame {frame}: PD fell {latency:g} s after start"
