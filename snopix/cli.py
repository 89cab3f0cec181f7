"""Command line: snopix build, snopix check, snopix extract, snopix size."""

import argparse
import sys
from pathlib import Path

from . import missing
from .describe import DescriptionError


@missing.one_line("snopix build")
def command_build(arguments):
    from .build import build_file

    missing.kit()
    missing.files(arguments.descriptions)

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


@missing.one_line("snopix check")
def command_check(arguments):
    from .layout_check import run

    missing.kit()
    missing.folder(arguments.cells)
    missing.files(arguments.gds)
    return run(arguments.gds, arguments.cells)


@missing.one_line("snopix extract")
def command_extract(arguments):
    from .extract import ExtractError, estimate, table

    missing.kit()
    try:
        report = estimate(arguments.gds, arguments.net, arguments.magic)
    except ExtractError as error:
        print(f"snopix extract: {error}", file=sys.stderr)
        return 1
    print(table(report))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="snopix")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw cells from their descriptions")
    build.add_argument("descriptions", nargs="+", type=Path)
    build.add_argument("--out", type=Path, default=Path("build"))
    build.set_defaults(run=command_build)
    check = commands.add_parser("check", help="check built GDS files against the library's layout rules")
    check.add_argument("--cells", type=Path, default=Path("cells"), help="folder of the cell descriptions")
    check.add_argument("gds", nargs="+", type=Path)
    check.set_defaults(run=command_check)
    extract = commands.add_parser("extract", help="estimate the capacitance and resistance of a layout's nets")
    extract.add_argument("gds", type=Path)
    extract.add_argument("--net", help="report this net only")
    extract.add_argument("--magic", type=Path, help="Magic extraction file (default: the kit's)")
    extract.set_defaults(run=command_extract)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
