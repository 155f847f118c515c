# Decks of a command bench, run through ngspice
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class DeckError(Exception):
    """A deck that cannot be made from its bench."""


def replace_once(text, old, new, what):
    """text with old, which must occur exactly once, replaced by new."""
    if text.count(old) != 1:
        raise DeckError(f"{what}: {old!r} occurs {text.count(old)} times, expected once")
    return text.replace(old, new)


def deck_body(path):
    """A bench deck without its title line, its .end and its own includes of the cells."""
    lines = Path(path).read_text().split("\n")
    kept = []
    for line in lines[1:]:
        words = line.strip().lower().split()
        if words == [".end"] or (words[:1] == [".include"] and "cells/" in line):
            continue
        kept.append(line)
    return "\n".join(kept)


def simulate(folder, name, header, netlists, body, record):
    """Write one deck after the header and netlists, run ngspice on it, and fail on any error."""
    deck = Path(folder) / f"{name}.sp"
    includes = "\n".join(f".include {path}" for path in netlists)
    deck.write_text(f"* {name}\n{header}\n{includes}\n{body}\n.end\n")
    print(f"# running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failed = [line for line in log.split("\n")
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    records = [record] if isinstance(record, str) else list(record)
    missing = [path for path in records if not (Path(folder) / path).is_file()]
    if done.returncode or failed or missing:
        sys.exit(f"ngspice failed on {deck}: {failed[:2] or missing or done.returncode}")
