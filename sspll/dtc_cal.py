"""DTC gain calibration and the gain from the channel word, bit for bit as rtl/dtc_cal.sv and rtl/gain_from_n.sv."""

GAIN_BITS = 12
FRAC = 10
SHIFT_FAST = 12
SHIFT_SLOW = 18
GEAR_BLOCK = 512
GEAR_ALTERNATIONS = 4
GAIN_MIN = 2400
GAIN_MAX = 4000
G0_RESET = 3304

# 25/768 is 1/30.72 exactly, taken to 20 fraction bits
INVERSE_N0 = 34133
RATIO_FRAC = 16

RESIDUE_ONE = 1 << 24
GAIN_TOP = (1 << GAIN_BITS) - 1


def _unsigned(value, bits, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if not 0 <= value < (1 << bits):
        raise ValueError(f"{name} = {value} does not fit in {bits} unsigned bits")
    return value


def gain_from_n(g0, n_int, frac):
    """Reset gain G0 * (2 - N / 30.72) for N = n_int + frac / 2^24, rounded, clamped to 12 bits."""
    _unsigned(g0, GAIN_BITS, "g0")
    _unsigned(n_int, 6, "n_int")
    _unsigned(frac, 24, "frac")
    ratio_q24 = (n_int << 24) | frac
    scaled = (ratio_q24 * INVERSE_N0 + (1 << 27)) >> 28
    ratio = (2 << RATIO_FRAC) - scaled
    if ratio < 0:
        return 0
    gain = (g0 * ratio + (1 << (RATIO_FRAC - 1))) >> RATIO_FRAC
    return min(gain, GAIN_TOP)


class DtcCal:
    """Sign-error LMS of the DTC gain on the residue change, with a gear-shifted step and a clamp.

    The RTL shifts each change down one edge before its update, so an update uses the gear that
    held before the previous edge. ``step`` is an enabled edge and ``hold`` a disabled one.
    """

    def __init__(self, gain=G0_RESET, gain_min=GAIN_MIN, gain_max=GAIN_MAX):
        self.gain_min = _unsigned(gain_min, GAIN_BITS, "gain_min")
        self.gain_max = _unsigned(gain_max, GAIN_BITS, "gain_max")
        self.shift = SHIFT_FAST
        self.reset(gain)

    def reset(self, gain):
        self.staged_shift = self.shift
        self.gacc = _unsigned(gain, GAIN_BITS, "gain") << FRAC
        self.shift = SHIFT_FAST
        self.failed = False
        self.trend = 0
        self.block_count = 0
        self.last_trend_negative = None
        self.alternations = 0

    @property
    def gain(self):
        return self.gacc >> FRAC

    def hold(self):
        """One reference edge with the calibration disabled."""
        self.staged_shift = self.shift
        return self.gain

    def step(self, residue_now, residue_before, sign):
        """One reference edge: residues of this edge and the one before (2^24 is one period), slicer sign."""
        _unsigned(residue_now, 25, "residue_now")
        _unsigned(residue_before, 25, "residue_before")
        if sign not in (0, 1, False, True):
            raise ValueError(f"sign must be 0 or 1, got {sign!r}")
        shift, self.staged_shift = self.staged_shift, self.shift
        if self.failed:
            return self.gain

        # update and clamp
        change = residue_now - residue_before
        step = -change if sign else change
        update = (abs(step) >> shift) * (1 if step >= 0 else -1)
        total = self.gacc + update
        low, high = self.gain_min << FRAC, self.gain_max << FRAC
        if total <= low or total >= high:
            self.gacc = low if total <= low else high
            self.failed = True
            return self.gain
        self.gacc = total

        # gear shift on alternating block trends
        self.trend += update
        self.block_count += 1
        if self.block_count == GEAR_BLOCK:
            if self.trend != 0:
                negative = self.trend < 0
                if self.last_trend_negative is not None and negative != self.last_trend_negative:
                    self.alternations += 1
                    if self.alternations == GEAR_ALTERNATIONS:
                        self.alternations = 0
                        self.shift = min(self.shift + 1, SHIFT_SLOW)
                self.last_trend_negative = negative
            self.trend = 0
            self.block_count = 0
        return self.gain
