"""The common part of the benches' post scripts: find the log, read it, print the figures."""

import os
import sys
from pathlib import Path


def main(argv, reader, figures, errors):
    """Print `figures(reader(log text))` as name = value lines; exit 1 on a bad log and 2 on bad use."""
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
        values = figures(reader(log.read_text()))
    except OSError as error:
        print(f"{script}: {log}: cannot be read: {error.strerror}", file=sys.stderr)
        return 1
    except (*errors, ValueError) as error:
        print(f"{script}: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0
