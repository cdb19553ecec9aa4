"""A plain bench deck run on the drawn rectifier, with the n-well junctions that its extraction leaves out.

Sign-off hands a deck the extracted rectifier as it is, and a deck cannot reach inside
that subcircuit. As a command bench, this runs the deck itself: it adds the layout's well
list to the netlist that sign-off gives ($SIGNOFF_NETLIST), includes the corner's header,
moves the wells' sidewall linearization before the first analysis, runs ngspice, prints
what the deck prints and then runs the deck's post script, if any.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from measure.rectifier_bench import (WELLS, BenchError, check_sidewall_fix, sidewall_lines, simulate, well_lines,
                                     with_wells)

ROOT = Path(__file__).resolve().parents[1]
ANALYSIS = re.compile(r"^\s*(tran|op|dc|ac|noise)\b", re.IGNORECASE)


def rectifier_paths(deck):
    """Instance paths of every rectifier in the deck, directly or inside smidgen_wake."""
    paths = []
    for line in deck.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "x" or "=" in words[-1]:
            continue
        model = words[-1].lower()
        if model == "rectifier":
            paths.append(words[0].lower())
        elif model == "smidgen_wake":
            paths.append(f"{words[0].lower()}.xrectifier")
    if not paths:
        raise BenchError("the deck instantiates no rectifier, so it has no wells to add")
    return paths


def included(line):
    """An .include of a project file, made absolute, since the run sits in its own folder."""
    match = re.match(r"^\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
    if not match or os.path.isabs(match[1]):
        return line
    return f".include {ROOT / match[1]}"


def patched_deck(deck, header, netlist, wells):
    """Deck text with the header, the netlist with its wells and the sidewall fix."""
    lines = deck.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the deck has no title line")
    fix = sidewall_lines(wells, rectifier_paths(deck))
    body, inside, fixed = [], False, False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        if inside and not fixed and ANALYSIS.match(line):
            body += fix
            fixed = True
        body.append(included(line))
    if not fixed:
        raise BenchError("the deck's control block runs no analysis to put the sidewall fix before")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(deck_path, folder, header, netlist, well_list, post=None):
    wells = well_lines(well_list)
    folder.mkdir(parents=True, exist_ok=True)
    patched = folder / "cells_wells.spice"
    patched.write_text(with_wells(netlist, wells))
    deck = Path(deck_path).read_text()
    simulate(folder, patched_deck(deck, header, patched, wells))
    log = (folder / "run.log").read_text(errors="replace")
    check_sidewall_fix(log)
    printed = [line for line in log.splitlines() if re.match(r"^\s*[A-Za-z]\w*\s*=\s*\S+\s*$", line)]
    if post:
        result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, capture_output=True, text=True,
                                env=os.environ | {"SIGNOFF_DIR": str(folder)})
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            raise BenchError(f"post script exited {result.returncode}: {post}")
        printed += [line for line in result.stdout.splitlines() if line.strip()]
    return printed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--post", help="shell command run in the project's root after the deck, with SIGNOFF_DIR set")
    parser.add_argument("--wells", default=str(WELLS), help="well list written by layout/rectifier.py")
    args = parser.parse_args(argv)
    try:
        printed = run(args.deck, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], args.wells, args.post)
    except KeyError as error:
        print(f"drawn_deck: {error} is not set; run it from signoff", file=sys.stderr)
        return 2
    except BenchError as error:
        print(f"drawn_deck: {error}", file=sys.stderr)
        return 1
    print("\n".join(printed))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
