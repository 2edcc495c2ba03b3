"""Reading a bench's log, the post script that prints its figures, and the command that runs a bench's decks."""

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


def command(argv, bench, decks):
    """Run the deck of this run's form on signoff's header and netlist, and print the bench's figures.

    `decks` maps a form's flag to its deck: True for a corner, False for a
    mismatch sample, which signoff marks by a seed in SIGNOFF_SEED. Exits 1 on
    a failed run or a bad log and 2 on bad use.
    """
    from .. import spice

    script = Path(argv[0]).name
    if len(argv) != 1:
        print(f"usage: {script}, with signoff's SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_SEED",
              file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED")
               if name not in os.environ]
    if missing:
        print(f"{script}: {', '.join(missing)} not set, so this is no signoff run", file=sys.stderr)
        return 2
    corner = not os.environ["SIGNOFF_SEED"].strip()
    deck = Path(decks[corner])
    try:
        title, body = deck.read_text().split("\n", 1)
        included = "".join(f'.include "{Path(os.environ[name]).resolve()}"\n'
                           for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        names = bench.names if corner else bench.sample_names
        found = spice.run(f"{title}\n{included}{body}", Path(os.environ["SIGNOFF_DIR"]) / "ngspice", names)
        values = bench.figures(found) if corner else bench.sample_figures(found)
    except (OSError, ValueError, spice.SimulationError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
