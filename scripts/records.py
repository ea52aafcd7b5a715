#!/usr/bin/env python3
import argparse
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import logic, records  # noqa: E402

SOURCES = ("rtl/sequencer.sv", "model/array_model.sv", "model/records_bench.sv")
LIMITS = ROOT / "signoff" / "sukdrive.limits.toml"
RECORDS = {
    "march": ("march",),
    "patterns": ("checkerboard", "inverse"),
    "walking": ("walking_1", "walking_0"),
}
HOLD_TEMPERATURE = 85.0
FIRST_GAP_NS = 4000.0
DOUBLINGS = 30
BISECTIONS = 7


class Failed(Exception):
    pass


def cpu():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def corner_temperatures():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def run(command, log, cwd=ROOT):
    with open(log, "w") as out:
        return subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT).returncode


# PARAMETERS
# The model bench's run folder is kept, so that a second target at the same corner and
# temperature takes its parameters without running the transistors again.
def parameters(out, corner, temperature):
    folder = out / "model" / f"{corner}_{temperature:g}"
    found = sorted(folder.glob("spec/model/*/model_parameters.svh"))
    if not found:
        log = out / f"model_{corner}_{temperature:g}.log"
        start = cpu()
        status = run(["signoff", "sim", "signoff/sukdrive.toml", "model", "--corner", corner,
                      "--at", f"temp={temperature:g}", "-j", "1", "--out", str(folder)], log)
        print(f"records: model bench at {corner} {temperature:g} C, {cpu() - start:.1f} s of CPU, exit {status}",
              file=sys.stderr)
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("model "):
                print(f"records: {line}", file=sys.stderr)
        found = sorted(folder.glob("spec/model/*/model_parameters.svh"))
    if len(found) != 1:
        raise Failed(f"no single model_parameters.svh under {folder}")
    return found[0]


def compile_bench(out, corner, temperature):
    header = parameters(out, corner, temperature)
    folder = out / f"{corner}_{temperature:g}"
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "records_bench"
    log = folder / "iverilog.log"
    if run(["iverilog", "-g2012", "-I", str(header.parent), "-s", "records_bench", "-o", str(image), *SOURCES], log):
        raise Failed(f"iverilog failed, see {log}")
    return image


def simulate(image, record, log, *plusargs):
    status = run(["vvp", "-n", str(image), f"+record={record}", *plusargs], log)
    text = Path(log).read_text(errors="replace")
    if status:
        raise Failed(f"{record}: vvp exited with {status}, see {log}")
    problems = logic.problems(text)
    if problems:
        raise Failed(f"{record}: {problems[0]} (see {log})")
    return records.figures(text), records.failures(text)


# PATTERN RECORDS
def patterns(out, target, corners, temperatures):
    wrong = 0
    for corner in corners:
        temperature = temperatures[corner]
        image = compile_bench(out, corner, temperature)
        for record in RECORDS[target]:
            start = cpu()
            found, cells = simulate(image, record, image.parent / f"{record}.log")
            wrong += found["bit_errors"]
            print(f"{record} {corner} {temperature:g} C: {found['bit_errors']} bits wrong in {found['reads']} reads,"
                  f" {cpu() - start:.1f} s of CPU in Icarus")
            for ns, row, column, value, expected in cells[:4]:
                print(f"  {ns:.1f} ns: row {row} column {column} read {value}, expected {expected}")
    sys.stdout.flush()
    return wrong == 0


# HOLD TIME
def hold(out, corners):
    holds = {}
    for corner in corners:
        image = compile_bench(out, corner, HOLD_TEMPERATURE)
        start = cpu()
        trials = []

        def passes(gap_ns):
            log = image.parent / f"hold_{len(trials)}.log"
            found, cells = simulate(image, "hold", log, f"+gap_ns={gap_ns:.3f}")
            trials.append((gap_ns, found["bit_errors"], cells))
            return found["bit_errors"] == 0

        result = records.search(passes, FIRST_GAP_NS, DOUBLINGS, BISECTIONS)
        holds[corner] = result
        passed = "none" if result.passed is None else f"{result.passed / 1e3:.2f} us"
        print(f"hold {corner} {HOLD_TEMPERATURE:g} C: passes {passed}, fails {result.failed / 1e3:.2f} us,"
              f" {result.trials} trials, {cpu() - start:.1f} s of CPU in Icarus")
        gap, wrong, cells = min((trial for trial in trials if trial[1]), key=lambda trial: trial[0])
        values = sorted({expected for _, _, _, _, expected in cells})
        print(f"  at {gap / 1e3:.2f} us: {wrong} bits wrong, all stored {' and '.join(map(str, values))};"
              f" first row {cells[0][1]} column {cells[0][2]}")
    worst = records.shortest(holds)
    print(f"hold: shortest at {worst}, fails at {holds[worst].failed / 1e3:.2f} us", flush=True)
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=[*RECORDS, "hold"])
    parser.add_argument("--corners", default=None, help="commas between them")
    parser.add_argument("--out", default=str(ROOT / "build" / "records"))
    arguments = parser.parse_args()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        temperatures = corner_temperatures()
        default = ",".join(temperatures) if arguments.target == "hold" else "tt"
        corners = (arguments.corners or default).split(",")
        unknown = [corner for corner in corners if corner not in temperatures]
        if unknown:
            raise Failed(f"no corner {', '.join(unknown)} in {LIMITS.name}")
        if arguments.target == "hold":
            ok = hold(out, corners)
        else:
            ok = patterns(out, arguments.target, corners, temperatures)
    except (Failed, records.SearchError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"records: {arguments.target} took {cpu():.1f} s of CPU", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
