import subprocess

import pytest

from sorrel import dec

OUTPUT = """dec_bench: 25600 bits from bits.txt, 248 words, 0 wrong, 0 missing strobes, 0 stray strobes
failures = 3
tb/dec_bench.sv:251: $finish called at 5167630000 (1ps)
"""


def test_summary_is_read_among_other_lines():
    assert dec.summary(OUTPUT, "failures") == 3
    assert dec.summary("unknowns = 0\n", "unknowns") == 0


@pytest.mark.parametrize("text", [
    "dec_bench: 248 words\n",
    "failures = x\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_garbled_or_repeated_summary_fails(text):
    with pytest.raises(dec.DecError):
        dec.summary(text, "failures")


def fake_execute(returncode, output):
    def execute(command, folder, log):
        return subprocess.CompletedProcess(command, returncode, output, "")
    return execute


def test_simulator_error_with_exit_zero_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(dec, "icarus", lambda: ("iverilog", "vvp"))
    monkeypatch.setattr(dec, "execute", fake_execute(0, "VVP ERROR: %cmp/u operand width mismatch\nfailures = 0\n"))
    (tmp_path / "dec_bench.vvp").write_text("")
    with pytest.raises(dec.DecError):
        dec.simulate("tb/dec_bench.sv", str(tmp_path), [])


def test_lint_warning_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(dec, "tool", lambda name: name)
    monkeypatch.setattr(dec, "execute", fake_execute(0, "%Warning-UNUSEDSIGNAL: rtl/decimator.sv:18:30: unused\n"))
    with pytest.raises(dec.DecError):
        dec.lint(str(tmp_path))


def test_missing_tool_fails_without_a_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(dec.shutil, "which", lambda name: None)
    assert dec.main(["reset"]) != 0
    assert "unknowns" not in capsys.readouterr().out
