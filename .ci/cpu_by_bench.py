#!/usr/bin/env python3
"""CPU time of every signoff bench run, from /proc sampled once a second.

    cpu_by_bench.py sample ROOT RECORD    sample until RECORD.stop exists, then write RECORD
    cpu_by_bench.py report RECORD         print CPU-minutes and span by configuration, bench and corner

A process counts for the run folder that it or its nearest parent works in
(build/signoff/CONFIG/spec/BENCH/CORNER, or build/signoff/CONFIG/faults/FAULT). Its user and system time are taken at the last sample before
it ends, so a process shorter than a second is missed and one that ends between samples loses
up to a second. The totals are therefore a little under what the kernel counts for the whole run.
"""
import json
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def read_process(pid):
    """(parent, cwd, start tick, user plus system seconds) of a process, or None once it is gone."""
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    fields = stat[stat.rindex(")") + 2:].split()
    return int(fields[1]), cwd, int(fields[19]), (int(fields[11]) + int(fields[12])) / TICK


def group(root, cwd):
    """(configuration, bench or fault, corner) of a working folder, or None outside the run folders."""
    relative = os.path.relpath(cwd, root)
    match = re.match(r"build/signoff/([^/]+)/spec/([^/]+)/([^/]+)", relative)
    if match:
        return match.groups()
    match = re.match(r"build/signoff/([^/]+)/faults/([^/]+)", relative)
    if match:
        return match.group(1), f"fault {match.group(2)}", "all"
    return None


def owner(root, pid, processes):
    """Group of the nearest process, this one or a parent, that works in a run folder; "other" for one
    that only descends from a process under root; None for the rest. The flow's tools work in the
    installed flow's folder and count for the bench that started them."""
    inside = False
    while pid in processes:
        parent, cwd = processes[pid][:2]
        if cwd == root or cwd.startswith(root + os.sep):
            found = group(root, cwd)
            if found:
                return found
            inside = True
        pid = parent
    return ("other", "build, unit tests and set-up", "") if inside else None


def sample(root, record):
    root = os.path.realpath(root)
    seen = {}
    stop = Path(f"{record}.stop")
    while True:
        now = time.time()
        processes = {}
        for pid in filter(str.isdigit, os.listdir("/proc")):
            found = read_process(pid)
            if found is not None:
                processes[int(pid)] = found
        for pid, (_, _, start, cpu) in processes.items():
            key = owner(root, pid, processes)
            if key is None:
                continue
            first = seen.get((pid, start), {}).get("first", now)
            seen[pid, start] = {"group": key, "cpu": cpu, "first": first, "last": now}
        if stop.exists():
            break
        time.sleep(1.0)
    Path(record).write_text("\n".join(json.dumps(entry) for entry in seen.values()) + "\n")


def report(record):
    entries = [json.loads(line) for line in Path(record).read_text().splitlines() if line.strip()]
    if not entries:
        raise SystemExit(f"error: {record} holds no process")
    start = min(entry["first"] for entry in entries)
    cpu, span = defaultdict(float), {}
    total = 0.0
    for entry in entries:
        total += entry["cpu"]
        key = tuple(entry["group"])
        cpu[key] += entry["cpu"]
        first, last = span.get(key, (entry["first"], entry["last"]))
        span[key] = (min(first, entry["first"]), max(last, entry["last"]))
    print(f"CPU by bench (sampled): {total / 60:.1f} CPU-min over {len(entries)} processes")
    print(f"{'configuration':14s} {'bench':36s} {'corner':14s} {'CPU-min':>8s} {'from':>6s} {'to':>6s}")
    for key in sorted(cpu, key=lambda key: -cpu[key]):
        first, last = span[key]
        print(f"{key[0]:14s} {key[1]:36s} {key[2]:14s} {cpu[key] / 60:8.2f} {(first - start) / 60:6.1f} "
              f"{(last - start) / 60:6.1f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["sample"] and len(sys.argv) == 4:
        sample(sys.argv[2], sys.argv[3])
    elif sys.argv[1:2] == ["report"] and len(sys.argv) == 3:
        report(sys.argv[2])
    else:
        raise SystemExit(__doc__)
