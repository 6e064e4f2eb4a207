"""Cases of the logic bench: pll_ctrl in Icarus, closed around the phase-domain plant."""

import json
import math
import os
from collections import namedtuple
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from sspll.measure import MeasureError, settled_window
from sspll.model import load_params
from sspll.plant import DIVIDER_HIGH, FLAG_DELAY, Controls, Plant

PERIOD_PS = 6400
APB_SETUP_PS = 100
SYNCHRONISER_CYCLES = 2
FRAC_BITS = 24
PPM_WINDOW = 1024               # reference cycles averaged for the 1 ppm test, 6.55 us
HOLD_CYCLES = 512               # cycles the channel must be held after it is reached
COLD_START_LIMIT = 40e-6        # the specification's cold start
COUNT_RESOLUTION = 7.5e6        # one count of the final 4 us band decision
DTC_ERROR = 1.02                # a DTC 2 % long, the edge of the servo's full-scale tolerance
CAL_CYCLES = 15625              # 100 us of calibration
CAL_TOLERANCE = 0.005
OFFSET_TOLERANCE = 0.25e-12     # slicer threshold left against e0 by the offset loop
SIGN_WINDOW = 1024
SIGN_TOLERANCE = 0.15
DTC_SHORT = 0.76                # full scale of a DTC too short for a period
DTC_SHORT_G0 = 3990
OUTPUTS = ("band", "code", "mod", "div_rst", "cp_en", "cp_preset", "wsel", "vt_mode",
           "gm_en", "gm_trim", "slicer_trim", "bias_en")

# registers
CONTROL, CHANNEL_INT, FRAC_LOW, FRAC_HIGH, STATUS, FLAGS, BAND, GAIN = range(8)
G0, GAIN_MIN, GAIN_MAX, CAL_STATUS = 8, 9, 10, 11
GM_TRIM = (12, 13, 14, 15)
BLANKING, TIMEOUT, SLICER_TRIM = 16, 17, 18
FLAG_SEARCH_REPEATED, FLAG_SLIP, FLAG_TRIM_RAILED = 1, 2, 8
CAL_RUNNING = 2

# divider disturbances in lock
RAMP = 0.7                      # divider delay ramp, oscillator periods
RAMP_CYCLES = 2000
RAMP_START = 0.25               # divider edge at the ramp's start, periods toward its direction
MOD_STEP_WINDOW = 0.75          # the divider edge is stepped back a period beyond this, periods
HANDOVER_WINDOW = 0.6           # the divider edge after the hand-over release and its step, periods
OFFSET_AVERAGE = 64
TRIM_BEYOND = 3e-12             # slicer threshold past the end of the trim's reach
GAIN_WATCH = 1024               # cycles the gain must hold once the trim has railed
GAIN_READ_EVERY = 16


Edge = namedtuple("Edge", "phase band lock error vtune gm_en cp_en cp_preset sign div_rst mod offset",
                  defaults=(0, 30, None))


class CaseFailed(Exception):
    """A check of a case did not hold; the case is counted, the run goes on."""


class CaseError(Exception):
    """A case could not run."""


def channel_word(f_ref, channel_hz):
    ratio = channel_hz / f_ref
    n_int = int(math.floor(ratio))
    frac = int(round((ratio - n_int) * 2**FRAC_BITS))
    if frac == 2**FRAC_BITS:
        n_int, frac = n_int + 1, 0
    return n_int, frac


