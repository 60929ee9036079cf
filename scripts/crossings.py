#!/usr/bin/env python3
"""Run each block's shortest benches at the crossings of the specification's ranges and tabulate them.

With bench names as arguments, only those run, and the table keeps the other benches' rows.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MAIN = "signoff/epihold.toml"
PASSIVES = "crossings/crossings.toml"
TABLE = ROOT / "doc" / "crossings.md"

# A supply crossing sets vdd_input with vdd, because --at vdd alone leaves vdd_input at the corner's value
CROSSINGS = (
    ("slow_cold at 1.9 V", MAIN, "slow_cold", "vdd=1.9,vdd_input=1.9"),
    ("slow_cold at 70 C", MAIN, "slow_cold", "temp=70"),
    ("fast_hot at 1.7 V", MAIN, "fast_hot", "vdd=1.7,vdd_input=1.7"),
    ("fast_hot at -20 C", MAIN, "fast_hot", "temp=-20"),
    ("fast_hot at 1.7 V and -20 C", MAIN, "fast_hot", "vdd=1.7,vdd_input=1.7,temp=-20"),
    ("typical at 1.7 V", MAIN, "typical", "vdd=1.7,vdd_input=1.7"),
    ("typical at 1.9 V", MAIN, "typical", "vdd=1.9,vdd_input=1.9"),
    ("ss_low", PASSIVES, "ss_low", None),
    ("ff_high", PASSIVES, "ff_high", None),
)

# Shortest benches of each block, and the channel's INL, each run once without mismatch
BENCHES = ("startup", "csa_loop", "csa_op", "supply_step", "pulse", "shaper_loops", "noise",
           "pd_error", "pd_loop", "linearity")

# Baseline spread over mismatch against the peak detector's input range
SAMPLED = (("pulse", "slow_cold"), ("pulse", "fast_hot"))
ROW = re.compile(r"^row (\S+), (met|missed|not measured)(?: on the (?:schematic|layout))?: (.*)$")


def stretch_rows():
    """Rows that are printed but gate nothing, so a miss there does not mark a crossing."""
    import tomllib

    limits = tomllib.loads((ROOT / "signoff" / "epihold.limits.toml").read_text())
    return {row["name"] for row in limits.get("spec", []) if row.get("stretch")}


def benches_in(config):
    text = (ROOT / config).read_text()
    return set(re.findall(r'(?m)^name\s*=\s*"(\w+)"', text))


def uses_second_supply(bench):
    """Whether a bench's deck drives vdd_input, since signoff refuses a parameter that a deck never uses."""
    import tomllib

    benches = tomllib.loads((ROOT / MAIN).read_text()).get("bench", [])
    deck = next((entry.get("deck") for entry in benches if entry["name"] == bench), None)
    return deck is None or "{vdd_input" in (ROOT / deck).read_text()


def command(config, bench, corner, at=None, samples=0):
    words = ["signoff", "sim", config, bench, "--corner", corner]
    for setting in (at or "").split(","):
        if setting:
            words += ["--at", setting]
    words += ["--samples", str(samples)]
    return words


def worker_tree(index):
    """A copy of the project for one worker, because signoff sim keeps one run folder a bench."""
    tree = ROOT / "build" / "crossings" / f"worker{index}"
    if tree.exists():
        shutil.rmtree(tree)
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__")
    shutil.copytree(ROOT, tree, ignore=ignore)
    for built in ("rtl/sequencer.vvp", "layout/peak_detector.gds"):
        (tree / "build" / built).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "build" / built, tree / "build" / built)
    return tree


def run(job, trees):
    label, words = job
    tree = trees.get()
    try:
        print(f"crossings: {' '.join(words[2:])}", flush=True)
        done = subprocess.run(words, cwd=tree, capture_output=True, text=True, timeout=3600)
        return label, words, done.returncode, done.stdout + done.stderr + sample_spread(tree, words)
    except subprocess.TimeoutExpired:
        return label, words, -1, "time-out after 3600 s"
    finally:
        trees.put(tree)


