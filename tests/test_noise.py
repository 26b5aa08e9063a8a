import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402
from model.noise import NoiseError  # noqa: E402

F_OUT = 3.3e9
FC = 5e6
BAND = (10e3, 100e6)


def first_order(fc=FC):
    """L = fc/(j f), so |1/(1+L)|^2 = f^2/(f^2+fc^2) and |L/(1+L)|^2 = fc^2/(f^2+fc^2)."""
    return lambda f: fc / (1j * np.asarray(f, dtype=float))


def flat(density, name="flat", side="oscillator"):
    return noise.Source(name, side, lambda f: np.full(np.shape(f), density))


def jitter_of(variance):
    return math.sqrt(variance) / (2 * math.pi * F_OUT)


# KNOWN INTEGRALS

def test_flat_source_with_loop_open():
    density = 1e-12
    result = noise.budget([flat(density)], lambda f: np.zeros(np.shape(f)), F_OUT, BAND)
    expected = jitter_of(density * (BAND[1] - BAND[0]))
    assert result.total_s == pytest.approx(expected, rel=1e-3)


def test_flat_source_through_high_pass():
    density = 1e-12
    result = noise.budget([flat(density)], first_order(), F_OUT, BAND)
    low, high = BAND
    variance = density * ((high - low) - FC * (math.atan(high / FC) - math.atan(low / FC)))
    assert result.total_s == pytest.approx(jitter_of(variance), rel=1e-3)


def test_flat_source_through_low_pass():
    density = 1e-12
    result = noise.budget([flat(density, side="reference")], first_order(), F_OUT, BAND)
    low, high = BAND
    variance = density * FC * (math.atan(high / FC) - math.atan(low / FC))
    assert result.total_s == pytest.approx(jitter_of(variance), rel=1e-3)


def test_sources_add_in_power():
    result = noise.budget([flat(1e-12, "a"), flat(3e-12, "b")], lambda f: np.zeros(np.shape(f)), F_OUT, BAND)
    assert result.jitter_s["b"] == pytest.approx(math.sqrt(3) * result.jitter_s["a"], rel=1e-9)
    assert result.total_s == pytest.approx(2 * result.jitter_s["a"], rel=1e-9)


def test_voltage_source_through_kvco():
    kvco, density = 3e9, 1e-16
    source = noise.voltage_source(lambda f: np.full(np.shape(f), density), kvco, "vtune")
    f = np.array([1e5, 1e6])
    assert source.phase(f) == pytest.approx(density * kvco ** 2 / f ** 2, rel=1e-12)


def test_pump_source_referred_to_output():
    icp, n, duty, density = 20e-6, 13.2, 0.04, 1e-23
    source = noise.pump_source(lambda f: np.full(np.shape(f), density), icp, n, duty)
    assert source.side == "reference"
    expected = duty * density * (2 * math.pi * n / icp) ** 2
    assert source.phase(np.array([1e6]))[0] == pytest.approx(expected, rel=1e-12)


# FACTORS OF 2

def test_first_order_mash_holds_the_quantiser_variance():
    fref = 250e6
    source = noise.mash_source(fref, order=1)
    f = np.linspace(1.0, fref / 2, 10001)
    variance = noise.integrate(f, source.phase(f))
    assert variance == pytest.approx((2 * math.pi) ** 2 / 12, rel=1e-3)


def test_third_order_mash_shaping():
    fref = 250e6
    source = noise.mash_source(fref)
    f = 1e6
    expected = 2 * (2 * math.pi) ** 2 / (12 * fref) * (2 * math.sin(math.pi * f / fref)) ** 4
    assert source.phase(np.array([f]))[0] == pytest.approx(expected, rel=1e-12)
    assert source.phase(np.array([2 * f]))[0] == pytest.approx(16 * expected, rel=1e-3)


def test_ssb_is_half_the_one_sided_density():
    assert noise.ssb_dbc(2e-10) == pytest.approx(-100.0, abs=1e-9)


def test_four_times_the_density_doubles_the_jitter():
    open_loop = first_order()
    one = noise.budget([flat(1e-12)], open_loop, F_OUT, BAND).total_s
    four = noise.budget([flat(4e-12)], open_loop, F_OUT, BAND).total_s
    assert four == pytest.approx(2 * one, rel=1e-9)


def test_jitter_falls_with_output_frequency():
    open_loop = first_order()
    base = noise.budget([flat(1e-12)], open_loop, F_OUT, BAND).total_s
    double = noise.budget([flat(1e-12)], open_loop, 2 * F_OUT, BAND).total_s
    assert double == pytest.approx(base / 2, rel=1e-9)