class Harness:
    """One reference period at a time: read the logic at its falling edge, step the plant, drive it."""

    last = None

    def __init__(self, dut, params, temperature=None, seed=1):
        Harness.last = self
        self.dut = dut
        self.p = params
        temperature = params.temp_c if temperature is None else temperature
        self.plant = Plant(params, temperature=temperature, seed=seed)
        self.hooks = []
        self.actions = []
        self.pending = []
        self.apb_request = None
        self.apb_phase = None
        self.apb_result = None
        self.history = []
        self.channel_hz = None
        self.ratio = None
        self.release_cycle = None
        self.reached = None
        self.last_preset = -1
        self.outputs = None
        self.trace = [] if os.environ.get("LOGIC_TRACE") else None

    # time

    def ps(self, seconds):
        return self.origin + int(round(seconds * 1e12))

    async def until(self, when_ps):
        now = get_sim_time("ps")
        if when_ps > now:
            await Timer(when_ps - now, unit="ps")

    # start

    async def start(self, reset_cycles=2):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "div_clk", "early", "late",
                     "sign", "vt_low", "vt_high"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.origin = get_sim_time("ps")
        Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=True)
        self.set_channel(self.default_channel())
        await self.run(reset_cycles)
        self.release_cycle = len(self.history)
        self.later(lambda: setattr(dut.rst_n, "value", 1))

        # the reset synchroniser holds the logic for two more edges, and APB writes are lost there
        await self.run(SYNCHRONISER_CYCLES + 1)

    def later(self, action):
        """Run `action` early in the next reference period, clear of its falling edge."""
        self.actions.append(action)

    def default_channel(self):
        return (30 + 0xb851ec / 2**FRAC_BITS) * self.p.f_ref

    def set_channel(self, channel_hz):
        n_int, frac = channel_word(self.p.f_ref, channel_hz)
        self.word = (n_int, frac)
        self.ratio = n_int + frac / 2**FRAC_BITS
        self.channel_hz = self.ratio * self.p.f_ref

    async def write_channel(self, channel_hz):
        self.set_channel(channel_hz)
        n_int, frac = self.word
        await self.write(CHANNEL_INT, n_int)
        await self.write(FRAC_LOW, frac & 0xffff)
        await self.write(FRAC_HIGH, frac >> 16)
        self.reached = None

    # one reference period

    def read_controls(self):
        if self.outputs is None:
            self.outputs = [(name, getattr(self.dut, name)) for name in OUTPUTS]
        values = {}
        for name, handle in self.outputs:
            value = handle.value
            if not value.is_resolvable:
                raise CaseFailed(f"{name} is {value} at cycle {len(self.history)}")
            values[name] = int(value)
        return Controls(**values)

    async def cycle(self):
        dut = self.dut
        start = self.plant.time
        await self.until(self.ps(start))
        await ReadOnly()
        controls = self.read_controls()
        lock = int(dut.lock.value) if dut.lock.value.is_resolvable else -1
        # APB and queued actions change inputs just after the falling edge
        writes = [(start + APB_SETUP_PS * 1e-12, action) for action in self.actions]
        self.actions = []
        if self.apb_phase == "access":
            self.apb_result = (int(dut.prdata.value), int(dut.pslverr.value))
            self.apb_phase = None
            writes.append((start + APB_SETUP_PS * 1e-12, self._apb_idle))
        elif self.apb_phase == "setup":
            self.apb_phase = "access"
            writes.append((start + APB_SETUP_PS * 1e-12, self._apb_access))
        elif self.apb_request is not None:
            self.apb_phase = "setup"
            writes.append((start + APB_SETUP_PS * 1e-12, self._apb_setup))

        for hook in self.hooks:
            hook(self, len(self.history), controls)
        try:
            period = self.plant.step(controls)
        except ValueError as error:
            raise CaseFailed(f"plant: {error}") from error

        # plant outputs
        writes.append((period.edge + FLAG_DELAY, lambda period=period: self._flags(period)))
        for edge in period.divider_edges:
            writes.append((edge, self._divider_high))
            writes.append((edge + DIVIDER_HIGH, self._divider_low))
        self.history.append(Edge(period.phase, controls.band, lock, period.error, period.vtune,
                                 controls.gm_en, controls.cp_en, controls.cp_preset, period.sign,
                                 controls.div_rst, controls.mod, period.divider_offset))
        if self.trace is not None:
            state = self.dut.state.value
            self.trace.append((len(self.history) - 1, int(state) if state.is_resolvable else -1,
                               controls.band, controls.code, controls.mod, controls.div_rst,
                               controls.cp_en, controls.cp_preset, controls.wsel, controls.gm_en,
                               controls.slicer_trim, period.early, period.late, period.sign,
                               period.vt_low, period.vt_high, len(period.divider_edges),
                               round(period.error * 1e12, 3), round(period.vtune, 5),
                               round(self.ppm(), 3) if len(self.history) > PPM_WINDOW else "",
                               int(self.dut.gain.value) if self.dut.gain.value.is_resolvable else -1,
                               "" if period.divider_offset is None else round(period.divider_offset * 1e12, 2)))
        self._follow_channel()

        # drive everything that falls in this period
        # Nothing can be driven in the read-only step of the falling edge itself, so an edge that
        # falls exactly on it moves by 1 ps.
        end = self.ps(self.plant.time)
        earliest = self.ps(start) + 1
        events = sorted([(max(when, earliest), action) for when, action in self.pending]
                        + [(max(self.ps(t), earliest), action) for t, action in writes],
                        key=lambda e: e[0])
        self.pending = [e for e in events if e[0] >= end]
        for when, action in events:
            if when >= end:
                break
            await self.until(when)
            action()

    def _flags(self, period):
        dut = self.dut
        dut.early.value = period.early
        dut.late.value = period.late
        dut.sign.value = period.sign
        dut.vt_low.value = period.vt_low
        dut.vt_high.value = period.vt_high

    def _divider_high(self):
        self.dut.div_clk.value = 1

    def _divider_low(self):
        self.dut.div_clk.value = 0

    def _apb_setup(self):
        addr, data = self.apb_request
        self.dut.psel.value = 1
        self.dut.penable.value = 0
        self.dut.paddr.value = addr
        self.dut.pwrite.value = int(data is not None)
        self.dut.pwdata.value = data or 0

    def _apb_access(self):
        self.dut.penable.value = 1

    def _apb_idle(self):
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.apb_request = None

    async def apb(self, addr, data=None):
        self.apb_request = (addr, data)
        self.apb_result = None
        for _ in range(8):
            await self.cycle()
            if self.apb_result is not None and self.apb_request is None:
                return self.apb_result
        raise CaseError(f"APB access to {addr:#x} did not complete")

    async def write(self, addr, data):
        return (await self.apb(addr, data))[1]

    async def read(self, addr):
        data, error = await self.apb(addr)
        if error:
            raise CaseFailed(f"PSLVERR on a read of mapped address {addr:#x}")
        return data

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self):
                return True
        return False

    # frequency

    def ppm(self, k=None, window=PPM_WINDOW):
        """Average frequency error over the `window` edges ending at edge k, in ppm of the channel."""
        k = len(self.history) - 1 if k is None else k
        if k - window < 0:
            return math.inf
        cycles = self.history[k].phase - self.history[k - window].phase
        return (cycles / (window * self.ratio) - 1) * 1e6

    def _follow_channel(self):
        # A preset vtune can sit on the channel by chance during the search, which is not a start,
        # so a window that holds a preset cycle does not count.
        k = len(self.history) - 1
        if self.history[k].cp_preset:
            self.last_preset = k
        if k - PPM_WINDOW > self.last_preset and abs(self.ppm(k)) < 1.0:
            if self.reached is None:
                self.reached = k
        else:
            self.reached = None

    def held_for(self):
        """Cycles since the end of the first 1 ppm window that held."""
        return 0 if self.reached is None else len(self.history) - 1 - self.reached

    def reached_centre(self):
        """Edge at the centre of the first 1 ppm window that held to the end of the run."""
        try:
            centre = settled_window([entry.phase for entry in self.history], self.ratio,
                                    [not entry.cp_preset for entry in self.history], PPM_WINDOW)
        except MeasureError as error:
            raise CaseFailed(f"no 1 ppm test: {error}") from error
        if centre is None:
            raise CaseFailed(f"the last {PPM_WINDOW} cycles are not within 1 ppm ({self.summary()})")
        return centre

    def reached_time(self):
        """Time from reset release to the centre of the first 1 ppm window that held, the instant
        whose frequency that window's mean describes."""
        return (self.reached_centre() - self.release_cycle) * self.plant.t_ref

    # expectations

    def nearest_bands(self, temperature=None):
        temperature = self.plant.temperature if temperature is None else temperature
        distance = sorted((abs(self.plant.tuning.frequency(b, 0.6, temperature) - self.channel_hz), b)
                          for b in range(32))
        best = distance[0][0]
        return [b for d, b in distance if d <= best + COUNT_RESOLUTION]

    def band(self):
        return self.history[-1].band

    def locked(self):
        return self.history[-1].lock == 1

    def summary(self):
        return (f"band {self.band()}, lock {self.history[-1].lock}, vtune {self.history[-1].vtune:.3f} V, "
                f"{self.ppm():+.2f} ppm")


