"""ngspice runs that the block runs share: deck runs and their retries, a paused session, tables and the
settling of a phase 2 step."""

import locale
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "blocks"
CLOCK_S = 125e-9
FIRST_RISE_S = 5e-9
PHASE2_S = 60e-9
ELEMENTS = 8

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|"
                        r"interrupted due to error|Timestep too small|no such vector|Unable to open", re.M)


FIRST_STEP = "tran 0.1n "
SHORT_FIRST_STEP = "tran 0.01n "
GEAR = ".option method=gear\n"

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)

TRACE_LINE = re.compile(r'^(\x1b\[H)?(\x1b\[2J)?\tExecution trace \(remove with the "delete" command\)(\x1b\[K)?$|'
                        r"^\s+time:\s+(\S+?)(\x1b\[K)?$")
CLOCK_COUNT = re.compile(r"^\.param\s+clock_count\s*=\s*(\d+)\s*$", re.M)
TRACED = re.compile(r"^trace\s", re.M)
# ngspice's trace clears the screen through the terminal database, and without a terminal
# type (as under CI) ngspice 45 stopped on a segmentation fault at the first time point, so
# a traced run is given one.
TRACE_TERMINAL = "xterm"
PROGRESS_CLOCKS = 10
# what 'rusage totiter' prints: the Newton iterations of every analysis of the run's circuit
TOTAL_ITERATIONS = re.compile(r"^Total iterations = (\d+)\s*$", re.M)


class BlockError(Exception):
    pass


_SAY = threading.Lock()


def say(line):
    """Print one whole line, also when block runs go side by side in threads."""
    with _SAY:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def inline(path, depth=0):
    """Deck text with the project's include files written out and $ROOT replaced."""
    if depth > 8:
        raise BlockError(f"includes nest too deep at {path}")
    if not Path(path).is_file():
        raise BlockError(f"{path} is missing")
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    return INCLUDE.sub(lambda match: inline(ROOT / match[1].strip("\"'"), depth + 1), text)


def write_run(name, title, body, folder, header, netlist, files=None):
    """Write run.sp, a deck body after the corner's header and netlist, and the files beside it, in its own
    folder. Returns the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / "run.sp").write_text(f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    say(f"{name} run in {folder}")
    return folder


def stop_on_errors(name, lines, folder, returncode=0):
    """BlockError naming the first error lines of a run's output, or its exit code, where there is one."""
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit code {returncode}"
        raise BlockError(f"{name} run failed: {shown} (see {Path(folder) / 'run.log'})")


def run_text(name, title, body, folder, header, netlist, files=None):
    """Run a deck body after the corner's header and netlist in its own folder. Returns the log text.

    A deck that traces time ('trace time' in its .control block) is shown every
    PROGRESS_CLOCKS clocks as it runs; the trace lines are left out of the log.
    """
    folder = write_run(name, title, body, folder, header, netlist, files)
    found = CLOCK_COUNT.search(body)
    progress = Progress(name, int(found[1]) if found else None)
    environment = os.environ | {"TERM": TRACE_TERMINAL} if TRACED.search(body) else None
    process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, env=environment)

    # read stderr beside stdout, so that neither pipe fills
    errors = []
    reader = threading.Thread(target=lambda: errors.append(process.stderr.read()))
    reader.start()
    output = []
    for line in process.stdout:
        output.append(line)
        for piece in line.split(b"\r"):
            progress.see(piece)
    reader.join()

    # take the exit code and the child's own CPU time in one wait
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    process.stdout.close()
    process.stderr.close()
    kept = [line for line in output_text(b"".join(output)).split("\n") if not TRACE_LINE.match(line)]
    log = "\n".join(kept) + output_text(errors[0] if errors else b"")
    (folder / "run.log").write_text(log)
    say(f"{name} run ended after {progress.elapsed():.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU time"
        + newton_iterations(log) + (f", exit code {process.returncode}" if process.returncode else ""))
    stop_on_errors(name, log.splitlines(), folder, process.returncode)
    return log


def newton_iterations(log):
    """', N Newton iterations' from the last 'Total iterations' line that the run's rusage printed, else ''."""
    found = TOTAL_ITERATIONS.findall(log)
    return f", {int(found[-1])} Newton iterations" if found else ""


def output_text(data):
    """Text of ngspice's output with the newlines that subprocess's text mode gives."""
    return data.decode(locale.getpreferredencoding(False)).replace("\r\n", "\n").replace("\r", "\n")


