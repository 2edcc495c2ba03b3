"""Command line of kokon-tune."""

import argparse
import sys

from .layout.rule import LayoutRuleError
from .sizing import SizingError


def _build(arguments):
    from . import netlist

    for cell in arguments.cell or netlist.CELLS:
        path = netlist.write(cell, arguments.sizing, f"{arguments.cells}/{cell}.spice")
        print(f"wrote {path}")
    return 0


def _check_layout(arguments):
    from .layout import rule

    problems = rule.check(arguments.gds, arguments.sizing)
    for problem in problems:
        print(f"FAIL {problem}")
    if problems:
        print(f"layout rule: {len(problems)} problems in {arguments.gds}")
        return 1
    print(f"layout rule: pass on {arguments.gds}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kokon-tune")
    parser.add_argument("--sizing", default="design/cdc.toml")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="render cell netlists from the sizing file")
    build.add_argument("--cell", action="append")
    build.add_argument("--cells", default="cells")
    build.set_defaults(run=_build)

    check = commands.add_parser("check-layout", help="run the array layout rule on a GDS")
    check.add_argument("gds")
    check.set_defaults(run=_check_layout)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments)
    except (SizingError, LayoutRuleError) as error:
        print(f"kokon-tune: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
