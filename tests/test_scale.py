import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import scale  # noqa: E402

SOURCE = """.subckt pair a b vdd vss
* label
xn a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
"""


def test_every_kit_device_gets_the_count():
    text = scale.scaled(SOURCE, "pair", 15)
    assert ".subckt pair_x15 a b vdd vss" in text
    assert text.count("m=15") == 2
    assert "* label" not in text
    assert text.rstrip().endswith(".ends pair_x15")


def test_own_subcircuit_instance_is_refused():
    with pytest.raises(ValueError):
        scale.scaled(SOURCE.replace("xc a vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2", "xi a b inner"), "pair", 15)


def test_device_with_m_is_refused():
    with pytest.raises(ValueError):
        scale.scaled(SOURCE.replace("ps=2.58\n", "ps=2.58 m=2\n"), "pair", 15)


def test_missing_subcircuit_fails(tmp_path):
    source = tmp_path / "a.spice"
    source.write_text(SOURCE)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "scale.py"), str(source), "other", "15",
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert not (tmp_path / "out.spice").exists()


def test_product_sense_amp_scales():
    text = scale.scaled((ROOT / "ip" / "sense_amp.spice").read_text(), "sense_amp", 15)
    devices = [line for line in (ROOT / "ip" / "sense_amp.spice").read_text().splitlines()
               if line.startswith("x")]
    assert text.count("m=15") == len(devices)
