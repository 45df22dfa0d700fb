#!/usr/bin/env python3
"""CPU of one run of each bench at each corner, each bench simulated alone (make bench-cpu, outside CI).

signoff reports only the time of a whole check, so each bench runs here through `signoff sim` at one
corner without mismatch samples, and its CPU is the user and system time of that command and every
simulation under it, as the kernel reports it for the finished child.
"""
import argparse
import os
import subprocess
import sys
import threading
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")


class CpuError(Exception):
    pass


def benches(config):
    """(name, corners) of each [[bench]] of a configuration; a bench that no corner bears on runs once at tt."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CpuError(f"{config}: {error}")
    found = []
    for entry in data.get("bench", []):
        if "name" not in entry:
            raise CpuError(f"{config}: a [[bench]] has no name")
        found.append((entry["name"], ("tt",) if "no_corners" in entry else CORNERS))
    if not found:
        raise CpuError(f"{config}: no [[bench]] entries")
    return found


def run_alone(command, log):
    """Exit code and CPU seconds of a command and of every process that it waited for."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def measure_all(config, jobs, folder, selected=None):
    """{(bench, corner): (exit code, CPU seconds)} for every run, jobs at a time."""
    runs = [(bench, corner) for bench, corners in benches(config) for corner in corners
            if not selected or bench in selected]
    if selected and not runs:
        raise CpuError(f"{config}: none of {', '.join(selected)} is a bench")
    results = {}
    lock = threading.Lock()
    pending = list(runs)

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                bench, corner = pending.pop(0)
            out = os.path.join(folder, f"{bench}.{corner}")
            command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out]
            outcome = run_alone(command, os.path.join(folder, f"{bench}.{corner}.log"))
            with lock:
                results[bench, corner] = outcome

    os.makedirs(folder, exist_ok=True)
    threads = [threading.Thread(target=worker) for _ in range(max(1, jobs))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def table(results):
    """Markdown table of CPU seconds by bench and corner, with each column's sum; a failed run is marked."""
    names = list(dict.fromkeys(bench for bench, _ in results))
    lines = ["| bench | " + " | ".join(CORNERS) + " |", "|---|" + "---:|" * len(CORNERS)]
    sums = dict.fromkeys(CORNERS, 0.0)
    for bench in names:
        cells = []
        for corner in CORNERS:
            if (bench, corner) not in results:
                cells.append("")
                continue
            code, seconds = results[bench, corner]
            sums[corner] += seconds
            cells.append(f"{seconds:.0f}" if code == 0 else f"{seconds:.0f} (exit {code})")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append("| sum | " + " | ".join(f"{sums[corner]:.0f}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="tools/bench_cpu.py")
    parser.add_argument("config")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=os.path.join("build", "bench-cpu"))
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv[1:])
    try:
        results = measure_all(args.config, args.jobs, args.out, args.bench)
    except CpuError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    text = table(results)
    with open(os.path.join(args.out, "table.md"), "w") as handle:
        handle.write(text + "\n")
    print(text)
    failed = sorted(f"{bench} at {corner}" for (bench, corner), (code, _) in results.items() if code != 0)
    if failed:
        print(f"bench_cpu: these runs failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
