import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.MULTILINE)

# every netlist that a deck of the configurations includes, built ones too
NETLISTS = ["ip/*.spice", "benches/*.sp", "benches/*.spice", "build/bench/*.spice"]
BUILT = ["build/syn/sequencer.spice", "build/energy/levels.spice", "build/bench/array_column.spice"]


def kit_cells(text):
    return {name for line in text.splitlines() if not line.lstrip().startswith("*")
            for name in KIT_CELL.findall(line)}


def read_toml(path):
    return tomllib.loads((ROOT / path).read_text())


def test_kit_cells_in_text():
    text = ("* sky130_fd_sc_hd__inv_8 in a comment\n"
            "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_2\n"
            "x2 y 0 0 vdd vdd z sky130_fd_sc_hd__nand4b_4 ; sky130_fd_sc_hd__buf_2\n")
    assert kit_cells(text) == {"sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__nand4b_4"}


def test_every_kit_cell_runs_extracted():
    missing = [path for path in BUILT if not (ROOT / path).is_file()]
    assert not missing, f"build the netlists first: {missing}"
    used = set()
    for pattern in NETLISTS:
        for path in ROOT.glob(pattern):
            used |= kit_cells(path.read_text())
    for path in BUILT:
        used |= kit_cells((ROOT / path).read_text())

    listed = {}
    for cell in read_toml("signoff/kit_cells.toml")["cell"]:
        assert cell["name"] not in listed, f"{cell['name']} is listed twice"
        listed[cell["name"]] = cell
    assert sorted(used - set(listed)) == [], "kit cells run as plain netlists"
    assert sorted(set(listed) - used) == [], "listed kit cells that no netlist uses"
    for name, cell in listed.items():
        assert (cell["schematic"], cell["layout"], cell["parasitics"]) == ("", "", "c"), name


def test_both_configurations_include_the_list():
    for config in ("signoff/sukdrive.toml", "signoff/column.toml"):
        assert "signoff/kit_cells.toml" in read_toml(config)["include"], config


def test_no_listed_block_holds_a_kit_cell():
    # signoff supplies kit cells inside a listed block as their plain netlists
    config = read_toml("signoff/sukdrive.toml")
    for block in config["library"]["cells"]:
        text = (ROOT / config["library"]["schematic"].format(cell=block)).read_text()
        assert not kit_cells(text), f"{block} holds kit cells; include it as a level instead"


def test_model_bench_lists_the_kit_cells_of_its_decks():
    config = read_toml("signoff/sukdrive.toml")
    bench = next(bench for bench in config["bench"] if bench["name"] == "model")
    used = set()
    for deck in ROOT.glob("benches/model_*.sp"):
        text = deck.read_text()
        used |= kit_cells(text)
        for included in INCLUDE.findall(text):
            used |= kit_cells((ROOT / included).read_text())
    assert used, "the model decks use no kit cell"
    assert sorted(used - set(bench["cell"])) == []
