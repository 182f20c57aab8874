#!/usr/bin/env python3
"""Run the kit's full KLayout DRC deck, front-end rules on, and fail on any marker."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A.lydrc"
TIMEOUT = 900


class DeckError(RuntimeError):
    """The deck could not be prepared or its run could not be read."""


def switch_on(text):
    """The deck with FEOL true and one thread; each edit must hit exactly one line.

    The deck's licon.7, a tap's enclosure of its licon, also flags every 0.19 by 2.0 um licon of a
    poly resistor, which licon.1b/c require, so those are taken out of it as licon.1 takes them out."""
    edits = [
        (r"^FEOL\s*=\s*false\b", "FEOL    = true"),
        (r"^threads\(\d+\)", "threads(1)"),
        (r"^licon\.not_interacting\(opposite1\)\.output\(\"licon\.7\"",
         'licon.not(poly.interacting(poly_rs).and(rpm)).not_interacting(opposite1).output("licon.7"'),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise DeckError(f"{DECK.name}: {count} lines match {pattern!r}, expected one")
    return text


def markers(report):
    """Rule name and marker count of every category that has markers."""
    if not report.is_file():
        raise DeckError(f"{report}: no report")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DeckError(f"{report}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise DeckError(f"{report}: not a KLayout report database")
    counts = {}
    for item in items.findall("item"):
        category = (item.findtext("category") or "?").strip("'")
        counts[category] = counts.get(category, 0) + 1
    return counts


def run(gds, report):
    if not gds.is_file():
        raise DeckError(f"{gds}: no layout")
    if not DECK.is_file():
        raise DeckError(f"{DECK}: no deck")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)

    # the kit's file sets FEOL false in its text, so the run needs an edited copy
    with tempfile.TemporaryDirectory(prefix="frontend_drc_") as work:
        deck = pathlib.Path(work) / DECK.name
        deck.write_text(switch_on(DECK.read_text()))
        command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds.resolve()}", "-rd", f"report={report.resolve()}"]
        try:
            proc = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, cwd=work)
        except subprocess.TimeoutExpired:
            raise DeckError(f"klayout ran past {TIMEOUT} s") from None
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise DeckError(f"klayout exited {proc.returncode}:\n{log[-2000:]}")
    if "FEOL section" not in log:
        raise DeckError("the deck's log shows no FEOL section")
    return markers(report)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Front-end DRC of one GDS with the kit's KLayout deck")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("--report", type=pathlib.Path, help="default: build/frontend_drc/CELL.lyrdb")
    args = parser.parse_args(argv)
    report = args.report or pathlib.Path("build/frontend_drc") / (args.gds.stem + ".lyrdb")

    try:
        counts = run(args.gds, report)
    except DeckError as error:
        print(f"frontend_drc: {error}", file=sys.stderr)
        return 1

    for rule, count in sorted(counts.items()):
        print(f"{rule}: {count}")
    total = sum(counts.values())
    print(f"front-end DRC of {args.gds}: {total} markers, report in {report}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
