import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "model_bench.py"
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_placeholders_are_filled():
    text = ".include $SIGNOFF_HEADER\n.include $ROOT/ip/column.spice\necho $&vector\n"
    filled = bench.expand(text, {"SIGNOFF_HEADER": "/h.spice", "ROOT": "/root"})
    assert filled == ".include /h.spice\n.include /root/ip/column.spice\necho $&vector\n"


def test_placeholder_without_value_fails():
    with pytest.raises(bench.Failed):
        bench.expand(".include $SIGNOFF_NETLIST\n", {"SIGNOFF_HEADER": "/h.spice"})


def test_log_problems():
    clean = "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 530\n"
    assert bench.log_problems(clean) == []
    assert bench.log_problems(clean + " Reference value :  1.0e-06Error: no such vector omega\n")
    assert bench.log_problems(clean + "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")


def test_missing_setting_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
