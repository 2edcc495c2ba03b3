"""Post script of the drivers bench: reads the deck's log and prints the bench's figures."""

import sys

from kokon_tune import driver_bench, post

if __name__ == "__main__":
    sys.exit(post.main(sys.argv, driver_bench.read, driver_bench.figures, (driver_bench.BenchError,)))
