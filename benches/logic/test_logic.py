import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, SimTimeoutError, Timer, ValueChange, with_timeout
from cocotb.utils import get_sim_time

from model import calibration as cal
from plant import FREF, Loop, OscillatorTable, TableError

ROOT = Path(os.environ.get("PUMICE_ROOT", Path(__file__).resolve().parents[2]))
TABLES = Path(os.environ.get("PUMICE_TABLES", ROOT / "model" / "tables"))

# REGISTER MAP
CTRL, FREQ, STATUS, CAL, GAIN, OVERRIDE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
UNMAPPED = [0x18, 0x1C, 0x20, 0x3C]

# SEQUENCER STATES
IDLE, POWER_UP, RC_TRIM, BAND_SEARCH, GAIN_TRIM, CLOSE = 0, 1, 2, 3, 4, 5
LOCKING, LOCKED, RETUNE, RELOCK, CAL_ERROR = 6, 7, 8, 9, 10
STATE_NAMES = ["IDLE", "POWER_UP", "RC_TRIM", "BAND_SEARCH", "GAIN_TRIM", "CLOSE", "LOCKING", "LOCKED", "RETUNE",
               "RELOCK", "CAL_ERROR"]

TAP_CODES = {"lo": 1, "mid": 2, "hi": 3}
# Replica RC timer of the bias block's own bench, schematic, at each corner (69.97, 100.9 and 44.89 cycles
# in the model bench of the CI run of 0b48fea), and at the fast and hot crossing at high supply (46.41 cycles
# from benches/bias_rctimer.sp at that crossing on the cells of 976f1ed)
RC_TIMER_NS = {"tt": 279.9, "ss": 403.6, "ff": 179.6, "ff_hot_high": 185.6}
PERIOD_NS = 4.0
CALIBRATION_US = 60                          # start-up to lock, with margin
LOCK_US = 25                                 # closed loop to lock, with margin
VTUNE_RANGE = (0.15, 0.45)


def table(corner):
    return OscillatorTable.read(TABLES / f"oscillator_{corner}.csv")


def now_ns():
    return get_sim_time("ns")


def status_fields(value):
    return {
        "lock": value & 1,
        "cal_error": (value >> 1) & 1,
        "freq_error": (value >> 2) & 1,
        "state": (value >> 4) & 0xF,
        "band": (value >> 8) & 0x7,
        "trim": (value >> 12) & 0xF,
        "ctrim": (value >> 16) & 0x7,
    }


