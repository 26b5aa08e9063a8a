import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import LATENCY, MODULUS, P_RESET, SEED, Mash111, frac_code, mash111  # noqa: E402
from tests.icarus import build  # noqa: E402

CYCLES = 4096

# (n_int, frac): N = 13.2, an integer ratio, a power-of-two fraction, the top of the range
CHANNELS = [
    (13, 13107),
    (8, 0),
    (10, 0x8000),
    (15, 0xFFFF),
]


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    return build(tmp_path_factory.mktemp("mash"), "tb_mash111",
                 [ROOT / "tests/cases/tb_mash111.sv", ROOT / "rtl/mash111.sv"], "rtl/mash111.sv")


def run_rtl(testbench, n_int, frac, cycles, change=None):
    vvp, image = testbench
    arguments = [f"+frac={frac}", f"+n_int={n_int}", f"+cycles={cycles}"]
    if change is not None:
        cycle, (n_int_next, frac_next) = change
        arguments += [f"+change={cycle}", f"+frac_next={frac_next}", f"+n_int_next={n_int_next}"]
    result = subprocess.run([vvp, "-n", str(image), *arguments], check=True, capture_output=True, text=True)
    reset, values = None, []
    for line in result.stdout.splitlines():
        word = line.split()
        if word[:1] == ["reset"]:
            reset = int(word[1])
        elif word[:1] == ["p"]:
            values.append(int(word[1]))
    return reset, values


# RTL AGAINST THE REFERENCE

@pytest.mark.parametrize("n_int, frac", CHANNELS)
def test_rtl_matches_reference(testbench, n_int, frac):
    reset, rtl = run_rtl(testbench, n_int, frac, CYCLES)
    assert reset == P_RESET
    assert len(rtl) == CYCLES
    reference = mash111(frac, CYCLES, n_int=n_int)
    mismatch = [k for k, (a, b) in enumerate(zip(rtl, reference)) if a != b]
    assert not mismatch, f"first mismatch at cycle {mismatch[0]}: rtl {rtl[mismatch[0]]}, python {reference[mismatch[0]]}"


# A FREQ write inside the fill, and one in steady running
@pytest.mark.parametrize("cycle, word", [(2, (14, 0x8000)), (40, (9, 0xFFFF))])
def test_rtl_follows_a_word_change(testbench, cycle, word):
    reset, rtl = run_rtl(testbench, 13, 13107, 400, change=(cycle, word))
    assert reset == P_RESET
    modulator = Mash111()
    reference = [modulator.step(frac, n_int) for n_int, frac in [(13, 13107)] * cycle + [word] * (400 - cycle)]
    mismatch = [k for k, (a, b) in enumerate(zip(rtl, reference)) if a != b]
    assert len(rtl) == 400 and not mismatch, \
        f"first mismatch at cycle {mismatch[0]}: rtl {rtl[mismatch[0]]}, python {reference[mismatch[0]]}"


def test_reference_p_is_n_int_plus_y():
    y = mash111(13107, 500)
    p = mash111(13107, 500, n_int=13)
    assert p == [13 + value for value in y]
    assert 5 <= min(p) and max(p) <= 19


# SEQUENCE PROPERTIES

@pytest.mark.parametrize("n_int, frac", CHANNELS)
def test_range_and_mean(n_int, frac):
    y = np.array(mash111(frac, 4 * MODULUS + LATENCY))
    assert y.min() >= -3 and y.max() <= 4
    assert not y[:LATENCY].any()

    # From the first word out of the pipeline, the running sum of y - frac/65536
    # is the first accumulator's residue plus the carry terms left over at the
    # end of the record, so it stays in (-2, 3) after every cycle, not only on average.
    y = y[LATENCY:]
    drift = np.cumsum(y) - frac / MODULUS * np.arange(1, len(y) + 1)
    assert drift.min() > -2 and drift.max() < 3


