"""Core time of a sign-off run: the sum of the times of every tool run in its folders.

Each run in a signoff folder leaves NAME.log.cmd when it starts and NAME.log as it goes,
so the run took from the first file's time to the second's. Every run is one thread.
"""

import os
import sys

from chemcap.measure import MeasureError


def run_seconds(folder):
    """(command file, seconds) of every run below folder."""
    runs = []
    for path, _, names in os.walk(folder):
        for name in sorted(names):
            if not name.endswith(".log.cmd"):
                continue
            command = os.path.join(path, name)
            log = command[:-len(".cmd")]
            if not os.path.isfile(log):
                raise MeasureError(f"{log} is missing, so the run of {command} never wrote its log")
            seconds = os.path.getmtime(log) - os.path.getmtime(command)
            if seconds < 0:
                raise MeasureError(f"{log} is older than {command}")
            runs.append((command, seconds))
    if not runs:
        raise MeasureError(f"{folder} holds no run")
    return runs


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m chemcap.core_time FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    total = 0.0
    try:
        for folder in argv[1:]:
            if not os.path.isdir(folder):
                raise MeasureError(f"cannot read {folder}")
            runs = run_seconds(folder)
            seconds = sum(seconds for _, seconds in runs)
            longest = max(runs, key=lambda run: run[1])
            print(f"{os.path.basename(os.path.normpath(folder))}: {seconds / 60:.1f} core-minutes in "
                  f"{len(runs)} runs, the longest {longest[1] / 60:.1f} min "
                  f"({os.path.relpath(longest[0], folder)})")
            total += seconds
    except MeasureError as error:
        print(f"chemcap.core_time: {error}", file=sys.stderr)
        return 1
    print(f"core time: {total / 60:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
