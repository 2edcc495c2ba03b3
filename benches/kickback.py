"""Post script of the kickback bench: reads the deck's log and prints the bench's figures."""

import os
import sys

# Keep numpy to one thread: its default pool costs more CPU than the whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from kokon_tune.benches import BENCHES, reader  # noqa: E402

if __name__ == "__main__":
    sys.exit(reader.main(sys.argv, BENCHES["kickback"]))
