"""Cost of a sign-off run, read from its build folder: the counted schedule of every set of block runs and the
Newton iterations of each bench.

    python3 benches/run_cost.py build/signoff/modulator [build/signoff/dac1 ...]

A whole-circuit command bench with no block runs (modulator_dwa) gives its transistor runs'
CPU and iterations, and a deck bench the iterations of its runs.

Every ngspice run of a bench command says its CPU time and its Newton iterations in the
bench's command.log ("... run ended after W s, C s of CPU time, N Newton iterations"), and
every deck that signoff runs prints its iterations with 'rusage totiter' in its run.log. A set
of block runs is one corner's or sample's: its clocks (the loop filter run's fitted and level
clocks, the flash trip search's warm-up and test clocks) and the CPU a clock that they took.
At a mismatch sample the read-back of the drawn parameters (parse and print, no analysis)
counts beside the block runs. A run that stopped and was run again counts with every try. The flash trip search's paused
session prints its iterations only when it reaches its end, so a try of it that stopped gives
its CPU time alone, and its set's iterations are then marked as a least count. A log that lacks
a figure, or a line that names a run's end but cannot be read, stops the script.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.blocks import loop_filter  # noqa: E402

ENDED = re.compile(r"^(?P<name>.+?) run ended after (?P<wall>\d+) s, (?P<cpu>\d+) s of CPU time"
                   r"(?:, (?P<iterations>\d+) Newton iterations)?(?:, exit code -?\d+)?$")
SEARCHED = re.compile(r"^flash trip search: (?P<tests>\d+) levels tested after (?P<warm>\d+) warm-up clocks")
DECK_ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)
BLOCKS = ("dac1_elements", "dac2_weights", "int1_noise", "ota_transfer", "loop_filter", "flash_trip")
# the noise run that only a full set makes
NOISE_BLOCKS = ("int1_noise",)
COMMAND_BENCHES = ("model", "modulator_dc", "modulator_sine")
# whole-circuit command benches with no block runs of their own
TRANSISTOR_BENCHES = ("modulator_dwa",)


class CostError(Exception):
    pass


def ended_runs(log_text, where):
    """(name, CPU s, iterations) of every run that a command log says has ended, in their order."""
    runs = []
    for line in log_text.splitlines():
        if " run ended after " not in line:
            continue
        found = ENDED.match(line.strip())
        if not found:
            raise CostError(f"{where}: unread run line '{line.strip()}'")
        # a read-back run parses its deck and prints the drawn parameters, with no analysis
        if found["iterations"] is None and not found["name"].startswith(("block flash_trip", "read-back ")):
            raise CostError(f"{where}: '{found['name']}' gives no Newton iterations")
        runs.append((found["name"], int(found["cpu"]),
                     None if found["iterations"] is None else int(found["iterations"])))
    return runs


def least(counts):
    """Sum of iteration counts, and whether a try that printed none leaves it a least count."""
    return sum(count for count in counts if count is not None), any(count is None for count in counts)


def block_set(log_text, runs, where, full):
    """CPU seconds, iterations and clocks of each block run of one set, from its log and its ended runs, every
    try of a run summed."""
    blocks = {}
    for name, cpu, iterations in runs:
        if not name.startswith("block "):
            continue
        block = name.split()[1]
        if block not in BLOCKS:
            raise CostError(f"{where}: unknown block run '{name}'")
        spent = blocks.setdefault(block, {"cpu_s": 0, "iterations": [], "tries": 0})
        spent["cpu_s"] += cpu
        spent["iterations"].append(iterations)
        spent["tries"] += 1
    wanted = [block for block in BLOCKS if full or block not in NOISE_BLOCKS]
    if missing := [block for block in wanted if block not in blocks]:
        raise CostError(f"{where}: no end of the {', '.join(missing)} run")
    searches = [SEARCHED.match(line) for line in log_text.splitlines() if line.startswith("flash trip search:")]
    if len(searches) != 1 or searches[0] is None:
        raise CostError(f"{where}: {len(searches)} readable flash trip search lines, not one")
    blocks["flash_trip"]["clocks"] = int(searches[0]["warm"]) + int(searches[0]["tests"])
    blocks["flash_trip"]["tests"] = int(searches[0]["tests"])
    blocks["loop_filter"]["clocks"] = loop_filter.run_clocks(loop_filter.loop_schedule(), full)
    return blocks


def transistor_runs(runs):
    """CPU seconds of the whole-circuit runs among a command log's ended runs, every try summed, and the tries."""
    spent = [cpu for name, cpu, _ in runs if name.startswith("transistor")]
    return sum(spent), len(spent)