def sample_spread(tree, words):
    """Range of the baseline over the mismatch samples of a sampled run, read from their figure logs."""
    if "--samples" not in words or words[words.index("--samples") + 1] == "0":
        return ""
    bench, corner = words[3], words[5]
    folder = tree / "build" / "signoff" / f"{Path(words[2]).stem}.sim.{bench}" / "spec" / bench
    values = []
    for log in sorted(folder.glob(f"{corner}_sample_*/post.log")):
        values += [float(value) for value in re.findall(r"(?m)^baseline_v = (\S+)", log.read_text())]
    if not values:
        return "\nbaseline over samples: none found\n"
    return f"\nbaseline over samples: {min(values):.4f} to {max(values):.4f} V in {len(values)} values\n"


def summarise(code, output, bench):
    rows = [ROW.match(line.strip()) for line in output.splitlines()]
    rows = [match for match in rows if match]
    if not rows:
        # A row over mismatch samples prints no verdict for one sample, so keep its figures
        printed = [line.strip() for line in output.splitlines() if line.startswith(bench + " ")]
        if code == 0 and printed:
            return "figures only", printed[0][:600]
        last = [line for line in output.splitlines() if line.strip()][-1:] or ["no output"]
        return "run failed", f"exit {code}: {last[0][:200]}"
    if any(match[2] == "not measured" for match in rows):
        status = "run failed"
    elif any(match[2] == "missed" and match[1] not in stretch_rows() for match in rows):
        status = "missed"
    else:
        status = "met"
    text = "; ".join(f"{match[1]} {match[2]}: {match[3]}" for match in rows)
    return status, text


def main():
    import queue

    for built in ("rtl/sequencer.vvp", "layout/peak_detector.gds"):
        if not (ROOT / "build" / built).is_file():
            print(f"crossings: build/{built} is missing; run make rtl layout first", file=sys.stderr)
            return 1
    known = benches_in(MAIN)
    chosen = sys.argv[1:] or BENCHES
    jobs = []
    for bench in chosen:
        if bench not in known:
            print(f"crossings: no bench {bench} in {MAIN}, left out", flush=True)
            continue
        for label, config, corner, at in CROSSINGS:
            # Leave vdd_input out where the deck has no such pin
            if at and not uses_second_supply(bench):
                at = ",".join(setting for setting in at.split(",") if not setting.startswith("vdd_input="))
            jobs.append((label, command(config, bench, corner, at)))
    for bench, corner in SAMPLED:
        if bench not in chosen:
            continue
        jobs.append((f"{corner}, 16 samples", command(MAIN, bench, corner, samples=16)))

    # Run on one tree a worker
    workers = int(os.environ.get("CROSSINGS_WORKERS", "6"))
    trees = queue.Queue()
    for index in range(workers):
        trees.put(worker_tree(index))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda job: run(job, trees), jobs))

    # Keep the rows of benches that this run left out
    kept = []
    if TABLE.exists() and sys.argv[1:]:
        for line in TABLE.read_text().splitlines():
            cells = [cell.strip() for cell in line.split("|")]
            if len(cells) > 2 and cells[1] in known and cells[1] not in chosen:
                kept.append(line)

    # Write the table
    lines = [
        "# Crossings",
        "",
        "Generated by `scripts/crossings.py` (`make crossings`), which runs every line below with",
        "`signoff sim` and copies the rows it prints. The peak detector is simulated as extracted from",
        "its layout, every other block as its schematic. Do not edit by hand.",
        "",
        "| Bench | Crossing | Result | Rows as printed | Command |",
        "|---|---|---|---|---|",
    ]
    failures = 0
    for label, words, code, output in results:
        status, text = summarise(code, output, words[3])
        failures += status not in ("met", "figures only")
        summary = ""
        if "samples" in label:
            found = [line for line in output.splitlines() if line.startswith("baseline over samples")]
            summary = f"; {found[0]}" if found else "; baseline over samples: not read"
        lines.append(f"| {words[3]} | {label} | {status} | {text.replace('|', '/')}{summary} | `{' '.join(words)}` |")
    TABLE.write_text("\n".join(lines[:8] + kept + lines[8:]) + "\n")
    print(f"crossings: {len(results)} runs, {failures} not met or failed; table in {TABLE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
