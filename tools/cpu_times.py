"""Processor and wall time of each bench run of a signoff run, for the CPU page.

Usage: python3 tools/cpu_times.py build/signoff/coorec

For every run folder under spec/BENCH/RUN it prints the wall time from the first to the last
file written there, and the ngspice processor time that the command benches record in
cpu_seconds.txt (one "name seconds" line a run). Deck benches that signoff runs itself write no
such record, and their processor time is printed as "-".
"""

import sys
from pathlib import Path

RECORD = "cpu_seconds.txt"


def processor_seconds(path):
    total = 0.0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            total += float(fields[1])
        except ValueError:
            raise SystemExit(f"{path}:{number}: expected 'name seconds': {line.strip()!r}")
    return total


def folder_times(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not times:
        raise SystemExit(f"{folder}: an empty run folder")
    record = folder / RECORD
    cpu = processor_seconds(record) if record.is_file() else None
    return min(times), max(times), cpu


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    spec = Path(argv[1]) / "spec"
    folders = sorted(path for path in spec.glob("*/*") if path.is_dir())
    if not folders:
        raise SystemExit(f"{spec}: no run folders")
    rows = [(folder.relative_to(spec), *folder_times(folder)) for folder in folders]
    first = min(row[1] for row in rows)
    last = max(row[2] for row in rows)
    total_cpu = 0.0
    print(f"{'run':48s} {'wall min':>9s} {'cpu min':>8s}")
    for name, start, end, cpu in rows:
        total_cpu += cpu or 0.0
        shown = "-" if cpu is None else f"{cpu / 60:8.1f}"
        print(f"{str(name):48s} {(end - start) / 60:9.1f} {shown:>8s}")
    print(f"spec check from first to last file: {(last - first) / 60:.1f} min")
    print(f"recorded ngspice processor time: {total_cpu / 60:.1f} min")


if __name__ == "__main__":
    main(sys.argv)