class Progress:
    """Clocks of a run that traces time, said every PROGRESS_CLOCKS clocks of its trace lines."""

    def __init__(self, name, clocks):
        self.name = name
        self.clocks = clocks
        self.start = time.monotonic()
        self.next_clock = PROGRESS_CLOCKS

    def elapsed(self):
        return time.monotonic() - self.start

    def see(self, line):
        """Say the clock of a trace line once it passes the next clock to be shown."""
        found = TRACE_LINE.match(line.decode(errors="replace").rstrip("\n"))
        if not found or found[4] is None:
            return
        try:
            clock = int((float(found[4]) - FIRST_RISE_S) // CLOCK_S)
        except ValueError:
            return
        if clock >= self.next_clock:
            total = f" of {self.clocks}" if self.clocks else ""
            say(f"{self.name} run at clock {clock}{total} after {self.elapsed():.0f} s")
            self.next_clock = (clock // PROGRESS_CLOCKS + 1) * PROGRESS_CLOCKS


def run_deck(deck, folder, header, netlist, files=None, text=None):
    """Run one deck file after the corner's header and netlist. Returns the log text.

    text, where given, is the (title, body) that the run takes in place of the file's own.
    A transient that stops on a time step is run again in the same folder with its
    first step a tenth as long, and if that stops too, with gear integration. The
    log of each stopped run is kept as stopped1.log, stopped2.log.
    """
    deck = Path(deck)
    if text is not None:
        title, body = text
    elif not deck.is_file():
        raise BlockError(f"deck {deck} is missing")
    else:
        title, _, body = deck.read_text().partition("\n")
    name = f"block {deck.stem}"
    tries = [(name, body, folder)]
    if body.count(FIRST_STEP) == 1 and body.count(".control") == 1:
        tries += [(f"{name} with a short first step", body.replace(FIRST_STEP, SHORT_FIRST_STEP), folder),
                  (f"{name} with gear integration", body.replace(".control", GEAR + ".control"), folder)]
    log, _ = run_tries(tries, title, header, netlist, files)
    return log


def run_tries(tries, title, header, netlist, files=None, run=None):
    """Run (name, body, folder) tries in turn, each next one only after a time-step stop.

    Each try is run_text(name, title, body, folder, header, netlist, files), or run
    with the same arguments where it is given. Returns what the first try that
    reaches its end returns, and its folder. A stopped run's log is kept as
    stoppedN.log where the next try reuses its folder.
    """
    for number, (name, body, folder) in enumerate(tries):
        try:
            return (run or run_text)(name, title, body, folder, header, netlist, files), Path(folder)
        except BlockError as error:
            if "Timestep too small" not in str(error) or number == len(tries) - 1:
                raise
            log = Path(folder) / "run.log"
            if Path(tries[number + 1][2]) == Path(folder):
                log = log.replace(Path(folder) / f"stopped{number + 1}.log")
            # Name the stop without ngspice's own words, which would void the bench's output
            say(f"{name} run ended before its last clock (see {log}); "
                f"running it again as the {tries[number + 1][0]} run")


def read_columns(path, columns):
    """Numeric table written by wrdata, with at least the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] < columns:
        raise BlockError(f"{path} holds {table.shape} values, expected at least {columns} columns")
    return table


# Settling of a phase 2 step

def phase2_ends(count):
    return [FIRST_RISE_S + clock * CLOCK_S + 62.5e-9 + 59.5e-9 for clock in range(count)]


def phase2_settling(time, values, clock):
    """Time constant and peak slope of the step in phase 2 of a clock."""
    start = FIRST_RISE_S + clock * CLOCK_S + 62.5e-9
    return settling(time, values, start, start + 59.5e-9)


def settling(time, values, start, stop):
    """Time constant and peak slope of one phase 2 step between start and stop."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], values[window]
    final = v[-1]
    error = np.abs(v - final)
    step = abs(final - v[0])
    if step <= 0:
        raise BlockError("a settling step of zero size")
    slope = np.max(np.abs(np.diff(v) / np.diff(t)))

    # fit the linear tail between 1 % and 0.1 % of the step
    # A ringing step can fall through both levels in one time step, so each crossing is
    # placed on the logarithm of the error between the two points around it.
    crossings = []
    for level in (step * 1e-2, step * 1e-3):
        above = np.nonzero(error > level)[0]
        if len(above) == 0 or above[-1] == len(t) - 1:
            raise BlockError("the settling step never fell through 1 % and 0.1 %")
        point = above[-1]
        share = math.log(error[point] / level) / math.log(error[point] / max(error[point + 1], level * 1e-6))
        crossings.append(t[point] + share * (t[point + 1] - t[point]))
    if crossings[1] <= crossings[0]:
        raise BlockError("the settling tail is not monotonic")
    return (crossings[1] - crossings[0]) / math.log(10), slope



class Session:
    """One ngspice in pipe mode on one deck in its own folder, given a command at a time.

    Every command and its output go to the folder's run.log. An output line that
    names an error, or an ngspice that ends, stops the session with a BlockError."""

    MARK = "@@ready"

    def __init__(self, name, title, body, folder, header, netlist):
        self.name = name
        self.folder = write_run(name, title, body, folder, header, netlist)
        self.log = open(self.folder / "run.log", "w")
        self.start = time.monotonic()
        self.iterations = ""
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def command(self, text):
        """Give the commands of text and return what ngspice printed."""
        lines = []
        try:
            self.process.stdin.write(f"{text}\necho {self.MARK}\n")
            self.process.stdin.flush()
            for line in self.process.stdout:
                if line.strip() == self.MARK:
                    break
                lines.append(line)
            else:
                raise BlockError(f"{self.name} run: ngspice ended during '{text.splitlines()[0]}'")
        except BrokenPipeError:
            raise BlockError(f"{self.name} run: ngspice ended before '{text.splitlines()[0]}'") from None
        finally:
            self.log.write("".join(lines))
            self.log.flush()
        self.iterations = newton_iterations("".join(lines)) or self.iterations
        stop_on_errors(self.name, lines, self.folder)
        return "".join(lines)

    def values(self, expressions):
        """Values of scalar expressions, in their order; 'last' in them is the index of the last time point."""
        names = [f"probe{number}" for number in range(len(expressions))]
        lets = "let last = length(time) - 1\n" + "\n".join(
            f"let {name} = {expression}" for name, expression in zip(names, expressions))
        output = self.command(f"{lets}\nprint {' '.join(names)}")
        found = dict(re.findall(r"(?m)^(probe\d+) = (\S+)$", output))
        if missing := [name for name in names if name not in found]:
            raise BlockError(f"{self.name} run printed no value of {missing[0]}: {output[-300:]}")
        return [float(found[name]) for name in names]

    def close(self):
        """End ngspice and say its time, its own CPU time and the Newton iterations that its rusage printed."""
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        for line in self.process.stdout:
            self.log.write(line)
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.process.stdout.close()
        self.log.close()
        say(f"{self.name} run ended after {time.monotonic() - self.start:.0f} s, "
            f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU time{self.iterations}")

