import datetime
import subprocess
from pathlib import Path

from pumice.spice import ROOT

DATASHEET = ROOT / "doc" / "datasheet.md"


def replace_section(text, name, lines):
    """text with the lines between its BEGIN and END markers of this name replaced."""
    begin, end = f"<!-- BEGIN {name} -->", f"<!-- END {name} -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"the file needs one {begin} line before one {end} line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + "\n".join(lines) + "\n" + end + tail


def stamp(path):
    """Commit and date of the checkout that starts the run, written before the run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=ROOT)
    if commit.returncode != 0:
        raise RuntimeError("git gives no commit for the run")
    name = commit.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")
    Path(path).write_text(f"{name}\n{datetime.date.today().isoformat()}\n")
