import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CPU = re.compile(r"^\s*ngspice CPU time \(seconds\)\s*=(.*)$")

# Benches that simulate nothing in ngspice, with the tool that they run
NOT_NGSPICE = {"logic": "Icarus", "flow": "OpenROAD"}


class RecordError(Exception):
    pass


@dataclass
class Bench:
    config: str
    name: str
    seconds: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    wall: list = field(default_factory=list)

    @property
    def runs(self):
        return len(self.seconds) + len(self.missing) + len(self.wall)


def parse_seconds(text, where):
    try:
        value = float(text.strip())
    except ValueError:
        raise RecordError(f"{where}: CPU time '{text.strip()}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise RecordError(f"{where}: CPU time {text.strip()} is not a time")
    return value


def records(log, pattern):
    found = []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = pattern.match(line)
        if match:
            found.append(parse_seconds(match.group(1), f"{log}:{number}"))
    return found


def one_record(log, found):
    if len(found) > 1:
        raise RecordError(f"{log}: {len(found)} CPU records where one was expected")
    return found[0] if found else None


def run_cpu(folder):
    """CPU seconds of the ngspice runs in one run folder, or None without a record."""
    deck_log = folder / "run.log"
    command_log = folder / "command.log"

    if command_log.is_file():
        # A command bench prints its line to its output, or else into its own log.
        # The ngspice logs of its own decks carry no such line, so nothing counts twice.
        found = records(command_log, CPU)
        if found:
            return one_record(command_log, found)
        for log in sorted(folder.glob("*.log")):
            if log != command_log:
                found = records(log, CPU)
                if found:
                    return one_record(log, found)
        return None

    if deck_log.is_file():
        return one_record(deck_log, records(deck_log, CPU))
    return None


def wall_seconds(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else 0.0


def run_folders(config_folder):
    """Each bench's run folders: spec/BENCH/WHERE, and the same under a fault's rerun."""
    for folder in sorted(config_folder.rglob("spec/*/*")):
        if not folder.is_dir():
            continue
        bench = folder.parent.name
        parts = folder.relative_to(config_folder).parts
        if parts[0] == "faults" and len(parts) > 2:
            bench = f"{bench}, fault {parts[1]}"
        yield bench, folder


def collect(root):
    benches = {}
    for config_folder in sorted(path for path in root.iterdir() if path.is_dir()):
        for name, folder in run_folders(config_folder):
            bench = benches.setdefault((config_folder.name, name),
                                       Bench(config_folder.name, name))
            seconds = run_cpu(folder)
            if seconds is not None:
                bench.seconds.append(seconds)
            elif folder.parent.name in NOT_NGSPICE:
                bench.wall.append(wall_seconds(folder))
            else:
                bench.missing.append(folder)
    return list(benches.values())


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(benches):
    benches = sorted(benches, key=lambda bench: (bench.config, -sum(bench.seconds), bench.name))
    lines = [
        "| configuration | bench | runs | CPU minutes in all | least CPU s a run | most CPU s a run |",
        "|---|---|---|---|---|---|",
    ]
    for bench in benches:
        if bench.seconds:
            total = minutes(sum(bench.seconds))
            if bench.missing:
                total += f" ({len(bench.missing)} with no CPU record)"
            least, most = f"{min(bench.seconds):.1f}", f"{max(bench.seconds):.1f}"
        elif bench.missing:
            total, least, most = "no CPU record", "", ""
        else:
            tool = NOT_NGSPICE[bench.name.split(",")[0]]
            total = f"not ngspice ({tool}), {max(bench.wall):.0f} s wall"
            least, most = "", ""
        lines.append(f"| {bench.config} | {bench.name} | {bench.runs} | {total} | {least} | {most} |")

    seconds = [value for bench in benches for value in bench.seconds]
    missing = [folder for bench in benches for folder in bench.missing]
    simulated = len(seconds) + len(missing)
    lines.append("")
    if missing:
        lines.append(f"Total: incomplete, at least {minutes(sum(seconds))} CPU minutes of ngspice "
                     f"over {len(seconds)} of {simulated} runs.")
        lines += ["", "Run folders with no CPU record:", ""]
        lines += [f"- {folder}: no CPU record" for folder in missing]
    else:
        lines.append(f"Total: {minutes(sum(seconds))} CPU minutes of ngspice over {simulated} runs.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the ngspice CPU time of every bench run under a sign-off folder.")
    parser.add_argument("root", nargs="?", default="build/signoff", type=Path)
    args = parser.parse_args(argv)

    if not args.root.is_dir():
        print(f"runtime: no folder {args.root}", file=sys.stderr)
        return 1
    try:
        benches = collect(args.root)
    except (RecordError, OSError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    if not benches:
        print(f"runtime: no bench run folders under {args.root}", file=sys.stderr)
        return 1
    print(table(benches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