# RING FROM ITS SENSITIVITY

def ring(sensitivity, white, flicker, nodes=1):
    phases = np.arange(64) / 64
    return noise.RingNoise(phases, sensitivity(phases), phases, np.full(64, white), np.full(64, flicker),
                           nodes=nodes, q_max=1.0)


def test_ring_white_noise_through_constant_sensitivity():
    s, white = 2e13, 1e-23
    model = ring(lambda x: np.full_like(x, s), white, 0.0, nodes=8)
    f = np.array([1e6])
    assert model.phase(f)[0] == pytest.approx(8 * s ** 2 * white / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_ring_white_noise_sees_gamma_rms():
    s, white = 2e13, 1e-23
    model = ring(lambda x: s * np.sin(2 * np.pi * x), white, 0.0)
    f = np.array([1e6])
    assert model.phase(f)[0] == pytest.approx(0.5 * s ** 2 * white / (2 * math.pi * 1e6) ** 2, rel=1e-2)


def test_ring_flicker_sees_only_gamma_dc():
    s, flicker = 2e13, 1e-17
    odd = ring(lambda x: s * np.sin(2 * np.pi * x), 0.0, flicker)
    offset = ring(lambda x: s * (0.25 + np.sin(2 * np.pi * x)), 0.0, flicker)
    f = np.array([1e5])
    assert odd.phase(f)[0] == pytest.approx(0.0, abs=1e-12 * offset.phase(f)[0])
    expected = (0.25 * s) ** 2 * flicker / 1e5 / (2 * math.pi * 1e5) ** 2
    assert offset.phase(f)[0] == pytest.approx(expected, rel=1e-2)
    assert offset.gamma()[1] == pytest.approx(0.25 * s, rel=1e-2)


def test_split_flicker_recovers_both_terms():
    f = np.logspace(3, 10, 141)
    white, flicker = 4e-24, 2e-17
    assert noise.split_flicker(f, white + flicker / f) == pytest.approx((white, flicker), rel=1e-6)


# WRONG BAND

def test_band_in_the_wrong_order_fails():
    with pytest.raises(NoiseError):
        noise.budget([flat(1e-12)], first_order(), F_OUT, (100e6, 10e3))


@pytest.mark.parametrize("band", [(0, 100e6), (-1, 1e6), (1e6,), "10k-100M", None])
def test_band_garbled_fails(band):
    with pytest.raises(NoiseError):
        noise.budget([flat(1e-12)], first_order(), F_OUT, band)


def test_default_band_is_the_row():
    assert noise.BAND == (10e3, 100e6)


def test_band_limits_the_integral():
    density = 1e-12
    narrow = noise.budget([flat(density)], lambda f: np.zeros(np.shape(f)), F_OUT, (10e3, 1e6)).total_s
    wide = noise.budget([flat(density)], lambda f: np.zeros(np.shape(f)), F_OUT, (10e3, 100e6)).total_s
    assert narrow == pytest.approx(jitter_of(density * (1e6 - 10e3)), rel=1e-3)
    assert wide / narrow == pytest.approx(math.sqrt((100e6 - 10e3) / (1e6 - 10e3)), rel=1e-3)


def test_spectrum_short_of_the_band_fails():
    spectrum = noise.Spectrum([1e5, 1e9], [1e-20, 1e-20])
    source = noise.voltage_source(spectrum, 3e9, "short")
    with pytest.raises(NoiseError):
        noise.budget([source], first_order(), F_OUT, BAND)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e4, 1e5], [1e-20, 1e-20]),
    ([1e3, 1e5, 1e4], [1e-20, 1e-20, 1e-20]),
    ([1e3, float("nan")], [1e-20, 1e-20]),
    ([1e3, 1e4], [1e-20, -1e-20]),
    ([0.0, 1e4], [1e-20, 1e-20]),
    ([1e3], [1e-20]),
    ([], []),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        noise.Spectrum(frequency, density)


def test_no_sources_fails():
    with pytest.raises(NoiseError):
        noise.budget([], first_order(), F_OUT, BAND)


def test_open_loop_of_the_wrong_shape_fails():
    with pytest.raises(NoiseError):
        noise.budget([flat(1e-12)], lambda f: 1.0, F_OUT, BAND)


