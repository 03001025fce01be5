# ============================================================================
# tests/test_seq_bench.py    Sequencer testbench wrapper on known logs
# ============================================================================

from pathlib import Path

import pytest

from piaq import seq_bench
from piaq.seq_bench import compile_bench, findings, read_counts, run_bench
from piaq.waveform import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
TB_COUNTS = ("frames", "checks", "failures")
TB_NONZERO = ("frames", "checks")


def log(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Counts from a log
# ----------------------------------------------------------------------------

def test_counts_of_a_failing_run():
    counts = read_counts(log("seq_tb_failing.log"), TB_COUNTS, TB_NONZERO)
    assert counts == {"frames": 16, "checks": 144580, "failures": 630}
    assert len(findings(log("seq_tb_failing.log"))) == 3


def test_counts_of_the_reset_test():
    counts = read_counts(log("seq_reset_unknowns.log"), ("resets", "samples", "unknowns"),
                         ("resets", "samples"))
    assert counts == {"resets": 25, "samples": 79381, "unknowns": 1039}
    assert all(line.startswith("UNKNOWN") for line in findings(log("seq_reset_unknowns.log")))


def test_missing_count_fails():
    with pytest.raises(MeasurementError, match="no failures"):
        read_counts(log("seq_tb_missing.log"), TB_COUNTS, TB_NONZERO)


def test_garbled_count_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        read_counts(log("seq_tb_garbled.log"), TB_COUNTS, TB_NONZERO)


def test_count_printed_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        read_counts(log("seq_tb_twice.log"), TB_COUNTS, TB_NONZERO)


def test_run_without_checks_fails():
    with pytest.raises(MeasurementError, match="checked nothing"):
        read_counts(log("seq_tb_no_checks.log"), TB_COUNTS, TB_NONZERO)


def test_empty_log_fails():
    with pytest.raises(MeasurementError, match="did not finish"):
        read_counts("", TB_COUNTS, TB_NONZERO)


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def test_failed_compile_fails(tmp_path):
    with pytest.raises(MeasurementError, match="iverilog failed on seq_broken"):
        compile_bench("seq_broken", [str(CASES / "seq_broken.sv")], tmp_path)
    assert not (tmp_path / "seq_broken.vvp").exists()


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing source"):
        compile_bench("seq_counts_tb", [str(CASES / "seq_nothing.sv")], tmp_path)


def test_testbench_stopped_by_an_error_fails(tmp_path):
    compiled = compile_bench("seq_fatal_tb", [str(CASES / "seq_fatal_tb.sv")], tmp_path)
    with pytest.raises(MeasurementError, match="vvp failed on seq_fatal_tb"):
        run_bench("seq_fatal_tb", compiled, tmp_path)


def test_failures_are_a_figure_not_an_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_bench, "BENCHES", {
        "seq_counts_tb": ([str(CASES / "seq_counts_tb.sv")], TB_COUNTS, TB_NONZERO)})
    assert seq_bench.main(["--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "failures = 3" in printed
    assert "checks = 7" in printed
    assert "* FAIL at 0 ps: a planted finding" in printed


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_bench.main([]) == 1


def test_failed_compile_stops_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(seq_bench, "BENCHES", {
        "seq_broken": ([str(CASES / "seq_broken.sv")], TB_COUNTS, TB_NONZERO)})
    assert seq_bench.main(["--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "failures" not in captured.out
    assert "iverilog failed" in captured.err
