"""CPU time of a CI run by bench, sampled from /proc while the run's processes live."""

import os
import re
import signal
import sys
import time

INTERVAL_S = 1.0
TICKS = os.sysconf("SC_CLK_TCK") if hasattr(os, "sysconf") else 100

# A bench runs in .../spec/BENCH/CORNER/. A planted fault builds in a copy of
# the project under /var/tmp/signoff-*/ and reruns its bench in
# .../faults/FAULT/run/spec/BENCH/CORNER/, and both count as planted faults,
# whatever bench the fault reruns (CI on 6f19ee9 counted the reruns in whole,
# law and model).
SPEC = re.compile(r"/spec/([A-Za-z0-9_]+)/")
FAULT_COPY = re.compile(r"^/var/tmp/signoff-[^/]+/|\s/var/tmp/signoff-[^/]+/|/faults/[A-Za-z0-9_.-]+/run/spec/")
LAYOUT_TOOLS = ("klayout", "magic", "netgen")
FLOW_TOOLS = ("openroad", "yosys", "sta")


class CpuError(Exception):
    pass


def label(command, folder):
    """Bench that a process works for, from its command line and working folder."""
    for text in (command, folder):
        if FAULT_COPY.search(text):
            return "planted faults"
    for text in (command, folder):
        spec = SPEC.search(text + "/")
        if spec:
            return spec.group(1)
    program = os.path.basename(command.split(" ", 1)[0]) if command else ""
    if program in FLOW_TOOLS or "/build/flow" in folder or "run_flow" in command:
        return "flow"
    if program in LAYOUT_TOOLS:
        return "layout, DRC, LVS and extraction"
    return "other"


def parse_stat(text):
    """(ppid, start tick, CPU ticks) from the text of /proc/PID/stat."""
    end = text.rfind(")")
    if end < 0:
        raise CpuError("stat line without a command field")
    fields = text[end + 2:].split()
    if len(fields) < 20:
        raise CpuError("stat line too short")
    try:
        ppid = int(fields[1])
        ticks = int(fields[11]) + int(fields[12])
        start = int(fields[19])
    except ValueError as error:
        raise CpuError(f"stat line: {error}") from error
    return ppid, start, ticks


def descendants(parents, root):
    """Processes whose chain of parents reaches root, root left out."""
    found = {root}
    changed = True
    while changed:
        changed = False
        for pid, ppid in parents.items():
            if pid not in found and ppid in found:
                found.add(pid)
                changed = True
    return found - {root}


def sample(root, seen):
    """One pass over /proc. seen maps (pid, start) to [bench, CPU seconds]."""
    stats = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as handle:
                stats[int(name)] = parse_stat(handle.read())
        except (OSError, CpuError):
            continue
    below = descendants({pid: stat[0] for pid, stat in stats.items()}, root)
    for pid in below:
        _, start, ticks = stats[pid]
        key = (pid, start)
        if key not in seen:
            try:
                with open(f"/proc/{pid}/cmdline", "rb") as handle:
                    command = handle.read().replace(b"\0", b" ").decode(errors="replace").strip()
                folder = os.readlink(f"/proc/{pid}/cwd")
            except OSError:
                continue
            seen[key] = [label(command, folder), 0.0]
        seen[key][1] = ticks / TICKS


def write(path, seen):
    temporary = path + ".new"
    with open(temporary, "w") as handle:
        for (pid, start), (bench, seconds) in sorted(seen.items()):
            handle.write(f"{bench}\t{pid}\t{start}\t{seconds:.2f}\n")
    os.replace(temporary, path)


def watch(root, path):
    """Sample until SIGTERM. The file holds one line a process: bench, pid, start tick, CPU seconds."""
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(True))
    while not stop:
        sample(root, seen)
        write(path, seen)
        time.sleep(INTERVAL_S)
    write(path, seen)


def read(path):
    """CPU seconds by bench from a watch file. A garbled line is an error."""
    totals = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            parts = line.rstrip("\n").split("\t")
            if len(parts) != 4:
                raise CpuError(f"{path}:{number}: {len(parts)} fields, 4 expected")
            try:
                seconds = float(parts[3])
                int(parts[1]), int(parts[2])
            except ValueError as error:
                raise CpuError(f"{path}:{number}: {error}") from error
            if seconds < 0:
                raise CpuError(f"{path}:{number}: negative CPU time")
            totals[parts[0]] = totals.get(parts[0], 0.0) + seconds
    if not totals:
        raise CpuError(f"{path}: no process was sampled")
    return totals


def table(totals, total_minutes):
    """Rows of (bench, CPU-minutes), largest first, then what no sample saw.

    Processes shorter than the sampling interval and the shells themselves are
    not seen, so that last row makes the table add up to the measured total.
    """
    if not total_minutes > 0:
        raise CpuError("the total CPU time must be positive")
    rows = sorted(((bench, seconds / 60) for bench, seconds in totals.items()), key=lambda row: (-row[1], row[0]))
    unseen = total_minutes - sum(minutes for _, minutes in rows)
    if unseen < -0.05 * total_minutes:
        raise CpuError(f"the benches add up to {total_minutes - unseen:.1f} CPU-minutes, over the total "
                       f"{total_minutes:.1f}")
    return rows + [("not sampled (short processes, shells)", max(unseen, 0.0))]


def main(argv):
    if len(argv) == 3 and argv[0] == "watch":
        watch(int(argv[1]), argv[2])
        return 0
    if len(argv) == 3 and argv[0] == "report":
        rows = table(read(argv[1]), float(argv[2]))
        print("| bench | CPU-minutes |")
        print("|---|---|")
        for bench, minutes in rows:
            print(f"| {bench} | {minutes:.1f} |")
        return 0
    print("usage: cpu_by_bench.py watch ROOT_PID FILE | report FILE TOTAL_MINUTES", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (CpuError, OSError) as error:
        print(f"cpu_by_bench: {error}", file=sys.stderr)
        sys.exit(1)