def test_open_loop_with_nan_fails():
    with pytest.raises(NoiseError):
        noise.budget([flat(1e-12)], lambda f: np.full(np.shape(f), np.nan), F_OUT, BAND)


def test_source_with_nan_fails():
    with pytest.raises(NoiseError):
        noise.budget([flat(float("nan"))], first_order(), F_OUT, BAND)


def test_unknown_side_fails():
    with pytest.raises(NoiseError):
        noise.Source("odd", "divider", lambda f: f)


def test_pump_duty_out_of_range_fails():
    with pytest.raises(NoiseError):
        noise.pump_source(lambda f: f, 20e-6, 13.2, duty=1.5)


@pytest.mark.parametrize("phases", [np.arange(3) / 3, np.array([0.0, 0.5, 0.25, 0.75]), np.array([0, 0.25, 0.5, 1.0])])
def test_ring_with_bad_phases_fails(phases):
    with pytest.raises(NoiseError):
        noise.RingNoise(phases, np.ones(len(phases)), np.arange(4) / 4, np.ones(4), np.ones(4))


def test_ring_with_nan_sensitivity_fails():
    sensitivity = np.ones(8)
    sensitivity[3] = np.nan
    with pytest.raises(NoiseError):
        noise.RingNoise(np.arange(8) / 8, sensitivity, np.arange(4) / 4, np.ones(4), np.ones(4))


# REFERENCE LOOP

def test_reference_loop_crossover_and_margin():
    loop = noise.charge_pump_loop()
    f = np.logspace(5, 9, 4001)
    gain = loop(f)
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    assert 3.5e6 < f[crossing] < 6.5e6
    assert 180 + np.degrees(np.angle(gain[crossing])) > 50


# CHARGE KICK MEASUREMENT

def kick_records(kick_times, steps, charge, period=0.3e-9, dt=1e-12, drop_edge=False):
    """Reference and kicked runs of an ideal ring whose phase jumps by steps[k] 30 ps after kick k."""
    t = np.arange(0.0, kick_times[-1] + 8 * period, dt)
    phase = 2 * np.pi * t / period
    jump = np.zeros_like(t)
    for start, step in zip(kick_times, steps):
        jump += np.where(t > start + 30e-12, step, 0.0)
    if drop_edge:
        jump += np.where(t > kick_times[-1] + 40e-12, 2 * np.pi * 0.6, 0.0)
    current = np.zeros_like(t)
    for start, q in zip(kick_times, charge):
        inside = (t >= start) & (t < start + 20e-12)
        current[inside] = -q / 20e-12
    reference = np.array([t, 0.25 + 0.25 * np.sin(phase), 0.25 - 0.25 * np.sin(phase), np.zeros_like(t)])
    kicked = np.array([t, 0.25 + 0.25 * np.sin(phase + jump), 0.25 - 0.25 * np.sin(phase + jump), current])
    return reference, kicked


def test_kick_response_recovers_each_sensitivity():
    from pumice.noise_bench import kick_response

    period, count = 0.3e-9, 12
    kick_times = 2e-9 + (5 * period + period / count) * np.arange(count)
    phases = ((kick_times + 15e-12) / period) % 1
    charge = np.full(count, 1e-15) * (1 + 0.1 * np.arange(count) / count)
    sensitivity = 4e13 * np.sin(2 * np.pi * phases) + 1e13
    reference, kicked = kick_records(kick_times, sensitivity * charge, charge, period)

    kicks = kick_response(reference, kicked, kick_times)
    order = np.argsort(phases)
    assert kicks.period == pytest.approx(period, rel=1e-4)
    assert kicks.phases == pytest.approx(phases[order], abs=2e-3)
    assert kicks.charge == pytest.approx(charge[order], rel=2e-2)
    assert kicks.sensitivity == pytest.approx(sensitivity[order], rel=3e-2, abs=1e11)


def test_kick_response_refuses_a_lost_edge():
    from pumice.noise_bench import kick_response
    from pumice.spice import SimulationError

    period, count = 0.3e-9, 6
    kick_times = 2e-9 + 5 * period * np.arange(count)
    reference, kicked = kick_records(kick_times, np.full(count, 0.01), np.full(count, 1e-15), period,
                                     drop_edge=True)
    with pytest.raises(SimulationError):
        kick_response(reference, kicked, kick_times)


