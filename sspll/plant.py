"""Phase-domain plant of the analog loop, stepped once a reference period around the logic."""

import heapq
import math
import random
from dataclasses import dataclass, field

from sspll.model import REFERENCE_KINDS

VDD = 1.2
BIAS_SETTLE = 2e-6              # bias block settling, from its budget
GM_PULSE_DELAY = 0.33e-9        # hold to pulse
GM_PULSE_WIDTH = 0.8e-9         # Tp
FLAG_DELAY = 2.6e-9             # PFD flags, slicer and vtmon read, after the reference edge
DIVIDER_HIGH = 1.6e-9           # width of the divider's output pulse
SLICER_NOISE = 0.17e-12         # 4 mV of comparator noise on a 24 mV/ps crossing, rms
SUBSTEP = 0.4e-9
TUNING_STEP = 0.01              # V, grid of the tuning table taken from the model
TEMPERATURE_STEP = 5.0          # C, grid of the tuning table in temperature


@dataclass
class Controls:
    """Logic outputs that the analog side sees during one reference period."""

    band: int = 16
    code: int = 0
    mod: int = 30
    div_rst: int = 1
    cp_en: int = 0
    cp_preset: int = 0
    wsel: int = 0
    vt_mode: int = 0
    gm_en: int = 0
    gm_trim: int = 0                # not modelled: the detector charge is the corner's own
    slicer_trim: int = 0
    bias_en: int = 0


@dataclass
class Period:
    """What the analog side returns for one reference edge."""

    edge: float                      # reference edge, s
    sample: float                    # DTC edge, which is also the sampling instant, s
    phase: float                     # oscillator phase at the reference edge, cycles
    error: float                     # sampling instant against e0, s (positive: oscillator early)
    vtune: float
    early: int = 0
    late: int = 0
    sign: int = 0
    vt_low: int = 0
    vt_high: int = 0
    divider_edges: list = field(default_factory=list)   # rising div_out edges, s
    divider_offset: float = None     # divider edge against the DTC edge it pairs with, s (positive: late)


class TuningTable:
    """The model's oscillator tuning on a fine vtune grid, so that each lookup is a table read."""

    def __init__(self, params):
        self.params = params
        self.grids = {}
        self.pairs = {}
        self.points = int(round(VDD / TUNING_STEP)) + 1
        self.last = None

    def _grid(self, band, temperature_key):
        key = (band, temperature_key)
        if key not in self.grids:
            temp_c = temperature_key * TEMPERATURE_STEP
            self.grids[key] = [self.params.oscillator_frequency(band, i * TUNING_STEP, temp_c)
                               for i in range(self.points)]
        return self.grids[key]

    def frequency(self, band, vtune, temp_c):
        # a substep's end is the next one's start, so the last lookup is kept
        key = (band, vtune, temp_c)
        if key == self.last:
            return self.value
        pair = self.pairs.get((band, temp_c))
        if pair is None:
            low_key = math.floor(temp_c / TEMPERATURE_STEP)
            weight = temp_c / TEMPERATURE_STEP - low_key
            pair = self.pairs[band, temp_c] = (self._grid(band, low_key), self._grid(band, low_key + 1), weight)
        low, high, weight = pair
        position = min(max(vtune, 0.0), VDD) / TUNING_STEP
        i = min(int(position), self.points - 2)
        t = position - i
        values = [grid[i] + t * (grid[i + 1] - grid[i]) for grid in (low, high)]
        # temperature is interpolated in 1/f^2, as the bank capacitance moves
        inverse_square = (1 - weight) / values[0]**2 + weight / values[1]**2
        self.last, self.value = key, 1.0 / math.sqrt(inverse_square)
        return self.value


def reference_jitter(params):
    """White timing noise of one reference edge (s rms) and the reference kind that gives it, the
    worse of the CMOS and the sine reference, as the port takes either."""
    spread = {kind: math.sqrt(sum(white for white, _ in params.reference_path(kind).values()))
              for kind in REFERENCE_KINDS}
    kind = max(REFERENCE_KINDS, key=lambda name: spread[name])
    return spread[kind], kind


def detector_charge(params, error, f_vco):
    """Charge of one sample taken `error` (s) after e0 on an oscillator at f_vco.

    The held level is the same function of phase as on the tank that measured the curve, so the
    error is taken in oscillator periods. The sampled sine repeats every period and mirrors about
    each quarter period, so a phase beyond the table's quarter period is folded back into it.
    """
    phase = error * f_vco
    phase -= math.floor(phase + 0.5)
    if phase > 0.25:
        phase = 0.5 - phase
    elif phase < -0.25:
        phase = -0.5 - phase
    return float(params.detector_charge(phase / params.tank_hz))


