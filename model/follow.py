#!/usr/bin/env python3
# ================================================================
# follow.py  a signoff sim run with its bench's log shown as it grows
# ================================================================
"""usage: follow.py LOG -- COMMAND...

signoff writes a command bench's output to the run's command.log, and
prints the figures only when the bench ends. This runs COMMAND, shows
each line of LOG as the bench writes it, and then what COMMAND printed,
and exits with COMMAND's status. LOG is removed first, so that a line of
an earlier run is never shown as this run's."""

import subprocess
import sys
import tempfile
import time
from pathlib import Path

POLL = 0.5          # seconds between looks at the log


def follow(log, command):
    log = Path(log)
    log.unlink(missing_ok=True)
    printed = tempfile.TemporaryFile("w+")
    process = subprocess.Popen(command, stdout=printed, stderr=subprocess.STDOUT, text=True)
    handle, partial = None, ""
    while True:
        done = process.poll() is not None
        if handle is None and log.exists():
            handle = open(log, errors="replace")
        if handle is not None:
            partial += handle.read()
            *lines, partial = partial.split("\n")
            for line in lines:
                print(line, flush=True)
        if done:
            break
        time.sleep(POLL)
    if partial:
        print(partial, flush=True)
    if handle is None:
        print(f"follow: {log} was never written", flush=True)
    printed.seek(0)
    print(printed.read(), end="", flush=True)
    return process.returncode


def main():
    if len(sys.argv) < 4 or sys.argv[2] != "--":
        sys.exit(__doc__.splitlines()[0])
    sys.exit(follow(sys.argv[1], sys.argv[3:]))


if __name__ == "__main__":
    main()