def test_kick_response_refuses_a_truncated_record():
    from pumice.noise_bench import kick_response
    from pumice.spice import SimulationError

    period, count = 0.3e-9, 6
    kick_times = 2e-9 + 5 * period * np.arange(count)
    reference, kicked = kick_records(kick_times, np.full(count, 0.01), np.full(count, 1e-15), period)
    short = reference.shape[1] // 2
    with pytest.raises((SimulationError, ValueError)):
        kick_response(reference[:, :short], kicked[:, :short], kick_times)


# SIMULATOR OUTPUT

class FakeResult:
    def __init__(self, folder):
        self.folder, self.name = folder, "fake"

    def table(self, file_name):
        from pumice.spice import read_table
        return read_table(self.folder / file_name, self.name)


def test_noise_density_squares_the_simulator_column(tmp_path):
    from pumice.noise_bench import noise_density

    (tmp_path / "n.txt").write_text("1e3 2e-9\n1e6 1e-9\n1e9 1e-9\n")
    spectrum = noise_density(FakeResult(tmp_path), "n.txt")
    assert spectrum(np.array([1e3]))[0] == pytest.approx(4e-18, rel=1e-9)


@pytest.mark.parametrize("text", ["", "1e3 2e-9\n1e6 nan\n", "1e3\n1e6\n", "1e3 2e-9\n1e6 x\n", "1e6 1e-9\n1e3 1e-9\n"])
def test_noise_density_refuses_garbled_output(tmp_path, text):
    from pumice.noise_bench import noise_density
    from pumice.spice import SimulationError

    (tmp_path / "n.txt").write_text(text)
    with pytest.raises((NoiseError, SimulationError, ValueError)):
        noise_density(FakeResult(tmp_path), "n.txt")


def test_noise_density_refuses_a_missing_file(tmp_path):
    from pumice.noise_bench import noise_density
    from pumice.spice import SimulationError

    with pytest.raises(SimulationError):
        noise_density(FakeResult(tmp_path), "n.txt")


# FROZEN DEVICES

STAGE = """NRA0 ph0 phb3 vrs vss nmos_lvt l=21n nfin=44
NPRA0 ph0 phb3 vreg vreg pmos_lvt l=21n nfin=44
NRA1 ph1 ph0 vrs vss nmos_lvt l=21n nfin=44
CW1 ph0 vss {0.15f*wireload} m=1""".splitlines()


def test_frozen_devices_keep_the_node_drivers_only():
    from pumice.noise_bench import frozen_devices

    voltages = {"ph0": 0.2, "phb3": 0.3, "vrs": 0.1, "vss": 0.0, "vreg": 0.5}
    text = frozen_devices(STAGE, {"ph0"}, voltages, "ph0")
    assert "NRA0 " in text and "NPRA0 " in text and "NRA1" not in text and "CW1" not in text
    assert "Vsense ph0 0 dc 0.200000 ac 1" in text
    assert "Vhold_phb3 phb3 0 0.300000" in text
    assert "Vhold_ph0" not in text


def test_frozen_devices_refuse_a_missing_bias():
    from pumice.noise_bench import frozen_devices
    from pumice.spice import SimulationError

    with pytest.raises(SimulationError):
        frozen_devices(STAGE, {"ph0"}, {"ph0": 0.2, "phb3": 0.3, "vss": 0.0, "vreg": 0.5}, "ph0")
    with pytest.raises(SimulationError):
        frozen_devices(STAGE, {"xx"}, {"ph0": 0.2}, "ph0")


# TAIL SECTION

OSCILLATOR = """NPF dn f3 vdd vdd pmos_lvt l=42n nfin=8
ND dm dn vss vss nmos_lvt l=84n nfin=32
NSK0 vrs dn vss vss nmos_lvt l=84n nfin=32
NS1 xs scl k1 vss nmos_lvt l=21n nfin=8
CR1 k1 vss {0.243p*cspread} m=1
CR2 k2 vss {0.243p*cspread} m=1
CF xs vss {4p*cspread} m=1
NRA0 ph0 phb3 vrs vss nmos_lvt l=21n nfin=80
CB10 ph0 bp10 {5.95f*cspread} m=1
CW90 vrs vss {0.15f*wireload} m=1
XBT vtune ibias pbias xt vdd vss vtoi_buffer""".splitlines()


def test_tail_section_keeps_the_mirror_and_drops_the_ring():
    from pumice.noise_bench import tail_section

    text = tail_section(OSCILLATOR)
    names = [line.split()[0] for line in text.splitlines()]
    assert names[:4] == ["NPF", "ND", "NSK0", "CF"]
    assert "CW90" in names and "XBT" in names
    assert not {"NS1", "CR1", "CR2", "NRA0", "CB10"} & set(names)