class Bench:
    def __init__(self, dut, oscillator=None, error=0.0, rc_ns=RC_TIMER_NS["tt"]):
        self.dut = dut
        self.loop = Loop(oscillator, error) if oscillator else None
        self.rc_ns = rc_ns
        self.windows = []                    # (band, tap code, count) of every count window
        self.gate = []                       # (time ns, en_clk, state, lock, force)
        self.states = []                     # (time ns, state)
        self.force_changed = -1e9
        self.faults = []
        self.tasks = []
        self.clock = None

    # SET-UP
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rc_done.value = 0
        dut.div_clk.value = 0
        dut.modout.value = 0
        self.clock = Clock(dut.ref_clk, PERIOD_NS, unit="ns")
        self.clock.start()
        await Timer(10, unit="ns")
        await FallingEdge(dut.ref_clk)
        dut.rst_n.value = 1
        work = [self.rc_timer(), self.window_monitor(), self.gate_monitor(), self.force_monitor(),
                self.state_monitor()]
        if self.loop:
            work.append(self.divider())
        self.tasks = [cocotb.start_soon(job) for job in work]

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.clock.stop()

    # APB
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data & 0xFFFFFFFF
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.ref_clk)
        dut.penable.value = 1
        await ReadOnly()
        if not dut.prdata.value.is_resolvable or int(dut.pready.value) != 1:
            self.faults.append(f"read of {address:#04x} is unknown or not ready")
            data = 0
        else:
            data = int(dut.prdata.value)
        await FallingEdge(dut.ref_clk)
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    async def status(self):
        return status_fields(await self.read(STATUS))

    async def counts(self):
        calibration = await self.read(CAL)
        gain = await self.read(GAIN)
        return {"mid": calibration & 0xFFF, "rc_cycles": (calibration >> 16) & 0xFF,
                "lo": gain & 0xFFF, "hi": (gain >> 16) & 0xFFF}

    async def tune(self, ratio):
        """A FREQ write, returned once the sequencer has acted on it."""
        await self.write(FREQ, cal.word(ratio))
        for _ in range(3):
            await RisingEdge(self.dut.ref_clk)

    # PLANT
    def ratio(self):
        dut = self.dut
        if int(dut.mash_rst_n.value) == 0:
            return 16.0
        return int(dut.mash_word.value) / 65536

    async def divider(self):
        """div_clk and modout from the integrated ring phase; each division uses the word loaded at the last modout."""
        dut = self.dut
        while int(dut.en_ldo.value) == 0 or int(dut.en_bias.value) == 0:
            await ValueChange(dut.en_ldo)
        now = get_sim_time("ps")
        end = float(now)
        modulus = 16
        while True:
            length = self.loop.division(int(dut.band.value), int(dut.force_tap.value), modulus,
                                        self.ratio()) * 1e12
            ring = length / modulus
            fall = end + 0.5 * length
            end += length
            await Timer(max(1, round(fall) - now), unit="ps")
            now = round(fall)
            dut.div_clk.value = 0
            dut.modout.value = 0
            await Timer(max(1, round(end - ring) - now), unit="ps")
            now = round(end - ring)
            dut.modout.value = 1
            modulus = int(dut.p.value)
            await Timer(max(1, round(end) - now), unit="ps")
            now = round(end)
            dut.div_clk.value = 1

    async def rc_timer(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.rc_start)
            await Timer(round(self.rc_ns * 1000), unit="ps")
            if int(dut.rc_start.value) == 0:
                dut.rc_done.value = 1
                await RisingEdge(dut.rc_start)
            dut.rc_done.value = 0

    # MONITORS
    async def window_monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.search.window_done)
            await ReadOnly()
            self.windows.append((int(dut.search.window_band.value), int(dut.search.window_tap.value),
                                 int(dut.search.count.value)))

    async def gate_monitor(self):
        dut = self.dut
        while True:
            await ValueChange(dut.en_clk)
            await ReadOnly()
            event = (now_ns(), int(dut.en_clk.value), int(dut.state.value), int(dut.lock.value),
                     int(dut.force_tap.value))
            self.gate.append(event)
            if event[1]:
                # the force monitor may see a change in the same step only after this one
                await Timer(1, unit="ps")
                if event[0] - self.force_changed < PERIOD_NS:
                    self.faults.append(f"clk_out opened within a cycle of a force change at {event[0]:.0f} ns")

    async def force_monitor(self):
        """vctrl may only be forced once clk_out has been shut for a whole reference cycle."""
        dut = self.dut
        while True:
            await ValueChange(dut.force_tap)
            await ReadOnly()
            changed = now_ns()
            self.force_changed = changed
            if int(dut.force_tap.value) == 0:
                continue
            await Timer(1, unit="ps")
            shut = [event for event in self.gate if event[0] <= changed]
            # no event at all means en_clk has stayed low since reset
            if shut and (shut[-1][1] != 0 or changed - shut[-1][0] < PERIOD_NS):
                self.faults.append(f"vctrl forced at {changed:.0f} ns with clk_out open or just shut")

    async def state_monitor(self):
        dut = self.dut
        self.states.append((now_ns(), int(dut.state.value)))
        while True:
            await ValueChange(dut.state)
            await ReadOnly()
            self.states.append((now_ns(), int(dut.state.value)))

    def phase_cycles(self):
        steps = zip(self.states, self.states[1:] + [(now_ns(), None)])
        return ", ".join(f"{STATE_NAMES[state]} {round((end - start) / PERIOD_NS)}" for (start, state), (end, _) in steps)

    def gate_opened(self, since=0.0):
        return [event for event in self.gate if event[1] == 1 and event[0] >= since]

    async def until_state(self, wanted, limit_us):
        dut = self.dut
        deadline = now_ns() + 1000 * limit_us
        while int(dut.state.value) not in wanted:
            remaining = deadline - now_ns()
            if remaining <= 0:
                return False
            try:
                await with_timeout(ValueChange(dut.state), round(remaining), "ns")
            except SimTimeoutError:
                return False
        return True

    # CHECKS
    def check(self, condition, message):
        if not condition:
            self.faults.append(message)

    def finish(self):
        for fault in self.faults:
            self.dut._log.error(fault)
        assert not self.faults, f"{len(self.faults)} faults: {self.faults[0]}"

    def expected_rc_cycles(self):
        return int(self.rc_ns // PERIOD_NS)

    async def check_calibration(self, value, windows, rc_cycles, label):
        """The model fed with the counts the logic measured must reach the logic's band, codes and verdict."""
        replay = iter(windows)

        def measure(band, tap):
            got = next(replay, None)
            if got is None or got[:2] != (band, TAP_CODES[tap]):
                raise AssertionError(f"{label}: logic measured {got} where the model measures band {band} {tap}")
            return got[2]

        try:
            expected = cal.calibrate(measure, value, rc_cycles)
        except AssertionError as error:
            self.faults.append(str(error))
            return None
        self.check(next(replay, None) is None, f"{label}: logic made more count windows than the model")
        state = await self.status()
        counts = await self.counts()
        self.check(counts["rc_cycles"] == rc_cycles, f"{label}: CAL rc_cycles {counts['rc_cycles']}, not {rc_cycles}")
        for name, got, want in [("band", state["band"], expected.band), ("ctrim", state["ctrim"], expected.ctrim),
                                ("cal_error", state["cal_error"], int(expected.error)),
                                ("count_mid", counts["mid"], expected.count_mid),
                                ("count_lo", counts["lo"], expected.count_lo),
                                ("count_hi", counts["hi"], expected.count_hi)]:
            self.check(got == want, f"{label}: {name} {got}, model {want}")
        if not expected.error:
            self.check(state["trim"] == expected.trim, f"{label}: trim {state['trim']}, model {expected.trim}")
        self.dut._log.info(f"{label}: band {state['band']} trim {state['trim']} ctrim {state['ctrim']} "
                           f"counts {counts['lo']}/{counts['mid']}/{counts['hi']} rc {rc_cycles} "
                           f"error {state['cal_error']}")
        return expected

    async def lock_from_reset(self, ratio, label):
        """Start-up at one channel; returns the model's calibration or None."""
        await self.tune(ratio)
        await self.write(CTRL, 1)
        locked = await self.until_state({LOCKED, CAL_ERROR}, CALIBRATION_US)
        state = await self.status()
        self.check(locked and state["state"] == LOCKED and state["lock"] == 1,
                   f"{label}: no lock within {CALIBRATION_US} us (state {state['state']})")
        counts = await self.counts()
        self.check(counts["rc_cycles"] == self.expected_rc_cycles(),
                   f"{label}: RC timer counted {counts['rc_cycles']} cycles, expected {self.expected_rc_cycles()}")
        expected = await self.check_calibration(cal.word(ratio), self.windows, counts["rc_cycles"], label)
        opened = self.gate_opened()
        self.check(all(event[2] == LOCKED and event[3] == 1 for event in opened),
                   f"{label}: clk_out opened before lock: {opened}")
        self.check_settled(ratio, label)
        self.dut._log.info(f"{label}: reference cycles in each state: {self.phase_cycles()}")
        return expected

    def check_settled(self, ratio, label):
        if self.loop is None:
            return
        vtune = self.loop.vtune
        band = int(self.dut.band.value)
        frequency = self.loop.table.frequency(band, vtune)
        error = frequency / (ratio * FREF) - 1
        self.dut._log.info(f"{label}: settled vtune {vtune:.4f} V, band {band}, {frequency / 1e9:.4f} GHz, "
                           f"error {error * 1e6:.0f} ppm")
        self.check(VTUNE_RANGE[0] <= vtune <= VTUNE_RANGE[1],
                   f"{label}: settled vtune {vtune:.4f} V outside {VTUNE_RANGE[0]} to {VTUNE_RANGE[1]} V")
        self.check(abs(error) < 1e-3, f"{label}: output {error * 1e6:.0f} ppm from the target at lock")


# CASES

@cocotb.test(timeout_time=300, timeout_unit="us")
@cocotb.parametrize(ratio=[8.0, 9.3, 10.75, 12.0, 13.2, 14.6, 16.0])
async def lock_from_reset(dut, ratio):
    bench = Bench(dut, table("tt"))
    await bench.start()
    await bench.lock_from_reset(ratio, f"N {ratio}")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def lowest_channel_fast_and_hot(dut):
    """N = 8.0 where the ring runs fastest, so band 0 must still reach 2.0 GHz inside the control range."""
    bench = Bench(dut, table("ff_hot_high"), rc_ns=RC_TIMER_NS["ff_hot_high"])
    await bench.start()
    await bench.lock_from_reset(8.0, "ff, 0.735 V, 110 C, N 8.0")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def band_search_cannot_succeed(dut):
    """A slow ring whose top band ends at 3.42 GHz, asked for 4.0 GHz."""
    typical = table("tt")
    bench = Bench(dut, typical.scaled(3.42e9 / typical.frequency(7, 0.45)))
    await bench.start()
    await bench.tune(16.0)
    await bench.write(CTRL, 1)
    ended = await bench.until_state({CAL_ERROR, LOCKED}, CALIBRATION_US)
    await Timer(10, unit="us")
    state = await bench.status()
    bench.check(ended and state["state"] == CAL_ERROR and state["cal_error"] == 1,
                f"state {state['state']}, cal_error {state['cal_error']}: not CAL_ERROR")
    bench.check(int(dut.en_clk.value) == 0 and not bench.gate_opened(), "clk_out opened")
    bench.check(int(dut.force_tap.value) == 2, f"loop not held open at vc_mid (force {int(dut.force_tap.value)})")
    bench.check(state["lock"] == 0, "lock reported in CAL_ERROR")
    counts = await bench.counts()
    await bench.check_calibration(cal.word(16.0), bench.windows, counts["rc_cycles"], "no band")
    bench.finish()


def band_edges(oscillator):
    """Targets just inside each band's 0.15 to 0.45 V span that are channels of 2.0 to 4.0 GHz."""
    targets, outside = [], []
    for band in range(8):
        for end, vtune, nudge in (("low", 0.15, 1.003), ("high", 0.45, 1 / 1.003)):
            ratio = oscillator.frequency(band, vtune) * nudge / FREF
            (targets if 8.0 <= ratio <= 16.0 else outside).append((band, end, ratio))
    return targets, outside


def edge_cases():
    """Every channel edge of the ss and ff tables; a missing table gives one case that fails."""
    cases = []
    for corner in ("ss", "ff"):
        try:
            targets, _ = band_edges(table(corner))
        except TableError:
            cases.append((corner, "all", "all"))
            continue
        cases += [(corner, band, end) for band, end, _ in targets]
    return cases


@cocotb.test(timeout_time=150, timeout_unit="us")
@cocotb.parametrize((("corner", "band", "end"), edge_cases()))
async def band_edge(dut, corner, band, end):
    oscillator = table(corner)
    targets, outside = band_edges(oscillator)
    for edge in outside:
        if edge[0] == band:
            dut._log.info(f"{corner} band {edge[0]} {edge[1]} edge at N {edge[2]:.3f} is not a channel")
    ratio = next(ratio for edge_band, edge_end, ratio in targets if (edge_band, edge_end) == (band, end))
    bench = Bench(dut, oscillator, rc_ns=RC_TIMER_NS[corner])
    await bench.start()
    await bench.lock_from_reset(ratio, f"{corner} band {band} {end} edge, N {ratio:.4f}")
    bench.finish()


def retune_partner(previous, ratio):
    """The nearest channel that the stored counts still hold and that takes a new trim."""
    for step in range(1, 40):
        for sign in (1, -1):
            candidate = ratio * (1 + sign * 0.005 * step)
            if not 8.0 <= candidate <= 16.0:
                continue
            retuned = cal.retune(previous, cal.word(candidate))
            if retuned is not None and retuned.trim != previous.trim:
                return candidate, retuned
    return None, None


@cocotb.test(timeout_time=300, timeout_unit="us")
async def retune_inside_band(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    previous = await bench.lock_from_reset(12.0, "before retune")
    assert previous is not None, bench.faults
    ratio, expected = retune_partner(previous, 12.0)
    assert ratio is not None, "no channel inside the band changes the trim"
    windows = len(bench.windows)
    written = now_ns()
    await bench.tune(ratio)
    relocked = await bench.until_state({LOCKED}, LOCK_US)
    state = await bench.status()
    bench.check(relocked and state["lock"] == 1, f"no lock after the retune to N {ratio:.4f}")
    bench.check(len(bench.windows) == windows, "band search ran for a retune inside the band")
    bench.check(state["band"] == previous.band, f"band moved from {previous.band} to {state['band']}")
    bench.check(state["trim"] == expected.trim, f"trim {state['trim']} after retune, model {expected.trim}")
    bench.check(state["trim"] != previous.trim, "trim not recomputed")
    bench.check(not [event for event in bench.gate if event[0] >= written and event[1] == 0],
                "clk_out closed during a retune inside the band")
    dut._log.info(f"retune 12.0 to {ratio:.4f}: trim {previous.trim} to {state['trim']}")
    bench.check_settled(ratio, "after retune")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def retune_outside_band(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    previous = await bench.lock_from_reset(9.0, "before retune")
    assert previous is not None, bench.faults
    ratio = 15.0
    assert cal.retune(previous, cal.word(ratio)) is None
    windows = len(bench.windows)
    written = now_ns()
    await bench.tune(ratio)
    closed = int(dut.en_clk.value)
    relocked = await bench.until_state({LOCKED, CAL_ERROR}, CALIBRATION_US)
    bench.check(closed == 0, "clk_out still open after a FREQ write outside the band")
    state = await bench.status()
    bench.check(relocked and state["state"] == LOCKED, f"no lock after the retune (state {state['state']})")
    bench.check(len(bench.windows) > windows, "band search did not run again")
    locked_at = now_ns()
    early = [event for event in bench.gate_opened(written) if event[0] < locked_at - 10]
    bench.check(not early, f"clk_out opened before the new lock: {early}")
    counts = await bench.counts()
    await bench.check_calibration(cal.word(ratio), bench.windows[windows:], counts["rc_cycles"], "after retune")
    bench.check_settled(ratio, "after retune")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def retune_during_band_search(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    await bench.tune(9.0)
    await bench.write(CTRL, 1)
    searching = await bench.until_state({BAND_SEARCH}, 20)
    while len(bench.windows) < 2:
        await RisingEdge(dut.search.window_done)
    await Timer(1, unit="us")
    windows = len(bench.windows)
    await bench.tune(14.0)
    locked = await bench.until_state({LOCKED, CAL_ERROR}, CALIBRATION_US)
    state = await bench.status()
    bench.check(searching and locked and state["state"] == LOCKED, f"no lock at N 14.0 (state {state['state']})")
    counts = await bench.counts()
    await bench.check_calibration(cal.word(14.0), bench.windows[windows:], counts["rc_cycles"], "restarted search")
    bench.check(not [event for event in bench.gate_opened() if event[2] != LOCKED], "clk_out opened before lock")
    bench.check_settled(14.0, "restarted search")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def recalibrate_when_locked(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    await bench.lock_from_reset(13.2, "before recalibration")
    windows = len(bench.windows)
    await bench.write(CTRL, 3)
    await Timer(20, unit="ns")
    state = await bench.status()
    bench.check(state["state"] == RC_TRIM and int(dut.en_clk.value) == 0, f"no RC trim after CTRL recalibrate "
                f"(state {state['state']}, en_clk {int(dut.en_clk.value)})")
    bench.check((await bench.read(CTRL)) == 1, "recalibrate bit does not clear itself")
    locked = await bench.until_state({LOCKED, CAL_ERROR}, CALIBRATION_US)
    bench.check(locked and int(dut.state.value) == LOCKED, "no lock after recalibration")
    counts = await bench.counts()
    await bench.check_calibration(cal.word(13.2), bench.windows[windows:], counts["rc_cycles"], "recalibration")
    bench.check_settled(13.2, "recalibration")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def lock_detector_one_percent_off(dut):
    bench = Bench(dut, table("tt"), error=0.01)
    await bench.start()
    await bench.tune(12.0)
    await bench.write(CTRL, 1)
    closed = await bench.until_state({LOCKING}, CALIBRATION_US)
    bench.check(closed, "loop never closed")
    await Timer(40, unit="us")
    bench.check(int(dut.lock.value) == 0 and not [1 for _, _, _, lock, _ in bench.gate if lock],
                "lock reported with the output 1% off")
    state = await bench.status()
    bench.check(state["lock"] == 0 and state["state"] == LOCKING, f"state {state['state']}, lock {state['lock']}")
    bench.check(not bench.gate_opened(), "clk_out opened with the output 1% off")
    ring = bench.loop.table.frequency(int(dut.band.value), bench.loop.vtune)
    dut._log.info(f"1% off: output {ring / (12.0 * FREF) - 1:+.4f} from target, lock {state['lock']}")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def lock_detector_across_retune(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    previous = await bench.lock_from_reset(12.0, "before retune")
    assert previous is not None, bench.faults
    expected = cal.retune(previous, cal.word(12.24))
    await bench.tune(12.24)
    written = now_ns()
    dropped = await bench.status()
    bench.check(dropped["lock"] == 0, "lock still set after the FREQ write")
    try:
        await with_timeout(RisingEdge(dut.lock), LOCK_US, "us")
    except SimTimeoutError:
        bench.check(False, f"no lock within {LOCK_US} us of the retune")
    elapsed = (now_ns() - written) / PERIOD_NS
    bench.check(elapsed >= 1024, f"lock set again {elapsed:.0f} cycles after the write")
    state = await bench.status()
    bench.check(expected is not None and (state["band"], state["trim"]) == (expected.band, expected.trim),
                f"band {state['band']} trim {state['trim']} after the retune, model {expected}")
    bench.check_settled(12.24, "lock after retune")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def override_for_test(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    await bench.lock_from_reset(13.2, "before override")
    await bench.write(OVERRIDE, 1 | (2 << 4) | (3 << 8) | (5 << 12) | (4 << 16))
    await Timer(40, unit="ns")
    state = await bench.status()
    bench.check((int(dut.band.value), int(dut.trim.value), int(dut.ctrim.value), int(dut.force_tap.value))
                == (3, 5, 4, 2), "override codes not on the outputs")
    bench.check((state["band"], state["trim"], state["ctrim"]) == (3, 5, 4), "STATUS does not show the override")
    bench.check(int(dut.en_clk.value) == 0, "clk_out open with vctrl forced by the override")
    await bench.write(OVERRIDE, 0)
    relocked = await bench.until_state({LOCKED}, LOCK_US)
    state = await bench.status()
    bench.check(relocked and state["lock"] == 1, f"no lock after the override was released (state {state['state']})")
    bench.check_settled(13.2, "after override")
    bench.finish()


@cocotb.test(timeout_time=300, timeout_unit="us")
async def bad_register_writes(dut):
    bench = Bench(dut, table("tt"))
    await bench.start()
    await bench.lock_from_reset(13.2, "before bad writes")
    before = {address: await bench.read(address) for address in (CTRL, FREQ, CAL, GAIN, OVERRIDE)}
    state = await bench.status()

    # FREQ OUTSIDE 8.0 TO 16.0
    for value in (cal.word(7.99), cal.word(16.01), 0x0020_0000, 0xFFFF_FFFF, 0):
        await bench.write(FREQ, value)
        after = await bench.status()
        bench.check(await bench.read(FREQ) == before[FREQ], f"FREQ changed by a write of {value:#x}")
        bench.check(after["freq_error"] == 1, f"no error bit for FREQ {value:#x}")
        bench.check(after["state"] == LOCKED and after["lock"] == 1, f"lock or state moved by FREQ {value:#x}")

    # UNMAPPED ADDRESSES
    for address in UNMAPPED:
        await bench.write(address, 0xFFFF_FFFF)
        bench.check(await bench.read(address) == 0, f"address {address:#04x} does not read zero")
    for address, value in before.items():
        bench.check(await bench.read(address) == value, f"register {address:#04x} changed by an unmapped write")
    await bench.write(STATUS, 0)
    bench.check((await bench.status())["state"] == state["state"], "STATUS write changed the state")

    # ACCEPTED WORD CLEARS THE ERROR
    await bench.write(FREQ, cal.word(13.2))
    after = await bench.status()
    bench.check(after["freq_error"] == 0, "error bit not cleared by a good FREQ write")
    bench.check(await bench.read(FREQ) == cal.word(13.2), "good FREQ write not taken")
    bench.finish()
