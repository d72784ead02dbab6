"""Tomeli error model: calibration, pulse rate, two-point fit and error."""
import bisect
import math
from dataclasses import dataclass

R_SHUNT = 50.0                  # external shunt, ohm
F_CLK = 32768.0                 # calibration clock, Hz
T_WINDOW = 66 / F_CLK           # count window per search step, s
T_COUNT = 1.0                   # the SoC's count window, s
FIT_LOADS = (50e-6, 1e-3)       # two-point fit, A
LOADS = (10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 300e-6, 500e-6, 700e-6, 1e-3)
ROW_LOW = 50e-6                 # rel_error row: 50 uA to 1 mA
STRETCH_LOW = 10e-6             # stretch: 10 uA to 1 mA


class ModelError(Exception):
    """Figures that the model can't use (a dead ramp, an empty curve)."""


class NoPulse(ModelError):
    """The net current into VINT does not reach VTH+: no pulse at that load."""


def interp(xs, ys, x):
    """Linear interpolation on increasing xs; outside the range is an error."""
    if not xs or len(xs) != len(ys):
        raise ModelError("empty or uneven curve")
    if x < xs[0] - 1e-15 or x > xs[-1] + 1e-15:
        raise ModelError(f"{x:g} outside the curve's range {xs[0]:g} to {xs[-1]:g}")
    k = min(max(bisect.bisect_left(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[k - 1], xs[k], ys[k - 1], ys[k]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


# ---- the trim DAC and the search ---------------------------------------------------------

def dac_current(icode, code):
    """Zero-input current into VINT at a code, straight between the currents measured at
    codes 0, 32 and 63 (icode, A): the guess that chooses which codes to measure along the
    ramp; the search decides on the measured ramps."""
    if not 0 <= code <= 63:
        raise ModelError(f"code {code} out of 0..63")
    if code <= 32:
        return icode[32] + (icode[0] - icode[32]) * (32 - code) / 32
    return icode[32] - (icode[32] - icode[63]) * (code - 32) / 31


def ramp_time(c, v0, v1, i_mid, g, v_mid):
    """Time for VINT to ramp from v0 to v1 on C with I(V) = i_mid + g (V - v_mid).

    Returns math.inf if the current is not positive along the whole ramp.
    """
    if v1 <= v0:
        return 0.0
    ia = i_mid + g * (v0 - v_mid)
    ib = i_mid + g * (v1 - v_mid)
    if ia <= 0 or ib <= 0:
        return math.inf
    if abs(g) * (v1 - v0) < 1e-6 * ia:
        return c * (v1 - v0) / ia
    return c / g * math.log(ib / ia)


def curve_ramp_time(c, vs, cur, v0, v1):
    """Time for VINT to ramp from v0 to v1 on C, t = integral of C dV / I(V), with the net
    current measured at the levels vs (increasing) and linear between them.

    Returns math.inf if the current is not positive somewhere along the ramp (VINT stalls
    where it crosses zero and never reaches v1).
    """
    if v1 <= v0:
        return 0.0
    if len(vs) < 2 or len(vs) != len(cur) or any(b <= a for a, b in zip(vs, vs[1:])):
        raise ModelError("ramp curve empty, uneven or not increasing")
    pts = [v0] + [v for v in vs if v0 < v < v1] + [v1]
    t = 0.0
    for a, b in zip(pts, pts[1:]):
        ia, ib = interp(vs, cur, a), interp(vs, cur, b)
        if ia <= 0 or ib <= 0:
            return math.inf
        if abs(ib - ia) < 1e-9 * ia:
            t += c * (b - a) / ia
        else:
            t += c * (b - a) * math.log(ib / ia) / (ib - ia)
    return t


class MissingCode(ModelError):
    """The search needs a code whose ramp was not measured."""

    def __init__(self, code):
        super().__init__(f"no ramp measured at code {code}")
        self.code = code


@dataclass
class Search:
    code: int            # code left after the step back
    err: bool            # the search ended at code 0 or 63
    kept: list           # (trial code, pulse in the window) for bit 5 down to 0
    end: int             # code the search reached before the step back


def calibrate(ramp, c, v_start, v_th, window=T_WINDOW):
    """tomeli_cal's search: for bit 5 down to 0 set the bit, keep it if a pulse comes within
    the window (VINT from v_start reaches v_th on that code's own current), then one code
    back; ERR at either end.

    ramp(code) gives (vs, cur): the net current into VINT at that code measured at levels vs
    from v_start to v_th (raises MissingCode where it has none).
    """
    code, kept = 0, []
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        vs, cur = ramp(trial)
        pulse = curve_ramp_time(c, vs, cur, v_start, v_th) <= window
        kept.append((trial, pulse))
        if pulse:
            code = trial
    if code == 0 or code == 63:
        return Search(code, True, kept, code)
    return Search(code - 1, False, kept, code)


def linear_ramps(icode, leak, g, v_mid, v0, v1):
    """Ramps of every code from the straight line of dac_current (codes 0, 32, 63) and one
    conductance: the guess that chooses which codes to measure."""
    out = {}
    for code in range(64):
        i = dac_current(icode, code) + leak
        out[code] = ([v0, v1], [i + g * (v0 - v_mid), i + g * (v1 - v_mid)])
    return out


def threshold_current(c, v_start, v_th, window=T_WINDOW):
    """The least constant current that gives one pulse in a window."""
    return c * (v_th - v_start) / window


# ---- the converter at one temperature ----------------------------------------------------

@dataclass
class Converter:
    """The front end at one temperature and the calibrated code.

    vin, iout: the Gm curve at mid-ramp (differential input V, net current into VINT A);
    g: output conductance over the ramp (S); c: integrator capacitance (F); v_th: static VTH+;
    v_rst: static VRST; vopen_quiet, vopen_1m: VINT at switch opening less VRST after a quiet
    reset and in steady conversion at 1 mA; t_d_1m: comparator delay on the 1 mA ramp
    (from the static VTH+ to RST); t_rw: reset width; v_mid: VINT where the curve was taken.
    """
    vin: list
    iout: list
    g: float
    c: float
    v_th: float
    v_rst: float
    vopen_quiet: float
    vopen_1m: float
    t_d_1m: float
    t_rw: float
    v_mid: float
    noise_a: float = 0.0            # output current noise of the 1 s average, 1 sigma (A)

    def current(self, load):
        """Net current into VINT at mid-ramp for a load current (A)."""
        return interp(self.vin, self.iout, load * R_SHUNT)

    def v_open(self, load):
        """Ramp start: between the quiet value and the 1 mA value, in proportion to load."""
        share = min(load / 1e-3, 1.0)
        return self.v_rst + self.vopen_quiet + (self.vopen_1m - self.vopen_quiet) * share

    def delay(self, load):
        """Comparator delay, growing as slope^-1/2 below the 1 mA ramp (overdrive-limited)."""
        s = (self.current(load) + self.g * (self.v_th - self.v_mid)) / self.c
        s1 = (self.current(1e-3) + self.g * (self.v_th - self.v_mid)) / self.c
        if s1 <= 0:
            raise ModelError("no ramp at the threshold at 1 mA")
        if s <= 0:
            raise NoPulse(f"no ramp at the threshold at {load:g} A")
        return self.t_d_1m * math.sqrt(s1 / s)

    def period(self, load):
        """One conversion: ramp from the opening level to VTH+, delay, reset."""
        t_ramp = ramp_time(self.c, self.v_open(load), self.v_th, self.current(load), self.g,
                           self.v_mid)
        if math.isinf(t_ramp):
            raise NoPulse(f"no pulse at {load:g} A")
        return t_ramp + self.delay(load) + self.t_rw

    def freq(self, load):
        """Pulse rate; zero where the net current does not reach VTH+ (the meter stops)."""
        try:
            return 1.0 / self.period(load)
        except NoPulse:
            return 0.0

    def t_dead(self):
        """Dead time of one period at 1 mA: comparator delay and reset width (the fit's
        correction)."""
        return self.t_d_1m + self.t_rw

    def signal(self, load):
        """Output current due to the load alone (the curve less its zero-input point)."""
        return self.current(load) - self.current(0.0)


# ---- two-point fit and error -------------------------------------------------------------

@dataclass
class Fit:
    """Load current from a count: I = a N + b, through two points."""
    a: float
    b: float

    @classmethod
    def through(cls, n1, i1, n2, i2):
        if n2 == n1:
            raise ModelError("two-point fit on equal counts")
        a = (i2 - i1) / (n2 - n1)
        return cls(a, i1 - a * n1)

    def load(self, n):
        return self.a * n + self.b


def dead_time_corrected(n, t_dead, t_count=T_COUNT):
    """A count corrected for the dead time t_d lost in every period (delay and reset):
    f_c = f / (1 - f t_d), with f = n / t_count. t_dead = 0 leaves the count as it is."""
    if isinstance(t_dead, bool) or not isinstance(t_dead, (int, float)):
        raise ModelError(f"dead time {t_dead!r} is no number")
    if not math.isfinite(t_dead) or t_dead < 0:
        raise ModelError(f"dead time {t_dead!r} s: not a finite time of zero or more")
    f = n / t_count
    if f * t_dead >= 1:
        raise ModelError(f"rate {f:g} Hz against a dead time of {t_dead:g} s")
    return f / (1 - f * t_dead) * t_count


def fit_at(conv, t_dead, loads=FIT_LOADS, t_count=T_COUNT):
    """The fit made just after calibration: counts over t_count at the two loads, each
    corrected for the dead time t_dead (0 for the uncorrected fit)."""
    (l1, l2) = loads
    n1 = dead_time_corrected(conv.freq(l1) * t_count, t_dead, t_count)
    n2 = dead_time_corrected(conv.freq(l2) * t_count, t_dead, t_count)
    return Fit.through(n1, l1, n2, l2)


def load_error(fit, conv, load, t_dead, t_count=T_COUNT):
    """Relative error (fraction) at one load: systematic, plus 3 sigma of noise and one count
    of quantisation taken against the systematic part's sign (the worse side). The count is
    corrected for the dead time as the fit's counts were."""
    n = dead_time_corrected(conv.freq(load) * t_count, t_dead, t_count)
    sys = (fit.load(n) - load) / load
    spread = 3 * conv.noise_a / abs(conv.signal(load)) + abs(fit.a) / load
    return sys + math.copysign(spread, sys if sys != 0 else 1.0)


def errors(fit, conv, t_dead, loads=LOADS, t_count=T_COUNT):
    return {load: load_error(fit, conv, load, t_dead, t_count) for load in loads}


def worst(errs, low):
    """Largest |error| at loads from low up, with its sign."""
    picked = [e for load, e in errs.items() if load >= low - 1e-12]
    if not picked:
        raise ModelError("no load in range")
    return max(picked, key=abs)


# ---- noise over the count window ---------------------------------------------------------

def sinc2(x):
    return 1.0 if x == 0 else (math.sin(x) / x) ** 2


def window_noise(freqs, psd, t_count=T_COUNT):
    """1 sigma of the t_count average of a current with one-sided PSD psd (A^2/Hz) at freqs.

    The average's transfer is |sinc(pi f T)|^2. The PSD is interpolated log-log from the first
    frequency up (slower wander counts as drift, not noise); up to 20/T the integral takes
    sinc^2 as it is, above it at its mean 1/(2 (pi f T)^2); past the last frequency the PSD is
    held at its last value up to 1000 times that frequency.
    """
    if len(freqs) < 2 or len(freqs) != len(psd):
        raise ModelError("noise spectrum too short")
    if any(p < 0 for p in psd) or any(f <= 0 for f in freqs):
        raise ModelError("negative noise density or frequency")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ModelError("noise frequencies not increasing")
    lf = [math.log(f) for f in freqs]
    lp = [math.log(max(p, 1e-300)) for p in psd]

    def s(f):
        if f >= freqs[-1]:
            return psd[-1]
        return math.exp(interp(lf, lp, math.log(f)))

    def band(fa, fb, n, exact):
        var, la, lb = 0.0, math.log(fa), math.log(fb)
        for k in range(n):
            f0 = math.exp(la + (lb - la) * k / n)
            f1 = math.exp(la + (lb - la) * (k + 1) / n)
            f = math.sqrt(f0 * f1)
            w = sinc2(math.pi * f * t_count) if exact else 1 / (2 * (math.pi * f * t_count) ** 2)
            var += s(f) * w * (f1 - f0)
        return var

    f_split = 20.0 / t_count
    var = 0.0
    if freqs[0] < f_split:
        var += band(freqs[0], f_split, 20000, True)
    var += band(max(f_split, freqs[0]), 1000 * freqs[-1], 4000, False)
    return math.sqrt(var)
