"""Comparator design run."""

import argparse
import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TRIP_DECK = ROOT / "benches" / "comparator_trip.sp"
CELL = ROOT / "cells" / "comparator.spice"
SUPPORT = (ROOT / "cells" / "clocks.spice", ROOT / "cells" / "bias.spice")
DRIVE = ROOT / "levels" / "flash.spice"
KIT = "ihp-sg13g2"
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")

# name, supply, temperature, all on the kit's typical mismatch sections
CONDITIONS = (("tt", 1.2, 27), ("tt_1v08_125c", 1.08, 125), ("tt_1v08_m40c", 1.08, -40))

# comparator instances by name prefix
GROUPS = {
    "gain": ("xpt", "xpa", "xpb", "xr1", "xqt", "xqa", "xqb", "xr2"),
    "switches": ("xs1", "xs2", "xaz", "xoz"),
    "latch": ("xm",),
}

SPAN_V = 0.016
STEPS = 8
GAIN_INPUTS_V = (1e-3, -1e-3)
FIGURE = re.compile(r"^(\w+) = (\S+)[ \t]*$", re.M)


class DesignError(Exception):
    pass


def read_figures(text):
    """Figures echoed as NAME = value in a run's output."""
    figures = {}
    for name, value in FIGURE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise DesignError(f"figure {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise DesignError(f"figure {name} is not finite: {value!r}")
    return figures


def figure(text, name):
    """One figure of a run's output. A run that did not print it fails."""
    figures = read_figures(text)
    if name not in figures:
        raise DesignError(f"run printed no {name}")
    return figures[name]


def sigma(values):
    """Sample standard deviation of a list of trip points."""
    if len(values) < 2:
        raise DesignError(f"sigma needs two values or more, got {len(values)}")
    if any(value is None or not math.isfinite(value) for value in values):
        raise DesignError("sigma of a list with missing values")
    return statistics.stdev(values)


def gain(first, second):
    """Gain from two (input, output) pairs, in output per unit of input."""
    (input_a, output_a), (input_b, output_b) = first, second
    if input_a == input_b:
        raise DesignError("gain needs two different inputs")
    return (output_a - output_b) / (input_a - input_b)


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise DesignError(f"no {KIT} models under {pdk_root}")
    return folder


def in_group(name, prefixes):
    return prefixes is not None and name.lower().startswith(prefixes)


def without_mismatch(text, keep):
    """Cell text with mm_ok=0 on every kit instance whose name keep() refuses."""
    lines = []
    for line in text.splitlines():
        code, mark, comment = line.partition("$")
        words = code.split()
        if words and words[0].lower().startswith("x") and any(word in KIT_DEVICES for word in words) and not keep(words[0]):
            line = code.rstrip() + " mm_ok=0" + ("   " + mark + comment if mark else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def drive_text():
    text = DRIVE.read_text()
    start = text.index(".subckt flash_drive")
    end = text.index(".ends flash_drive") + len(".ends flash_drive")
    return text[start:end] + "\n"


def cells_text(group):
    """Comparator, clocks, bias and flash drive. group None keeps every draw, else only the group's own."""
    if group == "all":
        keep_cell = keep_rest = lambda name: True
    else:
        keep_cell = lambda name: in_group(name, GROUPS.get(group))
        keep_rest = lambda name: False
    parts = [without_mismatch(CELL.read_text(), keep_cell)]
    parts += [without_mismatch(path.read_text(), keep_rest) for path in SUPPORT]
    parts.append(without_mismatch(drive_text(), keep_rest))
    return "".join(parts)


def circuit_text():
    """The trip bench's circuit without its title, includes and control block."""
    text = TRIP_DECK.read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    lines = [line for line in body.splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def search_control():
    return f"""
.control
set noaskquit
set num_threads=1
let failed = 0
let lo = -{SPAN_V}
let hi = {SPAN_V}
repeat {STEPS}
  let mid = (lo + hi)/2
  let vp = 0.6 + (0.175 + mid)/2
  let vn = 0.6 - (0.175 + mid)/2
  alter vtp dc = $&vp
  alter vtn dc = $&vn
  run
  let finish = time[length(time) - 1]
  if finish < 295e-9
    let failed = failed + 1
  end
  meas tran supply find v(vdd) at=290e-9
  meas tran qpre find v(q) at=170e-9
  meas tran qtrial find v(q) at=295e-9
  if qpre > 0.5*supply
    let failed = failed + 1
  end
  if qtrial > 0.5*supply
    let hi = mid
  else
    let lo = mid
  end
  destroy all
end
if (lo < {-SPAN_V * 0.99}) or (hi > {SPAN_V * 0.99})
  let failed = failed + 1
end
let trip_mv = (lo + hi)/2*1e3
echo "search_failures = $&failed"
if failed = 0
  echo "trip_mv = $&trip_mv"
end
.endc
.end
"""


def gain_control(input_v):
    return f"""
.control
set noaskquit
set num_threads=1
alter vtp dc = {0.6 + (0.175 + input_v) / 2}
alter vtn dc = {0.6 - (0.175 + input_v) / 2}
run
let finish = time[length(time) - 1]
if finish < 295e-9
  echo "transient stopped at $&finish"
  quit
end
meas tran supply find v(vdd) at=290e-9
let half = supply/2
meas tran trise when v(phi1)=$&half rise=1 from=250e-9 to=290e-9
meas tran tstrobe when v(strobeb)=$&half fall=1 from=250e-9 to=290e-9
let latch_in = v(xdut.lp) - v(xdut.ln)
meas tran at_strobe find latch_in at=$&tstrobe
meas tran settled find latch_in at=295e-9
let input_mv = {input_v * 1e3}
let strobe_mv = at_strobe*1e3
let settled_mv = settled*1e3
let strobe_ns = (tstrobe - trise)*1e9
echo "input_mv = $&input_mv"
echo "strobe_mv = $&strobe_mv"
echo "settled_mv = $&settled_mv"
echo "strobe_ns = $&strobe_ns"
.endc
.end
"""


def header(kit, condition, seed):
    name, vdd, temp = condition
    models = kit / "models"
    return f"""* design run at {name}, {vdd} V, {temp} C, seed {seed}
.lib {models}/cornerMOSlv.lib mos_tt_mismatch
.lib {models}/cornerMOShv.lib mos_tt_mismatch
.lib {models}/cornerRES.lib res_typ_mismatch
.lib {models}/cornerCAP.lib cap_typ_mismatch
.lib {models}/cornerHBT.lib hbt_typ_mismatch
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed={seed}
.temp {temp}
.param vdd={vdd}
.include cells.spice
"""


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def write_run(folder, kit, condition, seed, group, control, strobe_held=False):
    folder.mkdir(parents=True, exist_ok=True)
    circuit = circuit_text()
    if strobe_held:
        # hold the latch off on its own tail and reset gates, the drive still makes the strobe
        circuit = re.sub(r"^(xdut .*) strobeb (vcmi .*)$", r"\1 vdd \2", circuit, flags=re.M)
        circuit = re.sub(r"^\.save .*$", ".save v(vdd) v(phi1) v(strobeb) v(xdut.lp) v(xdut.ln)", circuit, flags=re.M)
        if " vdd vcmi " not in circuit:
            raise DesignError("no comparator instance to hold off in the trip deck")
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "cells.spice").write_text(cells_text(group))
    (folder / "run.sp").write_text(header(kit, condition, seed) + circuit + control)
    return folder


def run(folder):
    """Run one deck in its folder. Returns its output and its own CPU seconds."""
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, _, usage = os.wait4(process.pid, 0)
        process.returncode = 0
    return (folder / "run.log").read_text(), usage.ru_utime + usage.ru_stime


def plan(out, seeds):
    kit = kit_folder()
    jobs = []
    for condition in CONDITIONS:
        for group in ("all", *GROUPS):
            for seed in range(1, seeds + 1):
                folder = out / condition[0] / group / f"seed_{seed}"
                jobs.append((condition[0], group, seed, write_run(folder, kit, condition, seed, group, search_control())))
        for index, input_v in enumerate(GAIN_INPUTS_V):
            folder = out / condition[0] / "gain_runs" / f"input_{index}"
            jobs.append((condition[0], "strobe_gain", index, write_run(folder, kit, condition, 1, "none", gain_control(input_v), strobe_held=True)))
    return jobs


def table(results, seeds):
    rows = []
    for condition, _, _ in CONDITIONS:
        row = {"condition": condition}
        for group in ("all", *GROUPS):
            trips = [results[(condition, group, seed)] for seed in range(1, seeds + 1)]
            found = [trip for trip in trips if trip is not None]
            row[f"{group}_failed"] = len(trips) - len(found)
            row[group] = sigma(found) if len(found) >= 2 else None
            if group == "all":
                row["mean"] = statistics.fmean(found) if found else None
        if all(row[group] is not None for group in GROUPS):
            row["groups_rss"] = math.sqrt(sum(row[group] ** 2 for group in GROUPS))
        else:
            row["groups_rss"] = None
        runs = [results[(condition, "strobe_gain", index)] for index in range(len(GAIN_INPUTS_V))]
        if all(runs):
            first, second = runs
            row["gain_strobe"] = gain((first["input_mv"], first["strobe_mv"]), (second["input_mv"], second["strobe_mv"]))
            row["gain_settled"] = gain((first["input_mv"], first["settled_mv"]), (second["input_mv"], second["settled_mv"]))
            row["strobe_ns"] = first["strobe_ns"]
        rows.append(row)
    return rows


def show(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def print_table(rows, seeds):
    print(f"\ntrip-point sigma in mV over {seeds} seeds, each group alone; gain as latch-input difference per I2 difference")
    print("| condition | all | gain stage | switches | latch | groups rss | mean trip | failed | gain at strobe | settled gain | strobe ns |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        failed = "/".join(str(row[f"{group}_failed"]) for group in ("all", *GROUPS))
        print(f"| {row['condition']} | {show(row['all'])} | {show(row['gain'])} | {show(row['switches'])} | "
              f"{show(row['latch'])} | {show(row['groups_rss'])} | {show(row['mean'])} | {failed} | "
              f"{show(row.get('gain_strobe'), 2)} | {show(row.get('gain_settled'), 2)} | {show(row.get('strobe_ns'), 2)} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=60)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "comparator_design")
    args = parser.parse_args(argv)

    # write every run folder
    jobs = plan(args.out, args.seeds)
    print(f"{len(jobs)} runs in {args.out}, {args.jobs} at a time", flush=True)

    # run them and read each figure
    results = {}
    failures = []
    cpu_total = 0.0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run, folder): (condition, group, seed, folder) for condition, group, seed, folder in jobs}
        for done, future in enumerate(as_completed(futures), 1):
            condition, group, seed, folder = futures[future]
            output, cpu = future.result()
            cpu_total += cpu
            try:
                if group == "strobe_gain":
                    results[(condition, group, seed)] = {name: figure(output, name) for name in ("input_mv", "strobe_mv", "settled_mv", "strobe_ns")}
                    note = f"strobe {results[(condition, group, seed)]['strobe_mv']:.3f} mV"
                else:
                    results[(condition, group, seed)] = figure(output, "trip_mv")
                    note = f"trip {results[(condition, group, seed)]:.3f} mV"
            except DesignError as error:
                results[(condition, group, seed)] = None
                failures.append(f"{folder}: {error}")
                note = f"failed: {error}"
            print(f"[{done}/{len(jobs)}] {condition} {group} {seed}: {note}, {cpu:.1f} s CPU", flush=True)

    # summarize
    rows = table(results, args.seeds)
    print_table(rows, args.seeds)
    print(f"\n{cpu_total / 60:.1f} CPU minutes of ngspice")
    for failure in failures:
        print(f"failed run: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