def test_pipeline_delays_the_plain_sequence():
    # The same modulator without pipeline registers, from the same reset state
    def plain(fracs):
        acc1, acc2, acc3, carry2_d, carry3_d, carry3_dd = SEED, 0, 0, 0, 0, 0
        for frac in fracs:
            carry1, acc1 = divmod(acc1 + frac, MODULUS)
            carry2, acc2 = divmod(acc2 + acc1, MODULUS)
            carry3, acc3 = divmod(acc3 + acc2, MODULUS)
            yield carry1 + carry2 - carry2_d + carry3 - 2 * carry3_d + carry3_dd
            carry2_d, carry3_dd, carry3_d = carry2, carry3_d, carry3

    fracs = [(13107 + 4099 * (k // 97)) % MODULUS for k in range(CYCLES)]
    modulator = Mash111()
    assert [modulator.step(frac) for frac in fracs] == [0] * LATENCY + list(plain(fracs))[:-LATENCY]

    # p takes n_int until the first word is through, then the whole word moves together
    words = [(13, 13107)] * 50 + [(14, 0x8000)] * 50
    modulator = Mash111()
    p = [modulator.step(frac, n_int) for n_int, frac in words]
    y = list(plain([frac for _, frac in words]))
    assert p[:LATENCY] == [13] * LATENCY
    assert p[LATENCY:] == [n_int + value for (n_int, _), value in zip(words, y)][:-LATENCY]


def test_full_swing_is_reached():
    y = mash111(0x1234, MODULUS)
    assert min(y) == -3 and max(y) == 4


def test_odd_seed_keeps_zero_fraction_busy():
    y = np.array(mash111(0, CYCLES))
    assert np.count_nonzero(y) > CYCLES // 16
    tail = y[CYCLES // 2:]
    for period in range(1, 65):
        assert not np.array_equal(tail[period:], tail[:-period]), f"limit cycle of {period}"

    assert not any(mash111(0, CYCLES, seed=0))


def test_noise_shaping_is_third_order():
    y = np.array(mash111(13107, MODULUS), dtype=float)
    error = (y - y.mean()) * np.hanning(len(y))
    spectrum = np.abs(np.fft.rfft(error)) ** 2
    bins = len(spectrum)

    # (1 - 1/z)^3 gives 18 dB an octave (x64 in power) well below fs/2,
    # against x16 for second order.
    octaves = [spectrum[bins // 2 ** k:bins // 2 ** (k - 1)].mean() for k in (7, 6, 5)]
    for lower, upper in zip(octaves, octaves[1:]):
        assert 40 < upper / lower < 100


def test_frac_code():
    assert frac_code(13.2) == (13, 13107)
    assert frac_code(8.0) == (8, 0)
    assert frac_code(15.999995) == (16, 0)


def test_reference_rejects_bad_words():
    with pytest.raises(ValueError, match="frac"):
        mash111(MODULUS, 10)
    with pytest.raises(ValueError, match="frac"):
        mash111(0.2, 10)
    with pytest.raises(ValueError, match="n_int"):
        mash111(100, 10, n_int=32)
    with pytest.raises(ValueError, match="cycles"):
        mash111(100, -1)


# D_COSIM HOOK-UP

def test_cosim_deck_matches_reference(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None or shutil.which("iverilog") is None:
        pytest.fail("ngspice and iverilog must be on PATH to run benches/mash_cosim.sp")
    subprocess.run(["sh", str(ROOT / "benches/cosim/build.sh"), str(tmp_path)],
                   check=True, capture_output=True, text=True)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    # ngspice waits forever when the .vvp image cannot be loaded, so a hang
    # guard is placed on the run.
    result = subprocess.run([ngspice, "-b", str(ROOT / "benches/mash_cosim.sp")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.startswith("p_"):
            figures[name] = int(value)

    assert figures.get("p_reset") == P_RESET, result.stdout[-2000:]
    cosim = [figures.get(f"p_cycle{k}") for k in range(20)]
    assert cosim == mash111(13107, 20, n_int=13)
