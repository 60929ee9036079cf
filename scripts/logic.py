#!/usr/bin/env python3
"""Sequencer testbench and reset test under Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sequencer.sv"
BENCHES = (("sequencer_tb", "failures"), ("sequencer_reset_tb", "unknown_outputs"))


class BenchError(Exception):
    pass


def parse_count(log, name):
    """Return the count that a bench printed once under name, before its $finish."""
    lines = log.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(rf"\s*{name}\b", line)]
    if not found:
        raise BenchError(f"no {name} line")
    if len(found) > 1:
        raise BenchError(f"{name} printed {len(found)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[found[0]].strip())
    if not match:
        raise BenchError(f"unreadable line {lines[found[0]]!r}")
    if not any("$finish called" in line for line in lines[found[0] + 1:]):
        raise BenchError("the simulation stopped before its end")
    return int(match.group(1))


def run_bench(stem, name, folder):
    source = ROOT / "benches" / "logic" / f"{stem}.sv"
    image = folder / f"{stem}.vvp"

    # Compile the bench with the RTL
    print(f"logic: compiling {stem}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source), str(RTL)],
                              capture_output=True, text=True)
    (folder / f"{stem}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog exited with {compiled.returncode}")

    # Run it, echoing progress but not the count, which is printed once at the end
    print(f"logic: running {stem}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not re.match(rf"\s*{name}\b", line):
                print(f"  {line.rstrip()}", flush=True)
    log = "".join(lines)
    (folder / f"{stem}.log").write_text(log)
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}")
    return parse_count(log, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    counts, status = {}, 0
    for stem, name in BENCHES:
        try:
            counts[name] = run_bench(stem, name, folder)
        except (BenchError, OSError) as error:
            print(f"logic: {stem}: {error}", file=sys.stderr, flush=True)
            status = 1
    for name, value in counts.items():
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
