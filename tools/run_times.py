"""Simulated, CPU and wall time of every ngspice run in the files of one signoff run."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Command benches that run no ngspice: their wall time is given alone.
NO_NGSPICE = {"logic": "Icarus", "flow": "OpenROAD"}

SIMULATED = re.compile(r"^run time simulated (.*)$", re.M)
CPU = re.compile(r"^run time cpu (.*)$", re.M)
SECONDS = re.compile(r"^(\S+) s\s*$")


class RunError(Exception):
    """A run folder whose times can't be read: a file missing, a line garbled or absent."""


@dataclass(frozen=True)
class Simulation:
    bench: str
    run: str                  # corner or sample folder
    part: str                 # deck of a command bench, empty for a plain deck
    simulated: float | None   # s of transient, None for a deck without one
    cpu: float                # s
    wall: float               # s


@dataclass(frozen=True)
class Command:
    bench: str
    run: str
    wall: float


def seconds(text, what, path):
    match = SECONDS.match(text.strip())
    try:
        value = float(match.group(1)) if match else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < 0:
        raise RunError(f"{path}: garbled {what} line: {text.strip()!r}")
    return value


def one_line(pattern, text, what, path):
    found = pattern.findall(text)
    if not found:
        raise RunError(f"{path}: no {what} line")
    if len(found) > 1:
        raise RunError(f"{path}: {what} printed {len(found)} times")
    return found[0]


def read_log(path):
    """Simulated time (None without a transient) and CPU time that a deck printed in its log."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    text = path.read_text(errors="replace")
    simulated = one_line(SIMULATED, text, "simulated time", path)
    simulated = None if simulated.strip() == "none" else seconds(simulated, "simulated time", path)
    return simulated, seconds(one_line(CPU, text, "CPU time", path), "CPU time", path)


def wall_time(start, end):
    for path in (start, end):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    wall = end.stat().st_mtime - start.stat().st_mtime
    if wall < 0:
        raise RunError(f"{end} is older than {start}")
    return wall


def read_run(bench, folder):
    """The ngspice runs of one corner or sample, and the command's own wall time for a command bench."""
    if (folder / "run.sp").is_file():
        simulated, cpu = read_log(folder / "run.log")
        return [Simulation(bench, folder.name, "", simulated, cpu, wall_time(folder / "run.sp", folder / "run.log"))], None
    command = Command(bench, folder.name, wall_time(folder / "command.log.cmd", folder / "command.log"))
    if bench in NO_NGSPICE:
        return [], command
    decks = sorted(folder.rglob("*.sp"))
    if not decks:
        raise RunError(f"{folder}: a command bench with no ngspice deck")
    runs = []
    for deck in decks:
        log = deck.with_suffix(".log")
        simulated, cpu = read_log(log)
        part = deck.relative_to(folder).with_suffix("")
        part = (part.parent if part.name == "run" else part).as_posix()
        runs.append(Simulation(bench, folder.name, part, simulated, cpu, wall_time(deck, log)))
    return runs, command


def read_spec(run_dir):
    spec = Path(run_dir) / "spec"
    if not spec.is_dir():
        raise RunError(f"{spec} is missing")
    simulations, commands = [], []
    benches = sorted(path for path in spec.iterdir() if path.is_dir())
    if not benches:
        raise RunError(f"{spec} holds no bench")
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise RunError(f"{bench} holds no run")
        for folder in runs:
            found, command = read_run(bench.name, folder)
            simulations += found
            if command:
                commands.append(command)
    return simulations, commands


# REPORT
def us(value):
    return "none" if value is None else f"{value * 1e6:.2f}"


def minutes(value):
    return f"{value / 60:.2f}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def report(simulations, commands, run_name):
    benches = sorted({item.bench for item in simulations} | {item.bench for item in commands})
    summary = []
    for bench in benches:
        own = [item for item in simulations if item.bench == bench]
        if not own:
            continue
        walls = [item.wall for item in own] + [item.wall for item in commands if item.bench == bench]
        simulated = sum(item.simulated or 0.0 for item in own)
        summary.append([bench, len({item.run for item in own}), len(own), us(simulated),
                        minutes(sum(item.cpu for item in own)), minutes(max(item.cpu for item in own)),
                        minutes(max(walls))])
    total_cpu = sum(item.cpu for item in simulations)
    summary.append(["all", len({(item.bench, item.run) for item in simulations}), len(simulations),
                    us(sum(item.simulated or 0.0 for item in simulations)), minutes(total_cpu),
                    minutes(max(item.cpu for item in simulations)),
                    minutes(max([item.wall for item in simulations] + [item.wall for item in commands]))])

    lines = ["Run times of one signoff run", "============================", "",
             f"From the files of the {run_name}, by ``tools/run_times.py``. Every ngspice run prints",
             "its simulated time and its CPU time in its log, and a run's wall time is the time between",
             "its deck and its log. Wall times depend on what else ran on the machine.", "",
             "Benches", "-------", ""]
    lines += table(["Bench", "Corners and samples", "ngspice runs", "Simulated (us)", "CPU (min)",
                    "Longest CPU (min)", "Longest wall (min)"], summary)
    others = [item for item in commands if item.bench in NO_NGSPICE]
    if others:
        lines += ["", "Benches without ngspice, wall time only:", ""]
        lines += table(["Bench", "Run", "Tool", "Wall (min)"],
                       [[item.bench, item.run, NO_NGSPICE[item.bench], minutes(item.wall)] for item in others])
    lines += ["", "Runs", "----", ""]
    rows = []
    for item in simulations:
        rows.append([item.bench, item.run, item.part or "deck", us(item.simulated), minutes(item.cpu),
                     minutes(item.wall)])
    lines += table(["Bench", "Corner", "Deck", "Simulated (us)", "CPU (min)", "Wall (min)"], rows)
    command_rows = [[item.bench, item.run, minutes(item.wall)] for item in commands if item.bench not in NO_NGSPICE]
    if command_rows:
        lines += ["", "Command benches, wall time of the whole command:", ""]
        lines += table(["Bench", "Corner", "Wall (min)"], command_rows)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run times from the files of one signoff run.")
    parser.add_argument("run_dir", nargs="?", default="build/signoff/readringmonitor")
    parser.add_argument("--run", required=True, help='the run, as "clean-clone CI run of commit 0123abc"')
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")
    try:
        simulations, commands = read_spec(args.run_dir)
    except RunError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(report(simulations, commands, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
