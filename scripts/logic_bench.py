#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import logic  # noqa: E402

BENCHES = {
    "logic_bench": (["rtl/sequencer.sv", "model/array_model.sv", "model/logic_bench.sv"], ("mismatches", "accesses")),
    "reset_bench": (["rtl/sequencer.sv", "model/reset_bench.sv"], ("x_after_reset",)),
}


class Failed(Exception):
    pass


def run(command, log):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
    if status:
        raise Failed(f"{' '.join(map(str, command))} exited with {status}, see {log}")
    problems = logic.problems(Path(log).read_text(errors="replace"))
    if problems:
        raise Failed(f"{problems[0]} (see {log})")


def simulate(name, folder):
    """The bench's figures, and what went wrong if anything did. A bench that fails still
    gives the figures it printed, so that the count beside the failure is seen."""
    sources, names = BENCHES[name]
    image = folder / name
    run(["iverilog", "-g2012", "-s", name, "-o", str(image), *sources], folder / f"{name}_iverilog.log")
    log = folder / f"{name}.log"
    failure = None
    try:
        run(["vvp", "-n", str(image)], log)
    except Failed as error:
        failure = error
    text = log.read_text(errors="replace") if log.is_file() else ""
    sys.stderr.write(text)
    try:
        return logic.figures(text, names), failure
    except ValueError as error:
        return {}, failure or error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    found, failures = {}, []
    for name in BENCHES:
        try:
            figures, failure = simulate(name, folder)
        except (Failed, OSError) as error:
            figures, failure = {}, error
        found.update(figures)
        if failure:
            failures.append(f"{name}: {failure}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {cpu.ru_utime + cpu.ru_stime:.1f} s of CPU in Icarus", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value}")
    for failure in failures:
        print(f"logic: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