# case runner

def case_params():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise CaseError("LOGIC_PARAMS is not set")
    return load_params(path)


def record(name, verdict, reason="", **figures):
    path = os.environ.get("LOGIC_RESULTS")
    if not path:
        raise CaseError("LOGIC_RESULTS is not set")
    with open(path, "a") as results:
        results.write(json.dumps({"case": name, "verdict": verdict, "reason": reason,
                                  "figures": figures}) + "\n")


def write_trace(name):
    # a per-cycle table for debugging, only when LOGIC_TRACE names a folder
    folder = os.environ.get("LOGIC_TRACE")
    h = Harness.last
    if folder and h is not None and h.trace:
        columns = ("cycle state band code mod div_rst cp_en cp_preset wsel gm_en trim early late "
                   "sign vt_low vt_high div_edges error_ps vtune ppm gain offset_ps")
        lines = [columns.replace(" ", ",")] + [",".join(str(v) for v in row) for row in h.trace]
        Path(folder, f"{name}.csv").write_text("\n".join(lines) + "\n")


def case(function):
    """A cocotb test whose failed checks are recorded as a miss; anything else is a crash."""

    async def wrapper(dut):
        name = function.__name__
        figures = {}
        Harness.last = None
        try:
            reason = await function(dut, figures)
        except CaseFailed as failure:
            record(name, "fail", str(failure), **figures)
            return
        finally:
            write_trace(name)
        if reason:
            record(name, "fail", reason, **figures)
        else:
            record(name, "pass", **figures)

    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__qualname__
    return cocotb.test()(wrapper)


# shared sequences

async def reach_channel(h, limit_cycles, hold=HOLD_CYCLES):
    """Run until the channel has been held within 1 ppm for `hold` cycles, or the limit."""
    return await h.run(limit_cycles, until=lambda h: h.held_for() >= hold)


async def cold_start(dut, channel_hz, temperature=None, limit=COLD_START_LIMIT, seed=1, setup=None):
    h = Harness(dut, case_params(), temperature=temperature, seed=seed)
    if setup:
        setup(h)
    await h.start()
    if abs(channel_hz - h.channel_hz) > 1.0:
        await h.write_channel(channel_hz)
    # a start stamped at the limit has its window's second half and the hold still to run
    cycles = int(limit / h.plant.t_ref) + PPM_WINDOW // 2 + HOLD_CYCLES
    reached = await reach_channel(h, cycles)
    return h, reached


def check_band(h, figures, temperature=None, expected=None):
    expected = h.nearest_bands(temperature) if expected is None else expected
    figures["band"] = h.band()
    figures["expected_bands"] = expected
    if h.band() not in expected:
        return f"band {h.band()} where {expected} lie nearest the channel"
    return ""


