import numpy as np

from pumice.decks import deck, text_stop, with_params, with_tran, without_subcircuits
from pumice.filter_bench import header_params, open_plates_ic
from pumice.operating_point import RAMP_NS, behavioural_start, op_failed, ramped, ramped_files, with_start
from pumice.oscillator import CONTROL_RANGE, vco_table
from pumice.spice import ROOT, SimulationError

BAND0_GHZ = 2.16                  # band plan: band 0 at vtune 0.30 V and ratio between bands, at tt
BAND_STEP = 1.13
MASH_CLOCK = "div_clk"
# Runs with the transistor ring collapsed at 5 and 6 ps once their divider started from the held word, and
# the power run at 5 ps also under the settling form's charge tolerance. At 4 ps with that tolerance the check
# chain at tt and ss and the power run at tt ran through, with the same counts and pulse signs as at 2 ps
TRANSISTOR_STEP = "4p"
# Started from the settling form's operating point at ff, the check chain collapsed at 4 ps on div_clk (lead-in
# at 14.1 ns, run proper at 16.0 ns), so runs started that way keep 2 ps
SETTLING_START_STEP = "2p"


def with_charge_tolerance(text):
    """The deck with the settling form's charge tolerance, under which a 5 ps run on transistors also
    got through the PFD's reset after the start-up pulses."""
    line = "\n.options method=trap\n"
    if text.count(line) != 1:
        raise SimulationError("deck needs exactly one line .options method=trap")
    return text.replace(line, "\n.options method=trap chgtol=1e-15\n")


# BAND PRESETS

def preset_codes(runner, target_hz):
    """Band and vtune as band search would leave them, from this corner's oscillator runs.

    The search starts at the two bands that the band plan puts either side of the target at 0.30 V, and
    walks towards the target until a band holds it inside the control range; of those it keeps the one
    whose vtune is nearest 0.30 V, once the neighbour on the side of 0.30 V has been measured too. A
    higher band holds the target at a lower vtune, so that neighbour decides, and a third band is run only
    where the plan is off (at ss, whose bands are slower).
    """
    target = target_hz / 1e9
    position = float(np.clip(np.log(target / BAND0_GHZ) / np.log(BAND_STEP), 0, 7))
    measured, settled = {}, {}
    candidates = {int(np.floor(position)), int(np.ceil(position))}
    while candidates:
        vtunes, table = vco_table(runner, sorted(candidates), settled)
        measured.update(zip(sorted(candidates), table))
        inside = {band: float(np.interp(target, row, vtunes)) for band, row in measured.items()
                  if np.interp(CONTROL_RANGE[0], vtunes, row) <= target <= np.interp(CONTROL_RANGE[1], vtunes, row)}
        if inside:
            band = min(inside, key=lambda b: abs(inside[b] - 0.30))
            # a lower band holds the target at a higher vtune
            side = band - 1 if inside[band] < 0.30 else band + 1
            if 0 <= side <= 7 and side not in measured:
                candidates = {side}
                continue
            return band, inside[band], measured, reference_preset(settled)
        centres = {band: float(np.interp(0.30, vtunes, row)) for band, row in measured.items()}
        nearest = min(centres, key=lambda b: abs(np.log(centres[b] / target)))
        step = 1 if target > centres[nearest] else -1
        candidates = {nearest + step} - set(measured) if 0 <= nearest + step <= 7 else set()
    raise SimulationError(f"no band holds {target:.3f} GHz inside the control range")


def reference_preset(settled):
    return "".join(f".ic v(xdut.xvco.{node})={value:.5f}\n" for node, value in settled.items())


# LOOP DECK AND ITS FILES

def ring_step(frequency_hz):
    """Step limit of a settling run: 50 steps a cycle of the d_osc ring, and no more than 5 ps.

    d_osc places its edges on the analog steps, and at 10 ps its edges scatter by 1.8 ps rms against
    0.04 ps at 5 ps, so 5 ps, three steps of a bridge's 15 ps edge, is the ceiling. The collapses that
    the settling runs met at 5 to 20 ps came at the PFD's reset after a quiet spell, and the tighter
    charge tolerance in benches/behavioural/settling.sp removes them.
    """
    return f"{min(5.0, 1e12 / (50 * frequency_hz)):.2f}p"


def mash_files(n_int, frac, mode):
    """The modulus word: held at n_int in integer mode, from the MASH in d_cosim in fractional mode."""
    if mode == "integer":
        bits = [(n_int >> k) & 1 for k in range(5)]
        return {"mash.spice": "".join(f"vp{k} p{k} 0 {{vdd*{bit}}}\n" for k, bit in enumerate(bits))}
    vvp = ROOT / "build" / "cosim" / "mash111_cosim.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing: run make rtl")
    word = [("n_int", n_int, 5), ("frac", frac, 16)]
    lines = [(ROOT / "benches" / "cosim" / "mash111_cosim.spice").read_text(),
             "vrst rst_src 0 pwl(0 0 1n 0 1.02n {vdd})", "rrst rst_src rst_n 1k"]
    for name, value, width in word:
        lines += [f"v{name}{k} {name}{k} 0 {{vdd*{(value >> k) & 1}}}" for k in range(width)]
    ports = " ".join(f"{name}{k}" for name, _, width in word for k in range(width))
    lines.append(f"xmash {MASH_CLOCK} rst_n {ports} p0 p1 p2 p3 p4 mash111_cosim")
    # The divider loads the word on p at the operating point for its first division, and the modulator's
    # bridges show 0 there (a division of 30 counts), so the word is held at n_int for the operating point
    lines.append(".ic " + " ".join(f"v(p{k})={{vdd*{(n_int >> k) & 1}}}" for k in range(5)))
    return {"mash.spice": "\n".join(lines) + "\n", "mash111_cosim.vvp": vvp}


