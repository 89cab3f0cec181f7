"""Command line: snopix build, snopix check, snopix size."""

import argparse
import sys
from pathlib import Path

from .describe import DescriptionError


def command_build(arguments):
    from .build import build_file

    failed = 0
    for path in arguments.descriptions:
        try:
            result = build_file(path, arguments.out)
        except DescriptionError as error:
            print(f"refused {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"built {', '.join(result.cells)} from {path}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snopix")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw cells from their descriptions")
    build.add_argument("descriptions", nargs="+", type=Path)
    build.add_argument("--out", type=Path, default=Path("build"))
    build.set_defaults(run=command_build)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
