import pytest

from tb import seq_sim
from tb.seq_sim import SimError
from test_common import CASES

SUMMARY = "summary: checks 2510 failures {}\n"


def write_bench(folder, zero, random="power-up state 7 count 6\n" + SUMMARY.format(0)):
    folder.mkdir(exist_ok=True)
    (folder / "bench_zero.log").write_text(zero)
    (folder / "bench_random.log").write_text(random)
    return folder


def test_clean_run():
    assert seq_sim.bench_failures(CASES / "seq_clean") == 0
    assert seq_sim.reset_unknown(CASES / "seq_clean") == 0


def test_counts_read_exactly():
    assert seq_sim.bench_failures(CASES / "seq_two") == 2
    assert seq_sim.reset_unknown(CASES / "seq_two") == 3


def test_fault_run_adds_both_runs():
    assert seq_sim.bench_failures(CASES / "seq_fault") == 2 * 2098
    assert seq_sim.reset_unknown(CASES / "seq_fault") == 0


def test_truncated_logs_fail():
    with pytest.raises(SimError, match="no summary"):
        seq_sim.bench_failures(CASES / "seq_truncated")
    with pytest.raises(SimError, match="no summary"):
        seq_sim.reset_unknown(CASES / "seq_truncated")


def test_garbled_summaries_fail():
    with pytest.raises(SimError, match="garbled"):
        seq_sim.bench_failures(CASES / "seq_garbled")
    with pytest.raises(SimError, match="garbled"):
        seq_sim.reset_unknown(CASES / "seq_garbled")


def test_missing_log_fails():
    assert seq_sim.bench_failures(CASES / "seq_missing") == 0
    with pytest.raises(SimError, match="no such log"):
        seq_sim.reset_unknown(CASES / "seq_missing")


def test_random_state_must_take_effect():
    with pytest.raises(SimError, match="no random state"):
        seq_sim.bench_failures(CASES / "seq_norandom")


@pytest.mark.parametrize(
    "zero, match",
    [
        (SUMMARY.format(0) + SUMMARY.format(0), "2 summary lines"),
        ("mismatch at cycle 5 (clock): done 1 in idle\n" + SUMMARY.format(0), "log reports 1"),
        ("mismatch at cycle 5 (clock): done 1 in idle\n" * 2 + SUMMARY.format(1), "log reports 2"),
        ("summary: checks 0 failures 0\n", "no checks"),
        (SUMMARY.format(-1), "garbled"),
        ("%Error: tb/rapmix_seq_tb.sv:133: Verilog $stop\n" + SUMMARY.format(0), "simulator error"),
        ("[500050000] %Fatal: rapmix_seq_tb.sv:144: cycle limit of 5000 reached\n", "simulator error"),
        ("power-up state 0 count 0\nmismatch at cycle 260 (clock): done 1 in B_p\n", "no summary"),
    ],
)
def test_inconsistent_logs_fail(tmp_path, zero, match):
    with pytest.raises(SimError, match=match):
        seq_sim.bench_failures(write_bench(tmp_path / "run", zero))


def test_missing_tools_print_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert seq_sim.main(["--dir", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "verilator" in captured.err and "iverilog" in captured.err


def test_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_sim.main([]) == 1
    assert capsys.readouterr().out == ""
