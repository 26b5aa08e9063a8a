import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import calibration as cal  # noqa: E402
from tests.icarus import build  # noqa: E402


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("gain_trim"), "tb_gain_trim",
                 [ROOT / "rtl/calibration_pkg.sv", ROOT / "tests/cases/tb_gain_trim.sv", ROOT / "rtl/gain_trim.sv"],
                 "rtl/gain_trim.sv")


def run_rtl(testbench, folder, vectors):
    vvp, image = testbench
    path = folder / "vectors.txt"
    path.write_text("".join(f"{value} {lo} {mid} {hi}\n" for value, lo, mid, hi in vectors))
    result = subprocess.run([vvp, "-n", str(image), f"+vectors={path}"], check=True, capture_output=True, text=True)
    found = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("code ")]
    return [(int(code), int(cycles)) for code, cycles in found]


def vector_set():
    # hand cases: straight, both curvatures above and below the middle, floor, ceiling, held offsets
    vectors = [(cal.word(13.2), 770, 844, 918), (cal.word(13.2), 696, 844, 992), (cal.word(13.2), 807, 844, 881),
               (cal.word(13.9), 770, 840, 918), (cal.word(12.5), 770, 840, 918),
               (cal.word(13.9), 770, 848, 918), (cal.word(12.5), 770, 848, 918),
               (cal.word(8.0), 212, 512, 812), (cal.word(16.0), 1000, 1024, 1048),
               ((848 + 200) << 10, 770, 848, 918), ((848 - 200) << 10, 770, 848, 918),
               ((900 + 111) << 10, 770, 900, 918), (cal.word(10.0), 700, 640, 600)]
    # tap counts of rings from half to twice the plan's gain, with a curve, at targets across the control range
    draw = random.Random(11)
    for _ in range(300):
        mid = draw.randint(400, 1100)
        half = draw.randint(max(mid // 20, 2), mid // 3)
        curve = draw.randint(-half // 6, half // 6)
        lo, hi = mid - half + curve, mid + half + curve
        target = mid + draw.uniform(-1.6, 1.6) * half
        value = min(max(int(target * 1024), cal.WORD_MIN), cal.WORD_MAX)
        vectors.append((value, lo, mid, hi))
    return vectors


def test_rtl_matches_reference(testbench, tmp_path):
    vectors = vector_set()
    rtl = run_rtl(testbench, tmp_path, vectors)
    assert len(rtl) == len(vectors)
    mismatch = [(vector, got, cal.gain_trim(*vector)) for vector, (got, _) in zip(vectors, rtl)
                if got != cal.gain_trim(*vector)]
    assert not mismatch, f"{len(mismatch)} codes differ, first {mismatch[0]} (vector, rtl, python)"
    assert max(cycles for _, cycles in rtl) <= 34


def test_vectors_reach_every_code(tmp_path):
    codes = {cal.gain_trim(*vector) for vector in vector_set()}
    assert codes == set(range(cal.TRIM_MAX + 1))


def test_a_truncated_vector_file_stops_the_run(testbench, tmp_path):
    vectors = vector_set()[:5]
    rtl = run_rtl(testbench, tmp_path, vectors)
    path = tmp_path / "vectors.txt"
    path.write_text("".join(f"{v} {lo} {mid} {hi}\n" for v, lo, mid, hi in vectors) + "865075 770\n")
    vvp, image = testbench
    result = subprocess.run([vvp, "-n", str(image), f"+vectors={path}"], check=True, capture_output=True, text=True)
    assert len([line for line in result.stdout.splitlines() if line.startswith("code ")]) == len(rtl) == 5
