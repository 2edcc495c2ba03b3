"""Command of the comparator bench: the whole deck at a corner and the sample form in a mismatch sample."""

import os
import sys

# Keep numpy to one thread: its default pool costs more CPU than the whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from kokon_tune.benches import BENCHES, reader  # noqa: E402

DECKS = {True: "benches/comparator.sp", False: "benches/comparator_sample.sp"}

if __name__ == "__main__":
    sys.exit(reader.command(sys.argv, BENCHES["comparator"], DECKS))
