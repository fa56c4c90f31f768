import shutil

import pytest

from xo32k import logic
from xo32k.logic import LogicError

CLEAN = """slow amplitude: k_s 7, first failing code 5, locked at 9
failures = 0
bench/xo_cal_tb.sv:423: $finish called at 56500686415081 (1ps)
"""

FAILING = """FAIL normal search: locked at code 8, expected 9 (cycle 14336, 437.576 ms)
FAIL normal search: the codes dwelt differ from the expected search (cycle 14337, 437.607 ms)
unknown samples = 0
failures = 26
"""


def test_a_clean_log_reads_zero():
    assert logic.failures(CLEAN) == 0


def test_a_failing_log_reads_its_count():
    assert logic.failures(FAILING) == 26


def test_a_log_without_the_line_raises():
    with pytest.raises(LogicError):
        logic.failures("slow amplitude: k_s 7, first failing code 5, locked at 9\n")


@pytest.mark.parametrize("line", ["failures = ", "failures = three", "failures = -1", "failures = 2x", "failures = 0.5"])
def test_a_garbled_count_raises(line):
    with pytest.raises(LogicError):
        logic.failures(f"{line}\n")


def test_two_counts_raise():
    with pytest.raises(LogicError):
        logic.failures("failures = 0\nfailures = 0\n")


def test_the_folder_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(LogicError, match="SIGNOFF_DIR"):
        logic.folder_from_environment()


def test_a_missing_simulator_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="iverilog"):
        logic.run(logic.BENCHES[0], tmp_path)


def test_a_missing_folder_fails_the_command(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
    assert "failures =" not in capsys.readouterr().out


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_a_compile_error_raises(tmp_path):
    broken = logic.Bench("broken", "bench/no_such_bench.sv", "xo_cal_tb")
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.run(broken, tmp_path)
