"""Run a command and print the progress lines that its ngspice logs gain meanwhile."""

import argparse
import glob
import os
import re
import subprocess
import sys
import time
from pathlib import Path


class Follower:
    def __init__(self, pattern, match, since):
        self.pattern = pattern
        self.match = re.compile(match)
        self.since = since
        self.offsets = {}

    def new_lines(self):
        """Whole lines that the logs gained since the last call and that match, each named by its run's folder."""
        found = []
        for path in sorted(glob.glob(self.pattern)):
            # a log left by an earlier run is not followed
            if os.path.getmtime(path) < self.since:
                continue
            with open(path, "rb") as stream:
                stream.seek(self.offsets.get(path, 0))
                text = stream.read()
            complete = text[: text.rfind(b"\n") + 1]
            self.offsets[path] = self.offsets.get(path, 0) + len(complete)
            for line in complete.decode(errors="replace").splitlines():
                if self.match.search(line):
                    found.append(f"{Path(path).parent.name}: {line.strip()}")
        return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a command and print the progress lines of its ngspice logs")
    parser.add_argument("--match", default=r"^simulated ", help="regular expression of a progress line")
    parser.add_argument("--every", type=float, default=5, help="seconds between looks at the logs")
    parser.add_argument("logs", help="glob of the logs to follow")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    if not arguments.command:
        parser.error("no command given")

    follower = Follower(arguments.logs, arguments.match, time.time())
    process = subprocess.Popen(arguments.command)
    try:
        while True:
            try:
                process.wait(arguments.every)
                finished = True
            except subprocess.TimeoutExpired:
                finished = False
            for line in follower.new_lines():
                print(line, flush=True)
            if finished:
                return process.returncode
    except KeyboardInterrupt:
        process.wait()
        return 130


if __name__ == "__main__":
    sys.exit(main())
