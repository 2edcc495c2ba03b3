"""Post script of the linearity bench: reads the deck's log and prints the bench's figures."""

import os
import sys
from pathlib import Path

# Keep numpy to one thread: its default pool costs more CPU than the whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from kokon_tune.linearity import WeightError, figures, read_weights  # noqa: E402


def main(argv):
    if len(argv) > 2:
        print("usage: linearity.py [LOG]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        log = Path(argv[1])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("linearity.py: SIGNOFF_DIR is not set and no log was given", file=sys.stderr)
            return 2
        log = Path(folder) / "run.log"
    try:
        values = figures(read_weights(log.read_text()))
    except OSError as error:
        print(f"linearity.py: {log}: cannot be read: {error.strerror}", file=sys.stderr)
        return 1
    except (WeightError, ValueError) as error:
        print(f"linearity.py: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