def check_cold_start(h, reached, figures, limit=COLD_START_LIMIT, expected=None):
    if not reached:
        return f"not within 1 ppm and held by {limit * 1e6:.0f} us ({h.summary()})"
    figures["cold_start_us"] = round(h.reached_time() * 1e6, 3)
    if h.reached_time() > limit:
        return f"within 1 ppm only after {h.reached_time() * 1e6:.1f} us"
    if not h.locked():
        return f"within 1 ppm but LOCK is low ({h.summary()})"
    return check_band(h, figures, expected=expected)


def ideal_gain(h):
    """Four times the code of one channel period, from a straight fit of the plant's DTC."""
    p = h.p
    codes = range(0, 1024, 8)
    delays = [p.dtc_delay(code) for code in codes]
    mean_code = sum(codes) / len(codes)
    mean_delay = sum(delays) / len(delays)
    slope = (sum((c - mean_code) * (d - mean_delay) for c, d in zip(codes, delays))
             / sum((c - mean_code)**2 for c in codes))
    return 4 / (h.channel_hz * slope * h.plant.dtc_scale)


async def hold_lock(h):
    """Run until LOCK has stayed high for HOLD_CYCLES, within the cold start limit."""
    start = len(h.history)

    def settled(h):
        recent = h.history[max(start, len(h.history) - HOLD_CYCLES):]
        return len(recent) == HOLD_CYCLES and all(entry.lock == 1 for entry in recent)

    return await h.run(int(COLD_START_LIMIT / h.plant.t_ref) + HOLD_CYCLES, until=settled)


async def locked_at(dut, channel_hz, figures, temperature=None, setup=None, seed=1, within_ppm=True):
    """Cold start to a held lock; raises CaseFailed when the loop never gets there.

    Without within_ppm only LOCK must have held, because a DTC gain that is still off leaves a
    step in the phase at every wrap of the residue, and a short average then reads above 1 ppm."""
    if within_ppm:
        h, reached = await cold_start(dut, channel_hz, temperature=temperature, setup=setup, seed=seed)
        if not reached or not h.locked():
            raise CaseFailed(f"no lock to start the case from ({h.summary()})")
        figures["lock_us"] = round(h.reached_time() * 1e6, 3)
        return h
    h = Harness(dut, case_params(), temperature=temperature, seed=seed)
    if setup:
        setup(h)
    await h.start()
    await h.write_channel(channel_hz)
    if not await hold_lock(h):
        raise CaseFailed(f"LOCK not held for {HOLD_CYCLES} cycles to start the case from ({h.summary()})")
    figures["lock_us"] = round((len(h.history) - HOLD_CYCLES - h.release_cycle) * h.plant.t_ref * 1e6, 3)
    return h


# cold start

async def _cold_start_case(dut, figures, channel_mhz):
    h, reached = await cold_start(dut, channel_mhz * 1e6)
    return check_cold_start(h, reached, figures)


@case
async def cold_start_4680(dut, figures):
    return await _cold_start_case(dut, figures, 4680)


@case
async def cold_start_4800(dut, figures):
    return await _cold_start_case(dut, figures, 4800)


@case
async def cold_start_4920(dut, figures):
    return await _cold_start_case(dut, figures, 4920)


# DTC gain calibration

async def _calibration(dut, figures, channel_hz, slicer_shift=0.0):
    def setup(h):
        h.plant.dtc_scale = DTC_ERROR
        h.plant.slicer_offset += slicer_shift

    h = await locked_at(dut, channel_hz, figures, setup=setup, within_ppm=False)
    target = ideal_gain(h)
    start = await h.read(GAIN)
    await h.run(CAL_CYCLES)
    gain = await h.read(GAIN)
    status = await h.read(CAL_STATUS)
    trim = await h.read(SLICER_TRIM)
    trim = trim - 64 if trim >= 32 else trim
    threshold = h.plant.slicer_offset + trim * h.plant.slicer_trim_step
    signs = [entry.sign for entry in h.history[-SIGN_WINDOW:]]
    sign_mean = sum(signs) / len(signs)
    figures.update(gain_start=start, gain=gain, gain_target=round(target, 1),
                   shift=status >> 2, cal_failed=status & 1, trim=trim,
                   threshold_ps=round(threshold * 1e12, 3), sign_mean=round(sign_mean, 3))
    if abs(threshold) > OFFSET_TOLERANCE or abs(sign_mean - 0.5) > SIGN_TOLERANCE:
        return (f"slicer threshold {threshold * 1e12:+.2f} ps from e0 with trim {trim}, "
                f"sign averaging {sign_mean:.2f}")
    if status & 1:
        return f"calibration failed with the gain at {gain}"
    if not h.locked():
        return f"lock lost during calibration ({h.summary()})"
    if abs(gain / target - 1) > CAL_TOLERANCE:
        return (f"gain {gain} is {100 * (gain / target - 1):+.2f} % from {target:.0f} after "
                f"{CAL_CYCLES} cycles (started at {start})")
    figures["ppm"] = round(h.ppm(), 3)
    if abs(h.ppm()) > 1:
        return f"calibrated, but {h.ppm():+.2f} ppm from the channel"
    return ""


@case
async def dtc_cal_4687(dut, figures):
    return await _calibration(dut, figures, 4687e6)


@case
async def dtc_cal_4688(dut, figures):
    return await _calibration(dut, figures, 4688e6)


