"""Machine speed from a fixed ring-oscillator deck."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "speed_reference.sp"
KIT = "ihp-sg13g2"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# 30 ns at a 2 ps largest step
LEAST_POINTS = 15000
PERIOD = re.compile(r"^period\s*=\s*(\S+)", re.M)
POINTS = re.compile(r"^Transient timepoints\s*=\s*(\d+)", re.M)


class ReferenceError(Exception):
    pass


def kit_folder(pdk_root):
    """ngspice folder of the kit under pdk_root."""
    if not pdk_root:
        raise ReferenceError("PDK_ROOT is not set")
    folder = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    missing = [name for name in OSDI if not (folder / "osdi" / name).is_file()]
    if missing or not (folder / "models" / "cornerMOSlv.lib").is_file():
        raise ReferenceError(f"no {KIT} models under {pdk_root} (missing {', '.join(missing) or 'cornerMOSlv.lib'})")
    return folder


def child_cpu(command, folder, environment=None):
    """Run command in folder. Returns its output and the CPU seconds of its process tree."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment)
    except FileNotFoundError as error:
        raise ReferenceError(f"cannot run {command[0]}: {error}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise ReferenceError(f"{' '.join(command)} exited with {done.returncode}: {done.stderr[-300:]}")
    return done.stdout + done.stderr, cpu, wall


def check_log(log):
    """Oscillation period and time points of a finished reference run."""
    period = PERIOD.search(log)
    points = POINTS.search(log)
    if not period or not points:
        raise ReferenceError("the reference run printed no period or no time points")
    try:
        period_s = float(period[1])
    except ValueError:
        raise ReferenceError(f"the reference run printed period = {period[1]}") from None
    if not 0 < period_s < 30e-9 or int(points[1]) < LEAST_POINTS:
        raise ReferenceError(f"the reference run gave a period of {period[1]} s in {points[1]} time points")
    return period_s, int(points[1])


def main():
    folder = ROOT / "build" / "speed_reference"
    try:
        kit = kit_folder(os.environ.get("PDK_ROOT"))
        folder.mkdir(parents=True, exist_ok=True)

        # write the deck with the kit path and an init file with one thread
        (folder / "run.sp").write_text(DECK.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]))
        init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / 'osdi' / name}" for name in OSDI]
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")

        log, cpu, wall = child_cpu(["ngspice", "-b", "run.sp"], folder, os.environ | {"SPICE_USERINIT_DIR": str(folder)})
        (folder / "run.log").write_text(log)
        period, points = check_log(log)
    except ReferenceError as error:
        print(f"speed reference: {error}", file=sys.stderr)
        return 1
    print(f"speed reference: ring period {period * 1e12:.1f} ps, {points} time points, "
          f"{cpu:.1f} s CPU, {wall:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
