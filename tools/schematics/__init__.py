import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / 'cells'


def drawn_by(script):
    path = Path(script).resolve().relative_to(ROOT).as_posix()
    return f'Drawn by {path}; edit the script and rerun make schematics'


def output_folder(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else CELLS
    folder.mkdir(parents=True, exist_ok=True)
    return folder
