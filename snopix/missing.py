"""A missing kit, tool or input file, which ends a command with one line on stderr."""

import functools
import shutil
import sys
from pathlib import Path

from . import tech


class Missing(RuntimeError):
    """A tool or input that is not there; the message names it and the reason."""


def kit():
    tech.kit_root()


def tool(name):
    if shutil.which(name) is None:
        raise Missing(f"{name} is not on PATH")


def files(paths):
    for path in paths:
        if not Path(path).is_file():
            raise Missing(f"{path}: no such file")


def folder(path):
    if not Path(path).is_dir():
        raise Missing(f"{path}: no such folder")


def one_line(program):
    """Run a command; a missing kit, tool or file prints '<program>: <reason>' and returns 1."""

    def wrap(command):
        @functools.wraps(command)
        def run(*arguments, **keywords):
            try:
                return command(*arguments, **keywords)
            except (tech.TechError, Missing) as error:
                print(f"{program}: {error}", file=sys.stderr)
                return 1

        return run

    return wrap