def check_detector_reach(params):
    quarter = 0.25 / params.tank_hz
    if params.detector_error[0] > -quarter * (1 - 1e-6) or params.detector_error[-1] < quarter * (1 - 1e-6):
        raise ValueError(f"{params.corner}: the detector curve spans {params.detector_error[0] * 1e12:.1f} to "
                         f"{params.detector_error[-1] * 1e12:.1f} ps, short of a quarter period of its tank")


class Plant:
    """Oscillator, filter, DTC, divider, PFD and pump, detector, slicer and vtmon of one corner.

    Time runs in windows of one reference period, from one falling edge of the reference clock to
    the next, during which the logic outputs stand still. The reference edge lies in the middle of
    each window.
    """

    def __init__(self, params, temperature=27.0, seed=1):
        if params.divider_delay is None:
            raise ValueError(f"{params.corner}: the parameters carry no divider delay")
        if params.pfd_reset_delay is None:
            raise ValueError(f"{params.corner}: the parameters carry no PFD reset delay")
        check_detector_reach(params)
        self.p = params
        self.t_ref = 1.0 / params.f_ref
        self.tuning = TuningTable(params)
        self.dtc_zero = params.dtc_delay(0)
        self.random = random.Random(seed)
        self.temperature = temperature

        # disturbances that a testbench may set
        self.dtc_scale = 1.0
        self.slicer_offset = params.slicer_offset
        if not params.slicer_trim_step or params.slicer_trim_step <= 0:
            raise ValueError("the parameters hold no measured slicer trim step")
        self.slicer_trim_step = params.slicer_trim_step
        self.divider_delay_extra = 0.0
        self.frequency_offset = 0.0
        self.vtune_hold = None
        self.release_offset = 0
        self.ramp = None
        self.reference_jitter, self.reference_kind = reference_jitter(params)
        self.slicer_noise = SLICER_NOISE

        # state
        self.time = self.t_ref / 2
        self.phase = 0.0
        self.v1 = 0.0
        self.v2 = 0.0
        self.bias_ready = None
        self.held = True
        self.release_pending = False
        self.boundary = None
        self.output_lag = 0.0
        self.modulus = 30
        self.events = []                # (time, serial, kind), kept across windows
        self._serial = 0
        self.pfd_up = False
        self.pfd_down = False
        self.pfd_held = True
        self.pfd_since = 0.0
        self.pfd_clear_at = None
        self.pair = None
        self.gm_current = 0.0
        self.gm_charge = 0.0

    # oscillator and filter

    def frequency(self, band, vtune):
        if self.bias_ready is None or self.time < self.bias_ready:
            return 0.0
        return self.tuning.frequency(band, vtune, self.temperature) + self.frequency_offset

    def slip(self, periods):
        """A cycle slip of the main loop: the oscillator loses `periods` cycles against the
        reference at once, so the divider edge moves that many oscillator periods later against
        the DTC edge (earlier for a negative count), while the sampled phase stays where it was."""
        if isinstance(periods, bool) or not isinstance(periods, int) or periods == 0:
            raise ValueError(f"a slip is a nonzero whole number of periods, not {periods!r}")
        self.phase -= periods

    def ramp_divider_delay(self, change, periods):
        """Move the divider's delay by `change` (s) in equal steps over the next `periods`
        windows, from where it stands, and hold it there; the oscillator and the DTC edges do not
        see it."""
        if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
            raise ValueError(f"a ramp takes a whole number of periods of at least 1, not {periods!r}")
        if not isinstance(change, (int, float)) or not math.isfinite(change):
            raise ValueError(f"a ramp's change must be a finite time, not {change!r}")
        self.ramp = (self.divider_delay_extra, float(change), periods, 0)

    def _filter(self, current, dt):
        # R1 in series with C1, C2 across. The total charge rises with the current, and the
        # voltage across R1 settles with R1 times C1 in series with C2.
        p = self.p
        c1, c2 = p.filter_c1, p.filter_c2
        tau = p.filter_r1 * c1 * c2 / (c1 + c2)
        charge = c1 * self.v1 + c2 * self.v2 + current * dt
        settled = current * tau / c2
        difference = settled + (self.v2 - self.v1 - settled) * math.exp(-dt / tau)
        v2 = (charge + c1 * difference) / (c1 + c2)
        v1 = v2 - difference

        # the pump and the Gm cannot drive vtune past the rails
        self.v1, self.v2 = v1, min(max(v2, 0.0), VDD)

    def _advance(self, until, band, current):
        """Integrate filter and phase toward `until`, stopping early at a divider boundary.

        Returns True when it stopped on a boundary."""
        while self.time < until - 1e-18:
            dt = min(SUBSTEP, until - self.time)
            f_start = self.frequency(band, self.v2)
            v1, v2 = self.v1, self.v2
            self._settle(current, dt)
            f_end = self.frequency(band, self.v2)
            phase_end = self.phase + 0.5 * (f_start + f_end) * dt
            if self.boundary is not None and phase_end >= self.boundary + self.output_lag:
                # the output edge falls inside this substep: solve the phase quadratic for its instant
                slope = (f_end - f_start) / dt
                need = self.boundary + self.output_lag - self.phase
                if abs(slope * dt) < 1e-9 * max(f_start, 1.0):
                    s = need / max(f_start, 1.0)
                else:
                    s = (-f_start + math.sqrt(max(f_start**2 + 2 * slope * need, 0.0))) / slope
                s = min(max(s, 0.0), dt)
                self.v1, self.v2 = v1, v2
                self._settle(current, s)
                self.phase = self.boundary + self.output_lag
                self.time += s
                return True
            self.phase = phase_end
            self.time += dt
        self.time = max(self.time, until)
        return False

    def _settle(self, current, dt):
        if self.vtune_hold is not None:
            self.v1 = self.v2 = self.vtune_hold
        elif dt > 0:
            self._filter(current, dt)

    def _push(self, when, kind):
        self._serial += 1
        heapq.heappush(self.events, (when, self._serial, kind))

    # one reference period

    def step(self, c):
        """Advance one window with the logic outputs `c`; returns the Period of its reference edge."""
        p = self.p
        if not 0 <= c.band <= 31:
            raise ValueError(f"band {c.band} is outside the 5-bit bank")
        start = self.time
        edge = start + self.t_ref / 2
        end = start + self.t_ref

        # divider delay ramp
        if self.ramp is not None:
            origin, change, periods, done = self.ramp
            done += 1
            self.divider_delay_extra = origin + change * done / periods
            self.ramp = None if done == periods else (origin, change, periods, done)

        # bias
        if c.bias_en and self.bias_ready is None:
            self.bias_ready = start + BIAS_SETTLE
        elif not c.bias_en:
            self.bias_ready = None

        # preset
        if c.cp_preset and self.vtune_hold is None:
            self.v1 = self.v2 = p.pump_preset

        # divider and PFD reset, both let go on the DTC edge after div_rst falls
        if c.div_rst:
            self.held = True
            self.release_pending = False
            self.boundary = None
            self.pfd_held = True
            self.pfd_up = self.pfd_down = False
        elif self.held:
            self.held = False
            self.release_pending = True

        # DTC edge with the reference path's jitter
        span = p.dtc_delay(c.code) - self.dtc_zero
        sample = edge + self.dtc_zero + self.dtc_scale * span
        sample += self.random.gauss(0.0, self.reference_jitter)

        period = Period(edge=edge, sample=sample, phase=0.0, error=0.0, vtune=self.v2)
        self._push(edge, "edge")
        self._push(sample, "ref")
        self._push(edge + FLAG_DELAY, "flags")
        self.pair = None
        while True:
            current = self.gm_current + self._pump(c)
            upcoming = self.events[0][0] if self.events else end
            if upcoming >= end:
                if self._advance(end, c.band, current):
                    self._boundary(c)
                    continue
                break
            if self._advance(max(upcoming, self.time), c.band, current):
                self._boundary(c)
                continue
            when, _, kind = heapq.heappop(self.events)
            if kind == "edge":
                period.phase = self.phase
            elif kind == "ref":
                self._reference_edge(self.time)
                period.error, period.sign, charge = self._detector(c)
                if charge and c.gm_en:
                    self.gm_charge = charge
                    self._push(self.time + GM_PULSE_DELAY, "gm_on")
                    self._push(self.time + GM_PULSE_DELAY + GM_PULSE_WIDTH, "gm_off")
                if self.release_pending:
                    self._release(c)
            elif kind == "div":
                period.divider_edges.append(self.time)
                self._divider_edge(self.time)
            elif kind == "gm_on":
                self.gm_current = self.gm_charge / GM_PULSE_WIDTH
            elif kind == "gm_off":
                self.gm_current = 0.0
            elif kind == "pfd_clear" and when == self.pfd_clear_at:
                self.pfd_up = self.pfd_down = False
            elif kind == "flags":
                self._flags(period, c)
        period.divider_offset = self.pair
        return period

    def _boundary(self, c):
        # The divider takes its modulus at the start of each count. Its delay is placed in phase,
        # as a lag behind the input edge that ends the count, so that a negative delay from the
        # block fit still puts the edge before that input edge.
        self._push(self.time, "div")
        self.modulus = self._modulus(c)
        self.boundary += self.modulus
        self.output_lag = self._lag(c)

    def _lag(self, c):
        return (self.p.divider_delay + self.divider_delay_extra) * self.frequency(c.band, self.v2)

    def _release(self, c):
        # With no oscillator yet the divider has no clock, so the release waits for the next edge.
        # The first count starts on the first rising oscillator edge more than half a period after
        # the releasing DTC edge, and the PFD is let go after that edge. In lock the DTC edge samples
        # the rising crossing itself, and the edge after it, where the block's divider delay is
        # measured from, must not change with the jitter of that one sample. The circuit retimes
        # the release by a flip-flop on the DTC edge before its synchroniser takes it.
        self.release_pending = False
        if self.frequency(c.band, self.v2) <= 0:
            self.held = True
            return
        self.modulus = self._modulus(c)
        self.boundary = math.floor(self.phase + 0.5) + 1 + self.modulus + self.release_offset
        self.output_lag = self._lag(c)
        self.release_offset = 0
        self.pfd_held = False

    @staticmethod
    def _modulus(c):
        if not 29 <= c.mod <= 32:
            raise ValueError(f"divider modulus {c.mod} is outside 29 to 32, where it is defined")
        return c.mod

    # phase detector and pump

    @property
    def pfd_state(self):
        """Net PFD output: 1 up, -1 down, 0 idle or both during the reset delay."""
        return int(self.pfd_up) - int(self.pfd_down)

    def _pump(self, c):
        if not c.cp_en:
            return 0.0
        return (self.p.pump_up if self.pfd_up else 0.0) - (self.p.pump_down if self.pfd_down else 0.0)

    def _reference_edge(self, when):
        # Tri-state PFD. The second edge of a pair sets its flip-flop too, and both clear after the
        # reset delay, so the up and down currents overlap for that long in every cycle.
        if self.pfd_held or self.pfd_up:
            return
        self.pfd_up = True
        if self.pfd_down:
            self.pair = -(when - self.pfd_since)
            self._clear_after(when)
        else:
            self.pfd_since = when

    def _divider_edge(self, when):
        if self.pfd_held or self.pfd_down:
            return
        self.pfd_down = True
        if self.pfd_up:
            self.pair = when - self.pfd_since
            self._clear_after(when)
        else:
            self.pfd_since = when

    def _clear_after(self, when):
        self.pfd_clear_at = when + self.p.pfd_reset_delay
        self._push(self.pfd_clear_at, "pfd_clear")

    def _detector(self, c):
        """Error against e0, slicer decision and Gm charge of one sample."""
        f = self.frequency(c.band, self.v2)
        if f <= 0:
            return 0.0, 0, 0.0
        offset = self.phase - math.floor(self.phase + 0.5)
        error = offset / f - self.p.e0
        trim = c.slicer_trim - 64 if c.slicer_trim >= 32 else c.slicer_trim
        threshold = self.slicer_offset + trim * self.slicer_trim_step
        sign = int(error + self.random.gauss(0.0, self.slicer_noise) > threshold)
        return error, sign, detector_charge(self.p, error, f)

    def _flags(self, period, c):
        f = self.frequency(c.band, self.v2)
        width = (0.75 if c.wsel else 0.4) / (f if f > 0 else self.p.f_ref * 30.72)
        if self.pair is not None:
            period.early = int(self.pair < -width)
            period.late = int(self.pair > width)
        if self.pfd_up and not self.pfd_down and self.time - self.pfd_since > width:
            period.late = 1
        low, high = self.p.vtmon_tracking if c.vt_mode else self.p.vtmon_accept
        ready = self.bias_ready is not None and self.time >= self.bias_ready
        period.vt_low = int(ready and self.v2 < low)
        period.vt_high = int(ready and self.v2 > high)
        period.vtune = self.v2