def loop_deck(band, trim, ctrim, vtune, run_ns, step="2p", tref="0.6n", plates=""):
    """The loop deck at these codes; plates holds the open filter slices' start values (open_plates_ic)."""
    text = with_params(deck("loop.sp"), band=band, trim=trim, ctrim=ctrim, vtune0=f"{vtune:.4f}", tref=tref)
    if plates:
        if text.count("\n.control\n") != 1:
            raise SimulationError("loop deck needs exactly one control block")
        text = text.replace("\n.control\n", f"\n{plates}\n.control\n", 1)
    return with_tran(text, step, f"{run_ns:g}n")


def filter_plates(runner, ctrim):
    """open_plates_ic for the runner's corner netlist at this code."""
    return open_plates_ic(runner.inputs["cells.spice"], header_params(runner.inputs["corner.spice"]), ctrim)


def settling_files(netlist, vtunes, frequencies_ghz, n_int, frac, mode="fractional"):
    """Oscillator, output buffer and divider (with the MASH) as behavioural blocks fitted to this corner's benches."""
    vvp = ROOT / "build" / "cosim" / "settling_cosim.vvp"
    if not vvp.exists():
        raise SimulationError(f"{vvp} is missing: run make rtl")
    text = (ROOT / "benches" / "behavioural" / "settling.sp").read_text()
    for key, value in (("@CONTROL@", " ".join(f"{v:.3f}" for v in vtunes)),
                       ("@FREQUENCY@", " ".join(f"{1e9 * f:.6e}" for f in frequencies_ghz)),
                       ("@NINT@", str(n_int)), ("@FRAC@", str(frac)),
                       ("@MODE@", '"+integer"' if mode == "integer" else "")):
        text = text.replace(key, value)
    netlist = without_subcircuits(netlist, {"vco", "outbuf", "mmd"})
    return {"cells.spice": netlist + text, "settling_cosim.vvp": vvp, "mash.spice": "", "preset.spice": ""}


# RUNS

def run_loop(runner, name, text, files, netlist_edit=None, behavioural=None):
    """A loop run, from the operating point or, where that does not converge, from a fixed fallback.

    With behavioural (the settling form's files) the fallback starts the transient (uic) from the
    settling form's operating point, with the ring, output buffer and divider at 0; without it, from a
    supply ramp. Returns the result and the time from which its waveforms are judged. Each fallback is
    fixed, so a deck always takes the same path.
    """
    try:
        return runner.run(name, text, files, netlist_edit), 0.0
    except SimulationError:
        if not op_failed(runner, name):
            raise
    if behavioural is None:
        print(f"{name}: the operating point did not converge, so the run starts from a supply ramp")
        return runner.run(name, ramped(text), ramped_files(files), netlist_edit), RAMP_NS * 1e-9
    conditions, cpu = behavioural_start(runner, name, text, files, behavioural)
    print(f"{name}: the operating point did not converge, so the run starts from the settling form's "
          f"operating point with the ring, output buffer and divider at 0 ({len(conditions.splitlines())} "
          f"nodes, CPU {cpu:.0f} s)")
    started = with_start(with_tran(text, SETTLING_START_STEP, text_stop(text)))
    result = runner.run(name, started, {**files, "start.spice": conditions}, netlist_edit)
    result.cpu_s += cpu
    return result, 0.0


def run_settling(runner, name, text, files, netlist_edit=None, behavioural=None):
    """A loop run, repeated once at a 2 ps step where its own step collapses at a bridge's edge."""
    try:
        return run_loop(runner, name, text, files, netlist_edit, behavioural)
    except SimulationError as error:
        if "Timestep too small" not in str(error) or op_failed(runner, name):
            raise
        print(f"{name}: time step collapsed, repeated at 2 ps as {name}_2ps")
        return run_loop(runner, f"{name}_2ps", with_tran(text, "2p", text_stop(text)), files, netlist_edit,
                        behavioural)



def waveforms(result, start=0.0):
    data = result.table("loop.txt")
    data = data[data[:, 0] >= start]
    names = ["ref", "div", "vtune", "clk", "modout", "p0", "p1", "p2", "p3", "p4", "z"]
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{result.name}: loop.txt has {data.shape[1]} columns, expected {2 * len(names)}")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    waves["t"] = data[:, 0]
    return waves
