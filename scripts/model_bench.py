#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model, waves  # noqa: E402

DECKS = ("model_access", "model_blocks", "model_bitline", "model_split")
SOURCES = (ROOT / "model/array_model.sv", ROOT / "model/split_bench.sv")
PLACEHOLDER = re.compile(r"\$(ROOT|PDK_ROOT|HOT_TEMP|SIGNOFF_[A-Z]+)\b")
LINES = ["sel", "wl", "sae", "sae2", "eq_in", "eq_line", "eq_line_b", "i(vrelease_t)", "i(vrelease_b)"]
# the kit's models need ngspice's HSPICE compatibility, which only a start-up file sets
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class Failed(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise Failed(f"{name} is not set")
    return value


def run(command, folder, log):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise Failed(f"{' '.join(map(str, command))} exited with {status}, see {log}")


def expand(text, values):
    """The deck with its placeholders filled in, failing on one that has no value."""
    def value(match):
        if match.group(1) not in values:
            raise Failed(f"no value for ${match.group(1)}")
        return values[match.group(1)]
    return PLACEHOLDER.sub(value, text)


def log_problems(text):
    return [line.strip() for line in text.splitlines()
            if re.search(r"error\b|\baborted\b|not converge", line, re.IGNORECASE)]


def simulate(deck, folder, values):
    (folder / f"{deck}.sp").write_text(expand((ROOT / "benches" / f"{deck}.sp").read_text(), values))
    log = folder / f"{deck}.log"
    run(["ngspice", "-b", f"{deck}.sp"], folder, log)
    problems = log_problems(log.read_text(errors="replace"))
    if problems:
        raise Failed(f"{deck}: {problems[0]} (see {log})")


def main():
    try:
        folder = Path(setting("SIGNOFF_DIR"))
        vdd, vpp, temperature = (float(setting(name)) for name in ("SIGNOFF_VDD", "SIGNOFF_VPP", "SIGNOFF_TEMP"))
        values = {"ROOT": str(ROOT), "PDK_ROOT": setting("PDK_ROOT"), "HOT_TEMP": f"{temperature + model.LEAKAGE_RISE:g}"}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VPP", "SIGNOFF_TEMP"):
            values[name] = setting(name)
        (folder / ".spiceinit").write_text(SPICEINIT)

        # BLOCKS AND TRANSISTORS
        for deck in DECKS:
            simulate(deck, folder, values)

        # PARAMETERS
        found = model.parameters(model.read_values(folder / "model_blocks.txt", model.BLOCK_VALUES),
                                 model.read_values(folder / "model_bitline.txt", model.BITLINE_VALUES),
                                 waves.read(folder / "model_access.dat", ["v-sweep", "i(vhigh0)", "i(vhigh1)", "i(vhigh2)"]),
                                 waves.read(folder / "model_lines.dat", LINES),
                                 vdd, vpp, temperature)
        (folder / "model_parameters.svh").write_text(model.overrides(found))
        for name, value in found.items():
            print(f"model: {name} = {value:.4g}", file=sys.stderr)

        # MODEL
        image = folder / "split_bench"
        run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image), *map(str, SOURCES)], folder, folder / "iverilog.log")
        run(["vvp", "-n", str(image), f"+waves={folder / 'model_waves.dat'}"], folder, folder / "vvp.log")

        # COMPARISON
        transistors, transistor_columns = model.split_times(folder / "model_split.dat")
        modelled, model_columns = model.split_times(folder / "model_waves.dat")
        figure = model.error_pct(modelled, transistors)
        signal, column_signals = model.held_off_signals(folder / "model_waves.dat")
    except (Failed, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for column, stored in model.STORED.items():
        print(f"model: column {column} stored {stored}: transistors {transistor_columns[column] * 1e9:.4f} ns,"
              f" model {model_columns[column] * 1e9:.4f} ns", file=sys.stderr)
    for column, value in column_signals.items():
        print(f"model: column {column} held-off signal {value * 1e3:.1f} mV", file=sys.stderr)
    print(f"split_error_pct = {figure:.2f}")
    print(f"held_off_signal_mv = {signal * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
