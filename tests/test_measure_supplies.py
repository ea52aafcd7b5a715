import subprocess
import sys
from pathlib import Path

import pytest

from measure import supplies

ROOT = Path(__file__).resolve().parents[1]

COLUMN = """.subckt column wl0 eq vblp csel dl vdd vss
xcell0 blt wl0 vss bitcell
xdummy0 blb vss dummy
xamp blt blb eq vblp
+ vdd vss sense_amp
xio blt blb dl csel vdd vss column_io
cwire_t blt vss 15f
.ends column
"""
ARRAY = """.subckt array wl_sel0 eq csel dl vdd vpp vss
xwl0 wl_sel0 wl0 vdd vpp vss wl_driver
xbuf_eq eq vss vss vdd vdd eq_a sky130_fd_sc_hd__buf_4
xvblp vblp vdd vss vblp
xlines eq sae eq_a sae_a vdd vss line_driver
xcol0 wl0 eq_a vblp csel dl vdd vss column
.ends array
"""


def lines(text):
    return [line for line in text.splitlines() if not line.startswith(".global")]


def test_each_block_gets_its_own_rail_nodes():
    text = supplies.split_supplies([COLUMN, ARRAY])
    found = lines(text)
    assert "xamp blt blb eq vblp vdd_sense vss sense_amp" in found
    assert "xio blt blb dl csel vdd_column vss column_io" in found
    assert "xwl0 wl_sel0 wl0 vdd_wordline vpp_wordline vss wl_driver" in found
    assert "xbuf_eq eq vss vss vdd_control vdd_control eq_a sky130_fd_sc_hd__buf_4" in found
    assert "xvblp vblp vdd_vblp vss vblp" in found
    assert "xlines eq sae eq_a sae_a vdd_firing vss line_driver" in found
    # a column draws through the column probe once it is extracted flat
    assert "xcol0 wl0 eq_a vblp csel dl vdd_column vss column" in found
    assert "xcell0 blt wl0 vss bitcell" in found
    assert "cwire_t blt vss 15f" in found


def test_one_probe_per_rail_and_group():
    text = supplies.split_supplies([COLUMN, ARRAY])
    probes = [line for line in lines(text) if line.startswith("vprobe_")]
    assert len(probes) == len(supplies.RAILS) * len(supplies.GROUPS)
    assert "vprobe_vdd_sense vdd vdd_sense 0" in probes
    assert "vprobe_vpp_wordline vpp vpp_wordline 0" in probes
    globals_line = text.splitlines()[0].split()
    assert globals_line[0] == ".global"
    assert set(globals_line[1:]) == {f"{rail}_{group}" for rail in supplies.RAILS for group in supplies.GROUPS}


def test_the_real_levels_rewrite():
    texts = [(ROOT / "ip" / name).read_text() for name in ("column.spice", "array.spice")]
    found = lines(supplies.split_supplies(texts))
    rails = [line for line in found if not line.startswith("vprobe_") and not line.startswith(".")
             and set(line.split()) & {"vdd", "vpp"}]
    assert rails == []
    columns = [line for line in found if line.startswith("xcol")]
    assert len(columns) == 16 and all(" vdd_column vss column" in line for line in columns)


@pytest.mark.parametrize("text, message", [
    (COLUMN.replace("column_io", "mystery"), "no supply group for 'mystery'"),
    (COLUMN.replace("cwire_t blt vss 15f", "cdecap vdd vss 1p"), "connects a rail directly"),
    (COLUMN.replace(".subckt column", ".subckt other"), "not a level"),
    ("xamp a b sense_amp\n", "outside a level"),
])
def test_unknown_parts_fail(text, message):
    with pytest.raises(ValueError, match=message):
        supplies.split_supplies([text, ARRAY])


def test_missing_level_fails():
    with pytest.raises(ValueError, match="no .subckt column"):
        supplies.split_supplies([ARRAY])


def test_cli(tmp_path):
    (tmp_path / "column.spice").write_text(COLUMN)
    (tmp_path / "array.spice").write_text(ARRAY)
    out = tmp_path / "energy" / "levels.spice"
    result = subprocess.run([sys.executable, "-m", "measure.supplies", str(tmp_path / "column.spice"),
                             str(tmp_path / "array.spice"), "-o", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vdd_sense" in out.read_text()
    result = subprocess.run([sys.executable, "-m", "measure.supplies", str(tmp_path / "none.spice"), "-o", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "no such file" in result.stderr