def test_tail_section_replaces_the_switched_capacitors_by_their_resistance():
    from pumice.noise_bench import tail_section

    line = tail_section(OSCILLATOR, fref=250e6).splitlines()[-1]
    assert line == "Rsc xs vss {1/(2.5e+08*(0.243p*cspread + 0.243p*cspread))}"
    # both capacitors at 0.243 pF and 250 MHz: 8.23 kohm, not the 16.5 kohm of one
    assert 1 / (250e6 * 2 * 0.243e-12) == pytest.approx(8230, rel=1e-3)


def test_tail_section_refuses_an_unplaced_node():
    from pumice.noise_bench import tail_section
    from pumice.spice import SimulationError

    with pytest.raises(SimulationError):
        tail_section(OSCILLATOR + ["NPC dn vcas pdn vdd pmos_lvt l=42n nfin=8"])
    with pytest.raises(SimulationError):
        tail_section(OSCILLATOR + ["L1 dn vss 1n"])
    with pytest.raises(SimulationError):
        tail_section(OSCILLATOR + ["XBQ vtune ibias pbias xq vdd vss vtoi_buffer"])
    with pytest.raises(SimulationError):
        tail_section([line for line in OSCILLATOR if not line.startswith("CR")])


# DESIGN CHANGES

NETLIST = """.subckt vco vtune vss
RF1 g f1 {50k*rspread} m=1
ND dm dn vss vss nmos_lvt l=84n nfin=32
.ends
.subckt ldo vreg vss
RF1 a b {1k*rspread} m=1
.ends
"""


def test_changed_netlist_sets_a_value_in_its_own_cell_only():
    from pumice.noise_bench import changed_netlist

    text = changed_netlist(NETLIST, ["vco.RF1=5k*rspread", "vco.ND.l=168n"])
    assert "RF1 g f1 {5k*rspread} m=1" in text
    assert "ND dm dn vss vss nmos_lvt l=168n nfin=32" in text
    assert "RF1 a b {1k*rspread} m=1" in text


@pytest.mark.parametrize("change", ["vco.RX=1k", "cp.RF1=1k", "vco.ND=1k", "vco.ND.w=1u", "RF1=1k", "vco.RF1="])
def test_changed_netlist_refuses_what_it_cannot_place(change):
    from pumice.noise_bench import changed_netlist
    from pumice.spice import SimulationError

    with pytest.raises(SimulationError):
        changed_netlist(NETLIST, [change])


# NOISE SHARES

def raw_text(points=3, shares=(("rf1", 3.0), ("n.xbias.npo3", 4.0)), total=5.0, parts=True):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    for name, _ in shares:
        names += [f"onoise_{name}"] + ([f"onoise_{name}_thermal"] if parts else [])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for k in range(points):
        values = [10.0 ** (3 + k), 1.0, total * 1e-12]
        for _, share in shares:
            values += [share * 1e-12] + ([0.5 * share * 1e-12] if parts else [])
        lines.append(f" {k}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_noise_shares_squares_each_element(tmp_path):
    from pumice.noise_bench import noise_shares

    (tmp_path / "n.raw").write_text(raw_text())
    frequency, total, shares = noise_shares(tmp_path / "n.raw")
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert total == pytest.approx(np.full(3, 25e-24))
    assert set(shares) == {"rf1", "n.xbias.npo3"}
    assert shares["rf1"] == pytest.approx(np.full(3, 9e-24))
    assert shares["n.xbias.npo3"] == pytest.approx(np.full(3, 16e-24))


@pytest.mark.parametrize("text", [
    raw_text(total=7.0),                                          # shares short of the total
    raw_text().replace("No. Points: 3", "No. Points: 4"),         # cut short
    raw_text().replace("1.000000e+00", "x", 1),                   # garbled value
    raw_text().replace("onoise_spectrum", "onoise_other"),        # no total
    raw_text(shares=()),                                          # no element shares
    "",
])
def test_noise_shares_refuses_bad_files(tmp_path, text):
    from pumice.noise_bench import noise_shares
    from pumice.spice import SimulationError

    (tmp_path / "n.raw").write_text(text)
    with pytest.raises(SimulationError):
        noise_shares(tmp_path / "n.raw")


def test_noise_shares_refuses_a_missing_file(tmp_path):
    from pumice.noise_bench import noise_shares
    from pumice.spice import SimulationError

    with pytest.raises(SimulationError):
        noise_shares(tmp_path / "n.raw")