@case
async def dtc_cal_integer(dut, figures):
    # at N = 30 the residue never changes, so the gain must hold exactly
    def setup(h):
        h.plant.dtc_scale = DTC_ERROR

    h = await locked_at(dut, 30 * 156.25e6, figures, setup=setup, within_ppm=False)
    start = await h.read(GAIN)
    await h.run(CAL_CYCLES // 2)
    gain = await h.read(GAIN)
    status = await h.read(CAL_STATUS)
    figures.update(gain_start=start, gain=gain, cal_running=(status >> 1) & 1)
    if not (status >> 1) & 1:
        return "calibration is not running, so holding the gain shows nothing"
    if gain != start:
        return f"gain moved from {start} to {gain} at an integer ratio"
    return ""


@case
async def detector_offset(dut, figures):
    # the slicer threshold 1 ps further from e0 than the corner's own: the offset loop must null it first
    return await _calibration(dut, figures, 4688e6, slicer_shift=math.copysign(1e-12, case_params().slicer_offset))


# band search and FLL

@case
async def band_edge(dut, figures):
    # A channel 2 MHz above the midpoint, at 0.6 V, between the first band under 4.8 GHz and its
    # faster neighbour, so that the faster band lies nearer.
    params = case_params()
    probe = Plant(params, temperature=params.temp_c)
    frequencies = [probe.tuning.frequency(b, 0.6, params.temp_c) for b in range(32)]
    band = next(b for b in range(32) if frequencies[b] < 4.80e9)
    middle = (frequencies[band - 1] + frequencies[band]) / 2
    channel = middle + 2e6
    figures["channel_mhz"] = round(channel / 1e6, 3)
    h, reached = await cold_start(dut, channel)
    reason = check_cold_start(h, reached, figures)
    if not reason and not 0.45 <= h.history[-1].vtune <= 0.75:
        reason = f"locked with vtune at {h.history[-1].vtune:.3f} V, outside the accept window"
    return reason


@case
async def fll_15_periods(dut, figures):
    # the divider's first count after the search ends 15 oscillator periods late
    set_once, used = [], []

    def setup(h):
        def offset(h, k, controls):
            if controls.cp_preset:
                h.plant.release_offset = 15
                set_once.append(k)
            elif set_once and h.plant.release_offset == 0 and not used:
                used.append(k)
        h.hooks.append(offset)

    h, reached = await cold_start(dut, 4800e6, setup=setup)
    if not used:
        return "the FLL release never took the 15-period offset"
    figures["offset_release_cycle"] = used[0] - h.release_cycle
    return check_cold_start(h, reached, figures)


@case
async def band_misread(dut, figures):
    h, reached = await cold_start(dut, 4800e6, setup=misread_setup)
    figures["search_band"] = h.search_band
    if h.search_band is None:
        return "the search never ended"
    reason = check_cold_start(h, reached, figures, limit=COLD_START_LIMIT, expected=retry_bands(h, h.search_band))
    if not reason and h.search_band == h.band():
        reason = f"the search was not misread (band {h.search_band})"
    return reason


def retry_bands(h, search_band):
    """The first band, stepping faster from the misread one, that holds the channel with vtune
    inside the accept window, where the FLL locks. It need not be the band nearest at 0.6 V."""
    low, high = h.p.vtmon_accept
    temperature = h.plant.temperature
    for band in range(search_band - 1, -1, -1):
        if h.plant.tuning.frequency(band, low, temperature) <= h.channel_hz <= h.plant.tuning.frequency(band, high, temperature):
            return [band]
    return []


def misread_setup(h):
    # While the search counts, the oscillator reads fast by the distance from the channel to the
    # first slower band that cannot reach it with vtune inside the accept window, so the search
    # ends there and the FLL must step back once the offset is gone. The band next to the nearest
    # one can often still lock inside the window, and then no retry would happen.
    h.search_band = None
    offsets = {}

    def offset(h, k, controls):
        if controls.cp_preset:
            if h.channel_hz not in offsets:
                temperature = h.plant.temperature
                high = h.p.vtmon_accept[1]
                slower = next(b for b in range(h.nearest_bands()[0] + 1, 32)
                              if h.plant.tuning.frequency(b, high, temperature) < h.channel_hz)
                offsets[h.channel_hz] = h.channel_hz - h.plant.tuning.frequency(slower, 0.6, temperature)
            h.plant.frequency_offset = offsets[h.channel_hz]
        elif h.plant.frequency_offset:
            h.plant.frequency_offset = 0.0
            h.search_band = controls.band

    h.hooks.append(offset)


@case
async def vtune_rail(dut, figures):
    # vtune stuck at the low rail once the FLL closes: two retries, then a new search and its flag
    def setup(h):
        def stick(h, k, controls):
            if controls.cp_en:
                h.plant.vtune_hold = 0.0
        h.hooks.append(stick)

    h = Harness(dut, case_params())
    setup(h)
    await h.start()
    bands = []

    def watch(h):
        if h.history[-1].cp_en and (not bands or bands[-1] != h.band()):
            bands.append(h.band())
        return False

    await h.run(int(COLD_START_LIMIT / h.plant.t_ref), until=watch)
    flags = await h.read(FLAGS)
    figures.update(fll_bands=bands, flags=flags)
    if h.locked():
        return "LOCK asserted with vtune at a rail"
    if not flags & FLAG_SEARCH_REPEATED:
        return f"no repeated-search flag after FLL attempts in bands {bands}"
    if len(bands) < 3:
        return f"only {len(bands)} FLL attempts (bands {bands}) before the flag"
    return ""


@case
async def channel_write(dut, figures):
    h = await locked_at(dut, 4700e6, figures)
    figures["band_4700"] = h.band()
    await h.write_channel(4900e6)
    start = len(h.history)
    reached = await reach_channel(h, int(COLD_START_LIMIT / h.plant.t_ref))
    if not reached or not h.locked():
        return f"no lock at 4900 MHz after the write ({h.summary()})"
    figures["relock_us"] = round((h.reached_centre() - start) * h.plant.t_ref * 1e6, 3)
    return check_band(h, figures)


# disturbances in lock

def lock_held(h, since):
    lost = [k for k in range(since, len(h.history)) if h.history[k].lock != 1]
    return lost[0] if lost else None


def handover(history):
    """First edge of the last stretch with the Gm on."""
    k = len(history)
    while k > 0 and history[k - 1].gm_en:
        k -= 1
    if k == len(history):
        raise CaseFailed("the loop is not tracking")
    return k


def tracking_releases(history, since=0):
    """Edges from `since` on where the divider reset rises while the Gm is on."""
    return [k for k in range(max(since, 1), len(history))
            if history[k].div_rst and not history[k - 1].div_rst and history[k].gm_en]


def divider_steps(offsets, t_vco):
    """Whole-period jumps of the divider edge against the DTC edge between paired neighbours, as
    (index, periods), positive when the edge moved later. None marks a period with no pair, and no
    jump is taken across it."""
    if not t_vco > 0:
        raise ValueError(f"oscillator period {t_vco!r} is not positive")
    if not any(offset is not None for offset in offsets):
        raise ValueError("no divider edge was paired with a DTC edge")
    steps = []
    for k in range(1, len(offsets)):
        before, after = offsets[k - 1], offsets[k]
        if before is None or after is None:
            continue
        if not (math.isfinite(before) and math.isfinite(after)):
            raise ValueError(f"divider offset {before!r} or {after!r} at {k} is not a time")
        jump = (after - before) / t_vco
        if abs(jump) > 0.5:
            steps.append((k, round(jump)))
    return steps


def mean_offset(history, t_vco, count=OFFSET_AVERAGE):
    """Mean divider edge against the DTC edge over the last `count` paired edges, in periods."""
    offsets = [entry.offset for entry in history if entry.offset is not None][-count:]
    if len(offsets) < count:
        raise CaseFailed(f"only {len(offsets)} paired divider edges to place the edge")
    return sum(offsets) / len(offsets) / t_vco


def ramp_start_delay(params, channel_hz, start):
    """Extra divider delay that lands the released divider edge `start` periods from the DTC edge.

    In tracking the sample sits e0 after a rising crossing, and the released divider counts from
    the next one, so its edge lies a period and its delay, less e0, after the DTC edge."""
    t_vco = 1 / channel_hz
    return start * t_vco - (t_vco + params.divider_delay - params.e0)


@case
async def divider_drift(dut, figures):
    h = await locked_at(dut, 4800e6, figures)
    band = h.band()
    t_vco = 1 / h.channel_hz
    since = len(h.history)
    start = handover(h.history)
    figures["start_t"] = round(mean_offset(h.history, t_vco), 3)
    h.plant.ramp_divider_delay(RAMP * t_vco, RAMP_CYCLES)
    await h.run(RAMP_CYCLES + HOLD_CYCLES)
    lost = lock_held(h, since)
    releases = tracking_releases(h.history, start)
    figures["end_t"] = round(mean_offset(h.history, t_vco), 3)
    figures["drift_ps"] = round(h.plant.divider_delay_extra * 1e12, 1)
    figures["releases_after_handover"] = [k - start for k in releases]
    if lost is not None:
        return f"LOCK fell {lost - since} cycles into the 0.7 T ramp"
    if not releases:
        return "the divider was never released after the hand-over"
    if h.band() != band:
        return f"band changed from {band} to {h.band()}"
    if abs(h.ppm()) > 1:
        return f"{h.ppm():+.2f} ppm at the end of the ramp"
    return ""


async def _divider_ramp(dut, figures, direction):
    # The ramp starts 0.25 T from the DTC edge on its own side, so it must pass 0.75 T, and the
    # modulus steps must leave the edge one period back in all. The logic may step and return in
    # between, and only the net count is judged. The divider's delay is set so that its release
    # lands the edge at the start itself, because with the corners' own delays the release lands
    # it 2.1 to 3.6 T late and the ramp's start would be left to the hand-over steps.
    def setup(h):
        h.plant.divider_delay_extra = ramp_start_delay(h.p, 4800e6, direction * RAMP_START)

    h = await locked_at(dut, 4800e6, figures, setup=setup)
    band = h.band()
    t_vco = 1 / h.channel_hz
    since = len(h.history)
    figures["start_t"] = round(mean_offset(h.history, t_vco), 3)
    h.plant.ramp_divider_delay(direction * RAMP * t_vco, RAMP_CYCLES)
    await h.run(RAMP_CYCLES + HOLD_CYCLES)
    flags = await h.read(FLAGS)
    lost = lock_held(h, since)
    try:
        steps = divider_steps([entry.offset for entry in h.history[since:]], t_vco)
    except ValueError as error:
        raise CaseFailed(str(error)) from error
    end = mean_offset(h.history, t_vco)
    figures.update(end_t=round(end, 3), steps=[periods for _, periods in steps],
                   releases=len(tracking_releases(h.history, since)), flags=flags)
    if lost is not None:
        return f"LOCK fell {lost - since} cycles into the ramp"
    if abs(figures["start_t"]) > HANDOVER_WINDOW:
        return f"the divider edge starts {figures['start_t']:+.2f} T from the DTC edge after the hand-over"
    if flags & FLAG_SLIP:
        return "slip flag set by a slow drift"
    if not any(periods == -direction for _, periods in steps):
        return f"no modulus step back by a period (steps {[periods for _, periods in steps]})"
    if sum(periods for _, periods in steps) != -direction:
        return f"the divider edge was stepped by {sum(periods for _, periods in steps):+d} periods in all, not {-direction:+d}"
    if abs(end) > MOD_STEP_WINDOW:
        return f"the divider edge ends {end:+.2f} T from the DTC edge"
    if h.band() != band:
        return f"band changed from {band} to {h.band()}"
    if abs(h.ppm()) > 1:
        return f"{h.ppm():+.2f} ppm at the end of the ramp"
    return ""


@case
async def divider_ramp_late(dut, figures):
    return await _divider_ramp(dut, figures, 1)


@case
async def divider_ramp_early(dut, figures):
    return await _divider_ramp(dut, figures, -1)


async def _cycle_slip(dut, figures, periods):
    h = await locked_at(dut, 4800e6, figures)
    since = len(h.history)
    h.plant.slip(periods)
    h.reached = None
    reached = await reach_channel(h, int(20e-6 / h.plant.t_ref))
    lost = lock_held(h, since)
    flags = await h.read(FLAGS)
    figures.update(flags=flags)
    if lost is None:
        return f"LOCK never fell after a slip of {periods:+d} oscillator period"
    figures["lost_after_cycles"] = lost - since
    if not flags & FLAG_SLIP:
        return "no slip flag"
    if not reached or not h.locked():
        return f"no relock within 20 us of the slip ({h.summary()})"
    figures["relock_us"] = round((h.reached_centre() - since) * h.plant.t_ref * 1e6, 3)
    return ""


@case
async def cycle_slip(dut, figures):
    # the oscillator gains a cycle, so the divider edge comes a period early
    return await _cycle_slip(dut, figures, -1)


@case
async def cycle_slip_late(dut, figures):
    return await _cycle_slip(dut, figures, 1)


@case
async def temperature_drift(dut, figures):
    # lock at -40 C, then the die heats to 125 C within the run
    h = await locked_at(dut, 4800e6, figures, temperature=-40.0)
    band = h.band()
    since = len(h.history)
    ramp = 3000

    def heat(h, k, controls):
        h.plant.temperature = -40.0 + 165.0 * min(k - since, ramp) / ramp

    # The loop lags the ramp by up to 15 ps at slow and takes that back once the ramp stops, so the
    # last frequency window begins a hold's length after it.
    h.hooks.append(heat)
    await h.run(ramp + HOLD_CYCLES + PPM_WINDOW)
    lost = lock_held(h, since)
    figures.update(vtune_start=round(h.history[since].vtune, 3), vtune_end=round(h.history[-1].vtune, 3))
    if lost is not None:
        return f"LOCK fell {lost - since} cycles into the ramp at {h.plant.temperature:.0f} C"
    if h.band() != band:
        return f"band changed from {band} to {h.band()}"
    if abs(h.ppm()) > 1:
        return f"{h.ppm():+.2f} ppm at 125 C"
    return ""


# calibration that cannot succeed

@case
async def dtc_short(dut, figures):
    # Full scale 0.76 of nominal (203 ps at 4800 MHz, 97 % of a period), so the gain that a period
    # needs lies above the clamp. G0 is written just under the clamp, because from the reset gain
    # the 24 % error breaks the lock before dtc_cal runs.
    params = case_params()
    h = Harness(dut, params)
    h.plant.dtc_scale = DTC_SHORT
    await h.start()
    await h.write(G0, DTC_SHORT_G0)
    await h.write_channel(4800e6)
    if not await hold_lock(h):
        return f"LOCK not held for {HOLD_CYCLES} cycles to calibrate from ({h.summary()})"
    since = len(h.history)
    failed_at = None
    for _ in range(CAL_CYCLES // 256):
        await h.run(256)
        status = await h.read(CAL_STATUS)
        if status & 1:
            failed_at = len(h.history)
            break
    if failed_at is None:
        gain = await h.read(GAIN)
        lost = lock_held(h, since)
        where = f", LOCK fell {lost - since} cycles after it had held" if lost is not None else ""
        return f"calibration never failed (gain {gain}, target {ideal_gain(h):.0f}{where})"
    frozen = await h.read(GAIN)
    await h.run(1024)
    later = await h.read(GAIN)
    limit = await h.read(GAIN_MAX)
    figures.update(gain=frozen, gain_later=later, gain_max=limit, target=round(ideal_gain(h)))
    if later != frozen:
        return f"gain moved from {frozen} to {later} after the flag"
    if frozen != limit:
        return f"flag set with the gain at {frozen}, not at the upper clamp {limit} that a short DTC needs"
    return ""


@case
async def slicer_trim_rail(dut, figures):
    # The slicer threshold lies 3 ps beyond the trim's reach on the late side (32 measured steps), so
    # the trim rails at its bottom while the offset loop runs fast, before dtc_cal starts. Held at a rail, dtc_cal
    # would still move the gain by a few steps between the residue wraps of 4688 MHz.
    def setup(h):
        h.plant.dtc_scale = DTC_ERROR
        h.plant.slicer_offset = 32 * h.plant.slicer_trim_step + TRIM_BEYOND

    h = await locked_at(dut, 4688e6, figures, setup=setup, within_ppm=False)
    railed_at = None
    for _ in range(CAL_CYCLES // 256):
        if await h.read(FLAGS) & FLAG_TRIM_RAILED:
            railed_at = len(h.history)
            break
        await h.run(256)
    trim = await h.read(SLICER_TRIM)
    figures["trim"] = trim - 64 if trim >= 32 else trim
    if railed_at is None:
        return f"no trim flag within {CAL_CYCLES} cycles with the trim at {figures['trim']}"
    figures["flag_after_handover_cycles"] = railed_at - handover(h.history)
    gains = []
    while len(h.history) < railed_at + GAIN_WATCH:
        gains.append(await h.read(GAIN))
        await h.run(GAIN_READ_EVERY)
    status = await h.read(CAL_STATUS)
    figures.update(gain=gains[0], gain_low=min(gains), gain_high=max(gains), cal_running=(status >> 1) & 1)
    if min(gains) != max(gains):
        return f"the gain moved between {min(gains)} and {max(gains)} after the trim flag"
    return ""


# registers

RESET_VALUES = {CONTROL: 0x000f, CHANNEL_INT: 30, FRAC_LOW: 0x51ec, FRAC_HIGH: 0x00b8, FLAGS: 0,
                GAIN: 3304, G0: 3304, GAIN_MIN: 2400, GAIN_MAX: 4000, GM_TRIM[0]: 0x5555,
                GM_TRIM[1]: 0x5555, GM_TRIM[2]: 0x5555, GM_TRIM[3]: 0x5555, BLANKING: 266,
                TIMEOUT: 900, SLICER_TRIM: 0}


@case
async def registers(dut, figures):
    h = Harness(dut, case_params())
    await h.start()
    wrong = []
    for addr, value in RESET_VALUES.items():
        read = await h.read(addr)
        if read != value:
            wrong.append(f"{addr:#x} reads {read:#x} after reset, not {value:#x}")

    # read back what was written
    for addr, value in ((G0, 3100), (GAIN_MIN, 2500), (GAIN_MAX, 3900), (BLANKING, 300),
                        (TIMEOUT, 1400), (GM_TRIM[2], 0x1b1b)):
        if await h.write(addr, value):
            wrong.append(f"PSLVERR on a write to {addr:#x}")
        read = await h.read(addr)
        if read != value:
            wrong.append(f"{addr:#x} reads {read:#x} after a write of {value:#x}")

    # unmapped addresses
    for addr in (0x13, 0x20, 0x3f):
        data, error = await h.apb(addr)
        if not error:
            wrong.append(f"no PSLVERR on a read of {addr:#x}")
        if not await h.write(addr, 0xffff):
            wrong.append(f"no PSLVERR on a write to {addr:#x}")
    if await h.read(G0) != 3100:
        wrong.append("a write to an unmapped address changed G0")

    # reset again brings the reset values back
    dut.rst_n.value = 0
    await h.run(2)
    dut.rst_n.value = 1
    await h.run(4)
    for addr in (G0, GAIN_MIN, TIMEOUT):
        read = await h.read(addr)
        if read != RESET_VALUES[addr]:
            wrong.append(f"{addr:#x} reads {read:#x} after a second reset")
    figures["checks_failed"] = len(wrong)
    return "; ".join(wrong[:4])


# cold start for the model

@cocotb.test()
async def cold_start_probe(dut):
    channel_hz = float(os.environ["LOGIC_CHANNEL_HZ"])
    retry = os.environ.get("LOGIC_RETRY") == "1"
    limit = float(os.environ["LOGIC_LIMIT_S"])
    temperature = float(os.environ["LOGIC_TEMP_C"])
    h, reached = await cold_start(dut, channel_hz, temperature=temperature, limit=limit,
                                  setup=misread_setup if retry else None)
    result = {"reached": bool(reached), "summary": h.summary(), "band": h.band(), "temp_c": temperature,
              "jitter_s": h.plant.reference_jitter, "reference": h.plant.reference_kind}
    if reached:
        result["time_s"] = h.reached_time()
    if retry:
        result["search_band"] = h.search_band
    write_trace("cold_start_probe")
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(result))
