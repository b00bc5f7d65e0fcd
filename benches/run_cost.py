"""Cost of a sign-off run, read from its build folders: every ngspice run's MOSFETs, Newton iterations and
MOSFET evaluations, the counted schedule of every set of block runs, and the model's own Python CPU.

    python3 benches/run_cost.py [--times FILE --wall SECONDS --cores N] build/signoff/modulator [build/signoff/dac1 ...]

A MOSFET evaluation is one kit MOSFET instance of a run's netlist evaluated in one Newton
iteration, so a run's count is its MOSFETs times its iterations and does not follow the
machine's speed. The MOSFETs are counted in the run.sp that the run simulated, its
includes written out and every subcircuit instance expanded; an instance with m = N is
one device to ngspice and counts once.

The runs that a planted fault makes in its copy of the project (faults/NAME/run/spec) count
beside the spec's, under the fault's name.

Every ngspice run of a bench command says where it runs ("NAME run in FOLDER") and its CPU
time and Newton iterations when it ends ("NAME run ended after W s, C s of CPU time, N
Newton iterations") in the bench's command.log, and every deck run that signoff makes
prints its iterations with 'rusage totiter' in its run.log beside its run.sp. A set of block
runs is one corner's or sample's: full where it holds the int1_noise run, silent where not.
At a mismatch sample the read-back of the drawn parameters parses and prints, with no
analysis, so it counts no iteration. A run that stopped and was run again counts with every
try. The flash trip search's paused session prints its iterations only when it reaches its
end, so a try of it that stopped gives its CPU time alone, and its set's counts are then
least counts. A log that lacks a figure, a line that names a run's end but cannot be read,
a run whose folder or netlist cannot be read, or an instance of a subcircuit that neither
the netlist nor the kit's device list defines stops the script.

With --times, FILE holds what bash's times printed in the shell that ran the sign-off, whose
second line is the user and system time of every process it waited for, and the report ends
with that CPU over the wall time on the given cores.
"""

import dataclasses
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.blocks import loop_filter  # noqa: E402

ENDED = re.compile(r"^(?P<name>.+?) run ended after (?P<wall>\d+) s, (?P<cpu>\d+) s of CPU time"
                   r"(?:, (?P<iterations>\d+) Newton iterations)?(?:, exit code -?\d+)?$")
STARTED = re.compile(r"^(?P<name>.+?) run in (?P<folder>\S+)$")
SEARCHED = re.compile(r"^flash trip search: (?P<tests>\d+) levels tested after (?P<warm>\d+) warm-up clocks")
PYTHON_CPU = re.compile(r"^model Python CPU: (?P<cpu>\d+(?:\.\d+)?) s\b")
DECK_ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)
BLOCKS = ("dac1_elements", "dac2_weights", "int1_noise", "comparator_noise", "ota_transfer", "loop_filter", "flash_trip")
# the noise runs that only a full set makes
NOISE_BLOCKS = ("int1_noise", "comparator_noise")

# Kit devices by subcircuit name: the MOSFETs, and the passives that hold none
KIT_MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_PASSIVES = ("cap_cmim", "rppd", "rsil", "rhigh", "cap_rfcmim", "dantenna", "dpantenna", "ptap1", "ntap1",
                "bondpad")
