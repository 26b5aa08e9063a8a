import datetime
import re
import subprocess
from pathlib import Path

from pumice.spice import ROOT

DATASHEET = ROOT / "doc" / "datasheet.md"


def markers(name):
    return f"<!-- BEGIN {name} -->", f"<!-- END {name} -->"


def replace_between(text, body, begin, end):
    """text with everything between the two marker lines replaced by body; the rest is kept as it was."""
    starts = [match.start() for match in re.finditer(re.escape(begin), text)]
    ends = [match.start() for match in re.finditer(re.escape(end), text)]
    if len(starts) != 1 or len(ends) != 1:
        raise ValueError(f"expected one {begin} and one {end}, found {len(starts)} and {len(ends)}")
    first = starts[0] + len(begin)
    if ends[0] < first:
        raise ValueError(f"{end} comes before {begin}")
    newline = "\r\n" if text[first:first + 2] == "\r\n" else "\n"
    return text[:first] + newline + body.replace("\n", newline) + newline + text[ends[0]:]


def write_section(path, name, body):
    """Replaces the named generated section of a file, keeping every other byte."""
    path = Path(path)
    text = path.read_bytes().decode("utf-8")
    path.write_bytes(replace_between(text, body, *markers(name)).encode("utf-8"))


def head_commit():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True).stdout.strip()
    return commit + (" with uncommitted changes" if changed else "")


def stamp(path):
    """Commit and date of the checkout that starts a long run, written before it."""
    Path(path).write_text(f"{head_commit()}\n{datetime.date.today().isoformat()}\n")
