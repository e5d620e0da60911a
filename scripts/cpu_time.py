#!/usr/bin/env python3
"""Runs a command and prints the processor time of it and of every process that it waited for."""
import argparse
import resource
import subprocess
import sys
import time


def children_seconds():
    """User and system time of every finished child and of the children that each waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--name", required=True, help="what the command is, for the printed line")
    parser.add_argument("--limit-minutes", type=float, required=True, help="processor minutes allowed")
    parser.add_argument("--pending", nargs=2, metavar=("FILE", "KEY"),
                        help="an open item whose line in FILE leaves an overrun printed but not failed")
    parser.add_argument("command", nargs="+")
    args = parser.parse_args(argv)
    if not args.limit_minutes > 0:
        parser.error("--limit-minutes must be positive")
    return args


def main(argv=None):
    args = arguments(argv)
    start, before = time.monotonic(), children_seconds()
    try:
        status = subprocess.run(args.command).returncode
    except OSError as error:
        print(f"error: {args.command[0]} can't run: {error}", file=sys.stderr)
        return 1
    cpu = children_seconds() - before
    wall = time.monotonic() - start

    # Printed even when the command failed, so that a slow failure shows its cost
    print(f"{args.name}: {cpu / 60:.1f} processor minutes ({cpu:.0f} s of user and system time), "
          f"{wall / 60:.1f} minutes of wall time, limit {args.limit_minutes:g} processor minutes")
    if status:
        return status
    if cpu > 60 * args.limit_minutes:
        try:
            still_open = bool(args.pending) and is_open(*args.pending)
        except OSError as error:
            print(f"error: the pending list can't be read: {error}", file=sys.stderr)
            return 1
        if still_open:
            print(f"{args.name} is over its limit, open in {args.pending[0]} as {args.pending[1]}")
            return 0
        print(f"error: {args.name} took {cpu / 60:.1f} processor minutes against {args.limit_minutes:g}", file=sys.stderr)
        return 1
    return 0


def is_open(path, key):
    """Whether the pending list holds a line for the key; a missing list fails."""
    with open(path) as pending:
        return any(line.split(maxsplit=1)[:1] == [key] for line in pending if not line.lstrip().startswith("#"))


if __name__ == "__main__":
    sys.exit(main())