def shown(counts):
    """An iteration count as the report prints it, 'at least' where a try printed none."""
    total, short = least(counts)
    return f"at least {total}" if short else str(total)


def deck_iterations(folder):
    """Newton iterations of a deck bench's runs, the last rusage line of each run.log."""
    total, runs = 0, 0
    for log in sorted(Path(folder).glob("*/run.log")):
        found = DECK_ITERATIONS.findall(log.read_text(errors="replace"))
        if not found:
            raise CostError(f"{log}: no 'Total iterations' line")
        total += int(found[-1])
        runs += 1
    if not runs:
        raise CostError(f"{folder}: no run.log")
    return total, runs


def report(build):
    """Lines of the counted schedule and the iterations of the configuration built in build."""
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing")
    lines = [f"configuration {Path(build).name}"]
    sets = []
    for bench in COMMAND_BENCHES:
        for folder in sorted(spec.glob(f"{bench}/*")):
            log = folder / "command.log"
            if not log.is_file():
                raise CostError(f"{log} is missing")
            text = log.read_text(errors="replace")
            where = f"{bench} {folder.name}"
            runs = ended_runs(text, where)
            sets.append((where, bench == "model", block_set(text, runs, where, bench == "model"),
                         transistor_runs(runs), [iterations for name, _, iterations in runs
                                                        if not name.startswith("read-back ")],
                         sum(cpu for name, cpu, _ in runs if name.startswith("read-back "))))
    if sets:
        lines.append("| set | kind | loop filter clocks x s a clock | flash trip clocks (tests) x s a clock | "
                     "OTA transfer s | other blocks s | read-back s | block runs CPU min | transistor CPU min | "
                     "Newton iterations |")
        lines.append("|---|---|---|---|---|---|---|---|---|---|")
    for where, full, blocks, (transistor_s, tries), iterations, read_back_s in sets:
        loop, trip = blocks["loop_filter"], blocks["flash_trip"]
        other = sum(blocks[name]["cpu_s"] for name in ("dac1_elements", "dac2_weights", *NOISE_BLOCKS)
                    if name in blocks)
        total = sum(block["cpu_s"] for block in blocks.values()) + read_back_s
        tried = "" if loop["tries"] == trip["tries"] == 1 else " (a run tried again)"
        lines.append(f"| {where}{tried} | {'full' if full else 'silent'} | "
                     f"{loop['clocks']} x {loop['cpu_s'] / loop['clocks']:.2f} | "
                     f"{trip['clocks']} ({trip['tests']}) x {trip['cpu_s'] / trip['clocks']:.2f} | "
                     f"{blocks['ota_transfer']['cpu_s']} | {other} | {read_back_s} | {total / 60:.2f} | "
                     f"{transistor_s / 60:.2f}" + (f" ({tries} tries)" if tries > 1 else "") + f" | {shown(iterations)} |")
    for bench in TRANSISTOR_BENCHES:
        for folder in sorted(spec.glob(f"{bench}/*")):
            log = folder / "command.log"
            if not log.is_file():
                raise CostError(f"{log} is missing")
            where = f"{bench} {folder.name}"
            runs = ended_runs(log.read_text(errors="replace"), where)
            transistor_s, tries = transistor_runs(runs)
            if not tries or len(runs) != tries:
                raise CostError(f"{where}: {tries} transistor runs of {len(runs)} ended runs, where only "
                                f"transistor runs belong")
            lines.append(f"transistor bench {where}: {transistor_s / 60:.2f} CPU minutes, "
                         f"{shown([iterations for _, _, iterations in runs])} Newton iterations over {tries} runs")
    ngspice_benches = COMMAND_BENCHES + TRANSISTOR_BENCHES
    for folder in sorted(path for path in spec.iterdir() if path.is_dir() and path.name not in ngspice_benches):
        if not any(folder.glob("*/run.log")):
            continue
        total, runs = deck_iterations(folder)
        lines.append(f"deck bench {folder.name}: {total} Newton iterations over {runs} runs")
    return lines


def main(arguments):
    if not arguments:
        raise CostError("give one or more sign-off build folders, for example build/signoff/modulator")
    for build in arguments:
        print("\n".join(report(build)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CostError as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)
