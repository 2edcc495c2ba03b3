"""Reading a bench's log, and the post script that prints its figures."""

import math
import os
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(ValueError):
    pass


def read_values(text, names):
    """The named values that a deck printed; a missing, repeated-unequal or garbled value fails."""
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match is None or match[1] not in wanted:
            continue
        try:
            number = float(match[2])
        except ValueError:
            raise BenchError(f"garbled value line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{match[1]} is not finite: {line.strip()!r}")
        if values.get(match[1], number) != number:
            raise BenchError(f"{match[1]} printed twice with different values")
        values[match[1]] = number
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


def main(argv, bench):
    """Print the bench's figures from its log as name = value lines; exit 1 on a bad log and 2 on bad use."""
    script = Path(argv[0]).name
    if len(argv) > 2:
        print(f"usage: {script} [LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        log = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print(f"{script}: SIGNOFF_DIR is not set and no log was given", file=sys.stderr)
            return 2
        log = Path(folder) / "run.log"
    try:
        values = bench.figures(bench.read(log.read_text()))
    except OSError as error:
        print(f"{script}: {log}: cannot be read: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"{script}: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
