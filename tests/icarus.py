import shutil
import subprocess

import pytest


def build(folder, top, sources, checked):
    """An Icarus image of `top` from `sources`, and the vvp that runs it; fails where Icarus is missing."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail(f"iverilog and vvp (Icarus Verilog) must be on PATH to check {checked}")
    image = folder / f"{top}.vvp"
    subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(image),
                    *[str(source) for source in sources]], check=True, capture_output=True, text=True)
    return vvp, image
