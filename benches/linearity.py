"""Post script of the linearity bench: reads the deck's log and prints the bench's figures."""

import os
import sys

# Keep numpy to one thread: its default pool costs more CPU than the whole script.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from kokon_tune import linearity, post  # noqa: E402

if __name__ == "__main__":
    sys.exit(post.main(sys.argv, linearity.read_weights, linearity.figures, (linearity.WeightError,)))
