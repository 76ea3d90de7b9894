#!/usr/bin/env python3
"""Wall time of each bench of a signoff run, from the times its run folders were started and finished."""
import argparse
import sys
from pathlib import Path

# signoff writes the command line of a run as it starts it and the log as the run ends
PAIRS = (("run.log.cmd", "run.log"), ("command.log.cmd", "command.log"))


def run_seconds(folder):
    for start, end in PAIRS:
        if (folder / start).is_file():
            if not (folder / end).is_file():
                raise ValueError(f"{folder} has {start} but no {end}")
            seconds = (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
            if seconds < 0:
                raise ValueError(f"{folder / end} is older than {folder / start}")
            return seconds
    return None


def bench_times(spec):
    """Runs, longest run and summed run time of each bench folder under spec/."""
    if not spec.is_dir():
        raise ValueError(f"no run folder {spec}")
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [seconds for folder in sorted(bench.iterdir()) if folder.is_dir()
                if (seconds := run_seconds(folder)) is not None]
        if not runs:
            raise ValueError(f"bench folder {bench} holds no finished run")
        times[bench.name] = (len(runs), max(runs), sum(runs))
    if not times:
        raise ValueError(f"{spec} holds no bench")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=Path, help="a run's spec folder, e.g. build/signoff/rxfe/spec")
    args = parser.parse_args(argv)
    times = bench_times(args.spec)
    print(f"{'bench':<16} {'runs':>5} {'longest s':>10} {'sum s':>8}")
    for name, (runs, longest, total) in sorted(times.items(), key=lambda item: -item[1][2]):
        print(f"{name:<16} {runs:>5} {longest:>10.0f} {total:>8.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        sys.exit(1)
