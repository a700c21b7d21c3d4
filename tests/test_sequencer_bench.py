from pathlib import Path

import pytest

from bagwick import sequencer_bench

CASES = Path(__file__).resolve().parent / "cases"
VALUES = {"vref_lo_mv": 76.2616, "vref_hi_mv": 148.7553, "vdet_stale": 0.6458}


def log(name):
    return (CASES / name).read_text()


def test_good_logs():
    assert sequencer_bench.count(log("sequencer_bench_good.log"), "failures") == 0
    assert sequencer_bench.count(log("sequencer_bench_good.log"), "checks") == 422
    assert sequencer_bench.count(log("sequencer_reset_good.log"), "unknown_outputs") == 0


def test_counted_failures_are_read():
    assert sequencer_bench.count(log("sequencer_bench_failures.log"), "failures") == 3
    assert sequencer_bench.count(log("sequencer_reset_unknown.log"), "unknown_outputs") == 2


def test_missing_line_fails():
    with pytest.raises(sequencer_bench.BenchError, match="no failures line"):
        sequencer_bench.count(log("sequencer_bench_missing.log"), "failures")
    # a line that only mentions the name is not the count
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.count("FAIL failures = 0 expected\n", "failures")


def test_garbled_count_fails():
    with pytest.raises(sequencer_bench.BenchError, match="not a count"):
        sequencer_bench.count(log("sequencer_bench_garbled.log"), "failures")
    for text in ("failures = 1a\n", "failures = -1\n", "failures =\n", "failures = 2.0\n"):
        with pytest.raises(sequencer_bench.BenchError):
            sequencer_bench.count(text, "failures")


def test_conflicting_lines_fail_in_either_order():
    with pytest.raises(sequencer_bench.BenchError, match="0, 2"):
        sequencer_bench.count(log("sequencer_bench_conflicting.log"), "failures")
    with pytest.raises(sequencer_bench.BenchError, match="0, 2"):
        sequencer_bench.count("failures = 2\nfailures = 0\n", "failures")
    assert sequencer_bench.count("failures = 4\nfailures = 4\n", "failures") == 4


def test_bench_without_its_count_fails(tmp_path):
    bench = sequencer_bench.Bench("silent", "sequencer_tb", CASES / "sequencer_silent_tb.sv", "failures")
    with pytest.raises(sequencer_bench.BenchError, match="no failures line"):
        sequencer_bench.run(bench, tmp_path, VALUES, sources=[])


def test_compile_error_fails(tmp_path):
    bench = sequencer_bench.Bench("broken", "sequencer_tb", CASES / "sequencer_broken_tb.sv", "failures")
    with pytest.raises(sequencer_bench.BenchError, match="iverilog exited"):
        sequencer_bench.run(bench, tmp_path, VALUES, sources=[])


def test_hung_bench_times_out(tmp_path):
    bench = sequencer_bench.Bench("hung", "sequencer_tb", CASES / "sequencer_hung_tb.sv", "failures")
    with pytest.raises(sequencer_bench.BenchError, match="ran over"):
        sequencer_bench.run(bench, tmp_path, VALUES, sources=[], timeout=2)


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer_bench.main() != 0
    assert "failures =" not in capsys.readouterr().out