INCLUDE = re.compile(r"^\.inc(?:lude)?\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


class CostError(Exception):
    pass


# MOSFETs of a netlist

def logical_lines(path, depth=0):
    """A netlist's lines with continuations joined, comments and .control blocks dropped and .include files
    written out. A relative include is found beside the file or else in the project, as ngspice's sourcepath
    finds it. .lib sections are the kit's models and are left out."""
    path = Path(path)
    if depth > 8:
        raise CostError(f"{path}: includes nest too deep")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{path} cannot be read: {error}") from None
    joined = []
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else re.split(r"(?:^|\s)[$;]", raw)[0].strip()
        if not line:
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines, control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif found := INCLUDE.match(line):
            target = Path(found[1])
            if not target.is_absolute():
                target = path.parent / target if (path.parent / target).is_file() else ROOT / target
            lines += logical_lines(target, depth + 1)
        else:
            lines.append(line)
    return lines


def instance_subcircuit(words):
    """The subcircuit name of an x instance: its last word before the first parameter."""
    ports = 1
    while ports < len(words) and "=" not in words[ports] and words[ports].lower() != "params:":
        ports += 1
    if ports < 3:
        raise CostError(f"instance '{' '.join(words)}' names no subcircuit")
    return words[ports - 1].lower()


def mosfet_count(deck):
    """Kit MOSFET instances that a run of deck simulates, every subcircuit expanded from the top level."""
    definitions, top, current = {}, [], None
    for line in logical_lines(deck):
        words = line.split()
        word = words[0].lower()
        if word == ".subckt":
            if len(words) < 2:
                raise CostError(f"{deck}: a .subckt line with no name")
            current = words[1].lower()
            definitions.setdefault(current, []).append([])
        elif word.startswith(".ends"):
            current = None
        elif word[0] in "xm":
            (top if current is None else definitions[current][-1]).append(words)

    counted = {}

    def devices(words):
        if words[0][0].lower() == "m":
            return 1
        name = instance_subcircuit(words)
        if name in KIT_MOSFETS:
            return 1
        if name in KIT_PASSIVES:
            return 0
        if name not in definitions:
            raise CostError(f"{deck}: instance {words[0]} of subcircuit {name}, which neither the netlist nor the "
                            f"kit's device list defines")
        if name not in counted:
            # A deck that includes a cell the netlist holds too defines it twice, which is
            # read as one cell only where both copies hold the same MOSFETs.
            counted[name] = None
            counts = {sum(devices(inner) for inner in body) for body in definitions[name]}
            if len(counts) > 1:
                raise CostError(f"{deck}: .subckt {name} is defined {len(definitions[name])} times with "
                                f"{', '.join(str(count) for count in sorted(counts))} MOSFETs")
            counted[name] = counts.pop()
        elif counted[name] is None:
            raise CostError(f"{deck}: subcircuit {name} instantiates itself")
        return counted[name]

    return sum(devices(words) for words in top)


# Runs of one bench condition

@dataclasses.dataclass
class Run:
    """One ngspice run: where it ran, its CPU seconds (None for a deck run, whose CPU signoff keeps), its Newton
    iterations (None where a stopped try printed none) and its netlist's MOSFETs."""
    bench: str
    condition: str
    name: str
    folder: Path
    cpu_s: int
    iterations: int
    mosfets: int

    @property
    def evaluations(self):
        return None if self.iterations is None else self.mosfets * self.iterations


def netlist_mosfets(folder, cache):
    deck = Path(folder) / "run.sp"
    if deck not in cache:
        cache[deck] = mosfet_count(deck)
    return cache[deck]


def command_runs(log_text, condition_folder, bench, where, cache):
    """Every run that a command log says has ended, in order, each with the folder that it said it ran in."""
    runs, folders = [], {}
    for line in log_text.splitlines():
        line = line.strip()
        if " run ended after " in line:
            found = ENDED.match(line)
            if not found:
                raise CostError(f"{where}: unread run line '{line}'")
            name = found["name"]
            reading = name.startswith("read-back ")
            # a read-back run parses its deck and prints the drawn parameters, with no analysis
            if found["iterations"] is None and not name.startswith(("block flash_trip", "read-back ")):
                raise CostError(f"{where}: '{name}' gives no Newton iterations")
            if name not in folders:
                raise CostError(f"{where}: '{name}' ended, but the log does not say where it ran")
            iterations = 0 if reading else None if found["iterations"] is None else int(found["iterations"])
            runs.append(Run(bench, condition_folder.name, name, folders[name], int(found["cpu"]), iterations,
                            0 if reading else netlist_mosfets(folders[name], cache)))
        elif found := STARTED.match(line):
            folder = Path(found["folder"])
            folders[found["name"]] = folder if folder.is_absolute() else condition_folder / folder
    return runs


def deck_run(folder, bench, cache):
    """The run of a deck bench at one condition: the last rusage line of its run.log and its run.sp's MOSFETs."""
    log = Path(folder) / "run.log"
    found = DECK_ITERATIONS.findall(log.read_text(errors="replace"))
    if not found:
        raise CostError(f"{log}: no 'Total iterations' line")
    return Run(bench, Path(folder).name, "deck", Path(folder), None, int(found[-1]), netlist_mosfets(folder, cache))


def least(counts):
    """Sum of counts, and whether a try that printed none leaves it a least count."""
    return sum(count for count in counts if count is not None), any(count is None for count in counts)


def shown(counts, scale=1):
    """A count as the report prints it, 'at least' where a try printed none."""
    total, short = least(counts)
    text = f"{total / scale:.1f}" if scale != 1 else str(total)
    return f"at least {text}" if short else text


def block_set(log_text, runs, where):
    """CPU seconds, tries and clocks of each block run of one set, every try of a run summed, and whether the set
    is full. None where the log holds no block run."""
    blocks = {}
    for run in runs:
        if not run.name.startswith("block "):
            continue
        block = run.name.split()[1]
        if block not in BLOCKS:
            raise CostError(f"{where}: unknown block run '{run.name}'")
        spent = blocks.setdefault(block, {"cpu_s": 0, "tries": 0})
        spent["cpu_s"] += run.cpu_s
        spent["tries"] += 1
    if not blocks:
        return None
    full = any(block in blocks for block in NOISE_BLOCKS)
    wanted = [block for block in BLOCKS if full or block not in NOISE_BLOCKS]
    if missing := [block for block in wanted if block not in blocks]:
        raise CostError(f"{where}: no end of the {', '.join(missing)} run")
    searches = [SEARCHED.match(line) for line in log_text.splitlines() if line.startswith("flash trip search:")]
    if len(searches) != 1 or searches[0] is None:
        raise CostError(f"{where}: {len(searches)} readable flash trip search lines, not one")
    blocks["flash_trip"]["clocks"] = int(searches[0]["warm"]) + int(searches[0]["tests"])
    blocks["flash_trip"]["tests"] = int(searches[0]["tests"])
    blocks["loop_filter"]["clocks"] = loop_filter.run_clocks(loop_filter.loop_schedule(), full)
    return full, blocks


@dataclasses.dataclass
class Configuration:
    """What one configuration's build folder holds: its runs, its block sets and the model's Python CPU."""
    name: str
    runs: list
    sets: list
    python_s: dict


def bench_folders(build):
    """(bench name, folder) of every bench that the configuration built in build ran: its spec's, and those
    that each planted fault ran in its copy of the project, named after the fault."""
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is missing")
    found = [(path.name, path) for path in sorted(spec.iterdir()) if path.is_dir()]
    for fault_spec in sorted(Path(build).glob("faults/*/run/spec")):
        fault = fault_spec.parents[1].name
        found += [(f"fault {fault}: {path.name}", path) for path in sorted(fault_spec.iterdir()) if path.is_dir()]
    return found


def read(build):
    """Every ngspice run, block set and model Python CPU line of the configuration built in build."""
    runs, sets, python_s, cache = [], [], {}, {}
    for bench, bench_folder in bench_folders(build):
        for folder in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            where = f"{bench} {folder.name}"
            log = folder / "command.log"
            if log.is_file():
                text = log.read_text(errors="replace")
                found = command_runs(text, folder, bench, where, cache)
                runs += found
                if (blocks := block_set(text, found, where)) is not None:
                    sets.append((where, *blocks, found))
                cpu = [PYTHON_CPU.match(line.strip()) for line in text.splitlines()
                       if line.strip().startswith("model Python CPU:")]
                if cpu:
                    if len(cpu) != 1 or cpu[0] is None:
                        raise CostError(f"{where}: {len(cpu)} readable model Python CPU lines, not one")
                    python_s[where] = float(cpu[0]["cpu"])
            elif (folder / "run.log").is_file():
                runs.append(deck_run(folder, bench, cache))
    if not runs:
        raise CostError(f"{Path(build) / 'spec'} holds no ngspice run")
    return Configuration(Path(build).name, runs, sets, python_s)


def set_lines(configuration):
    """The counted schedule of every block set."""
    if not configuration.sets:
        return []
    lines = ["| set | kind | loop filter clocks x s a clock | flash trip clocks (tests) x s a clock | OTA transfer s | "
             "other blocks s | read-back s | block runs CPU min | transistor CPU min | Newton iterations | "
             "MOSFET evaluations (millions) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for where, full, blocks, runs in configuration.sets:
        loop, trip = blocks["loop_filter"], blocks["flash_trip"]
        other = sum(blocks[name]["cpu_s"] for name in ("dac1_elements", "dac2_weights", *NOISE_BLOCKS) if name in blocks)
        read_back_s = sum(run.cpu_s for run in runs if run.name.startswith("read-back "))
        transistors = [run for run in runs if run.name.startswith("transistor")]
        total = sum(block["cpu_s"] for block in blocks.values()) + read_back_s
        tried = "" if loop["tries"] == trip["tries"] == 1 else " (a run tried again)"
        transistor_min = f"{sum(run.cpu_s for run in transistors) / 60:.2f}" if transistors else ""
        if len(transistors) > 1:
            transistor_min += f" ({len(transistors)} tries)"
        lines.append(f"| {where}{tried} | {'full' if full else 'silent'} | "
                     f"{loop['clocks']} x {loop['cpu_s'] / loop['clocks']:.2f} | "
                     f"{trip['clocks']} ({trip['tests']}) x {trip['cpu_s'] / trip['clocks']:.2f} | "
                     f"{blocks['ota_transfer']['cpu_s']} | {other} | {read_back_s} | {total / 60:.2f} | "
                     f"{transistor_min} | {shown([run.iterations for run in runs])} | "
                     f"{shown([run.evaluations for run in runs], 1e6)} |")
    return lines


def run_lines(configuration):
    """One row an ngspice run that analysed its circuit."""
    lines = ["| bench | condition | run | MOSFETs | Newton iterations | MOSFET evaluations (millions) | CPU s |",
             "|---|---|---|---|---|---|---|"]
    for run in configuration.runs:
        if run.name.startswith("read-back "):
            continue
        lines.append(f"| {run.bench} | {run.condition} | {run.name} | {run.mosfets} | {shown([run.iterations])} | "
                     f"{shown([run.evaluations], 1e6)} | {'' if run.cpu_s is None else run.cpu_s} |")
    return lines


def bench_lines(configuration):
    """MOSFET evaluations and iterations summed by bench, and the configuration's total."""
    benches = {}
    for run in configuration.runs:
        benches.setdefault(run.bench, []).append(run)
    lines = ["| bench | ngspice runs | Newton iterations (thousands) | MOSFET evaluations (millions) |",
             "|---|---|---|---|"]
    for bench, runs in benches.items():
        analysed = [run for run in runs if not run.name.startswith("read-back ")]
        lines.append(f"| {bench} | {len(analysed)} | {shown([run.iterations for run in runs], 1e3)} | "
                     f"{shown([run.evaluations for run in runs], 1e6)} |")
    lines.append(f"configuration {configuration.name}: {shown([run.evaluations for run in configuration.runs], 1e6)} "
                 f"million MOSFET evaluations")
    return lines


def python_lines(configuration):
    return [f"model Python CPU at {where}: {seconds / 60:.2f} minutes"
            for where, seconds in configuration.python_s.items()]


def report(build):
    """Lines of the cost of the configuration built in build."""
    return report_lines(read(build))


def report_lines(configuration):
    """Lines of the cost of one configuration that read gave."""
    lines = [f"configuration {configuration.name}"]
    lines += set_lines(configuration) + run_lines(configuration) + bench_lines(configuration)
    return lines + python_lines(configuration)


def total_line(configurations):
    """The MOSFET evaluations of every configuration that read gave, summed."""
    runs = [run for configuration in configurations for run in configuration.runs]
    return f"sign-off run: {shown([run.evaluations for run in runs], 1e6)} million MOSFET evaluations"


TIMES = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s (\d+)m(\d+(?:\.\d+)?)s$")


def share_line(times_text, wall_s, cores):
    """The sign-off run's CPU over its wall time on the machine's cores, from what bash's times printed in the
    shell that ran it: its own user and system time on the first line, its children's on the second."""
    lines = times_text.strip().splitlines()
    found = TIMES.match(lines[1].strip()) if len(lines) == 2 else None
    if not found:
        raise CostError(f"'{times_text.strip()[:80]}' is not the two lines of bash's times")
    try:
        wall_s, cores = float(wall_s), int(cores)
    except ValueError:
        raise CostError(f"no wall time ({wall_s}) or core count ({cores}) to share the CPU over") from None
    if not wall_s > 0 or cores < 1:
        raise CostError(f"a wall time of {wall_s} s on {cores} cores keeps no core busy")
    user_s = 60 * int(found[1]) + float(found[2])
    system_s = 60 * int(found[3]) + float(found[4])
    cpu_s = user_s + system_s
    return (f"sign-off run: {cpu_s / 60:.1f} CPU minutes ({user_s / 60:.1f} user, {system_s / 60:.1f} system) in "
            f"{wall_s / 60:.1f} minutes on {cores} cores, {100 * cpu_s / (cores * wall_s):.1f} % of the cores kept "
            f"busy")


def main(arguments):
    """Print the cost of each build folder given; with --times FILE --wall S --cores N first, also the share of
    the cores that the run kept busy."""
    timed = None
    if arguments[:1] == ["--times"]:
        if len(arguments) < 6 or arguments[2] != "--wall" or arguments[4] != "--cores":
            raise CostError("give --times FILE --wall SECONDS --cores N before the build folders")
        try:
            times_text = Path(arguments[1]).read_text()
        except OSError as error:
            raise CostError(f"{arguments[1]} cannot be read: {error}") from None
        timed = share_line(times_text, arguments[3], arguments[5])
        arguments = arguments[6:]
    if not arguments:
        raise CostError("give one or more sign-off build folders, for example build/signoff/modulator")
    configurations = [read(build) for build in arguments]
    for configuration in configurations:
        print("\n".join(report_lines(configuration)))
    print(total_line(configurations))
    if timed:
        print(timed)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CostError as error:
        print(f"run_cost: {error}", file=sys.stderr)
        sys.exit(1)
