#!/usr/bin/env python3
"""Stand-in bench: runs a bench deck at the corner that signoff gives, with the derived photodiode
card in place of the kit's diode corner library.

Used as a signoff command bench (cell = ...). Prints the deck's "name = number" lines, and exits
non-zero when the header, the deck or the simulation is not usable.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CARD = Path("build/models/dantenna_no_breakdown.lib")
KIT_SPICEINIT = Path("libs.tech/ngspice/.spiceinit")

DIODE_LIBRARY = re.compile(r"^\s*\.lib\s+\S*cornerDIO\.lib\b", re.IGNORECASE)
OWN_MODELS = re.compile(r"^\s*\.(lib|include|inc)\b", re.IGNORECASE)
END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

# lines of an ngspice log that void a run; warnings and notes of convergence aids are not among them
FAILURES = re.compile(
    r"\berror\b|timestep too small|aborted|singular matrix|iteration limit|\bfailed\b"
    r"|no such vector|not found|unknown",
    re.IGNORECASE)
HARMLESS = re.compile(r"^\s*(warning|note)\b", re.IGNORECASE)


class StandinError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StandinError(f"${name} is not set; run this as a signoff command bench")
    return value


def read(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise StandinError(f"{what} {path}: {error.strerror or error}") from None


def header_with_card(text, card, source):
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if DIODE_LIBRARY.match(line)]
    if not found:
        raise StandinError(f"{source}: no cornerDIO.lib line to replace by the derived card")
    if len(found) > 1:
        where = ", ".join(str(number + 1) for number in found)
        raise StandinError(f"{source}: {len(found)} cornerDIO.lib lines (lines {where})")
    lines[found[0]] = f'.include "{card}"'
    return lines


def deck_parts(text, source):
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise StandinError(f"{source}: no title line")
    body = lines[1:]
    for number, line in enumerate(body, start=2):
        if OWN_MODELS.match(line):
            raise StandinError(f"{source}:{number}: the deck loads its own models or cells ({line.strip()})")
    ends = [number for number, line in enumerate(body) if END.match(line)]
    if not ends:
        raise StandinError(f"{source}: no .end line")
    return lines[0], body[:ends[-1] + 1]


def spiceinit(kit):
    text = read(kit / KIT_SPICEINIT, "the kit's .spiceinit")
    return text.rstrip("\n") + "\nset num_threads=1\nset numdgt=10\n"


def failures(log):
    return [line.strip() for line in log.splitlines()
            if FAILURES.search(line) and not HARMLESS.match(line)]


def figures(log):
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match is None:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            raise StandinError(f"ngspice printed {name} = {text}, which is not a number") from None
        if not math.isfinite(value):
            raise StandinError(f"ngspice printed {name} = {text}")
        found.append((name, text))
    return found


def run(arguments):
    header_path = environment("SIGNOFF_HEADER")
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR"))
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2"

    card = arguments.card.resolve()
    if not card.is_file():
        raise StandinError(f"derived card {arguments.card} is missing; make writes it")
    if not netlist.is_file():
        raise StandinError(f"netlist {netlist} is missing")

    header = header_with_card(read(header_path, "header"), card, header_path)
    title, body = deck_parts(read(arguments.deck, "deck"), arguments.deck)

    folder.mkdir(parents=True, exist_ok=True)
    deck = [title, *header, f'.include "{netlist}"', *body]
    (folder / "run.sp").write_text("\n".join(deck) + "\n", encoding="utf-8")
    (folder / ".spiceinit").write_text(spiceinit(kit), encoding="utf-8")

    simulator = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=simulator,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace")
    (folder / "run.log").write_text(result.stdout, encoding="utf-8")
    if result.returncode != 0:
        raise StandinError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    bad = failures(result.stdout)
    if bad:
        raise StandinError(f"ngspice: {bad[0]} (see {folder / 'run.log'})")

    printed = figures(result.stdout)
    messages = []
    if arguments.post:
        post = subprocess.run(arguments.post, shell=True, env=simulator, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace")
        (folder / "post.log").write_text(post.stdout, encoding="utf-8")
        if post.returncode != 0:
            raise StandinError(f"post command exited with {post.returncode}; see {folder / 'post.log'}")
        printed += figures(post.stdout)
        messages = [line for line in post.stdout.splitlines() if line.strip() and not FIGURE.match(line)]

    # a post script that withholds its figure says why, and that line goes out with the others
    for line in messages:
        print(line)
    if not printed and not messages:
        raise StandinError(f"the deck printed no figure; see {folder / 'run.log'}")
    for name, text in printed:
        print(f"{name} = {text}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/standin.py")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--card", type=Path, default=CARD)
    parser.add_argument("--post", help="command run in the project's root after the simulation")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except StandinError as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
