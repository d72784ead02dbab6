"""Tests of the error model and its record readers (model/)."""
import math
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))
import bench  # noqa: E402
import records  # noqa: E402
import tomeli  # noqa: E402
from records import RecordError  # noqa: E402
from tomeli import ModelError  # noqa: E402

NA = 1e-9


def ideal_dac(i_offset, lsb=1 * NA):
    """Single-bit currents of an ideal DAC against 32 units, plus an offset current."""
    return {k: i_offset + (32 - k) * lsb for k in (0, 1, 2, 4, 8, 16, 32)}


def linear_converter(gm=4e-6, ires=2 * NA, **kw):
    vin = [k * 1.25e-3 for k in range(45)]
    args = dict(vin=vin, iout=[ires + gm * v for v in vin], g=0.0, c=2e-12, v_th=0.67,
                v_rst=0.37, vopen_quiet=0.0, vopen_1m=0.0, t_d_1m=0.0, t_rw=0.0, v_mid=0.52)
    args.update(kw)
    return tomeli.Converter(**args)


class Figures(unittest.TestCase):
    def test_known(self):
        f = records.figures("Note: x\nvref_v = 0.67\nicode_0_na = -3.5e+01\n", ("vref_v",))
        self.assertEqual(f, {"vref_v": 0.67, "icode_0_na": -35.0})

    def test_error_line_fails(self):
        with self.assertRaises(RecordError):
            records.figures("vref_v = 0.67\nError: measure m_hi out of interval\n")

    def test_garbled_fails(self):
        for text in ("vref_v = 0.6.7\n", "vref_v = \n", "vref_v = nan\n", "vref_v = 0.67 V\n"):
            with self.assertRaises(RecordError, msg=text):
                records.figures(text)

    def test_missing_fails(self):
        with self.assertRaises(RecordError):
            records.figures("vref_v = 0.67\n", ("vref_v", "vrst_v"))

    def test_transient_op_fails(self):
        with self.assertRaises(records.RecordError):
            records.figures("Warning: source stepping failed\nNote: Transient op started\n"
                            "Note: Transient op finished successfully\nicode_1_na = 3.9\n",
                            ("icode_1_na",))

    def test_two_values_fail(self):
        with self.assertRaises(RecordError):
            records.figures("x = 1\nx = 2\n")


class Table(unittest.TestCase):
    def test_known(self):
        self.assertEqual(records.table("0 1\n2 3\n", 2, 2), [[0.0, 1.0], [2.0, 3.0]])

    def test_shape_and_garble_fail(self):
        for text, cols, rows in (("0 1\n2\n", 2, None), ("0 1\n", 2, 2), ("", 2, None),
                                 ("0 x\n", 2, None), ("0 inf\n", 2, None)):
            with self.assertRaises(RecordError, msg=text):
                records.table(text, cols, rows)


def flat_ramps(icode_fn, v0=0.37, v1=0.67, g=0.0, v_mid=0.52, n=13):
    """Measured-style ramps of every code: I(code) at mid-ramp plus g (V - v_mid)."""
    vs = [v0 + (v1 - v0) * k / (n - 1) for k in range(n)]
    return {c: (vs, [icode_fn(c) + g * (v - v_mid) for v in vs]) for c in range(64)}


def ramp_fn(curves):
    def ramp(code):
        if code not in curves:
            raise tomeli.MissingCode(code)
        return curves[code]
    return ramp


class Search(unittest.TestCase):
    C, VS, VTH = 2e-12, 0.37, 0.67       # threshold C dV / 2.01 ms = 0.298 nA

    def search(self, i_offset, g=0.0, lsb=1 * NA):
        curves = flat_ramps(lambda c: i_offset + (32 - c) * lsb, g=g)
        return tomeli.calibrate(ramp_fn(curves), self.C, self.VS, self.VTH)

    def test_positive_offset(self):
        s = self.search(5.5 * NA)          # I(c) = 37.5 - c nA: ends at 37, one back
        self.assertEqual((s.end, s.code, s.err), (37, 36, False))

    def test_negative_offset(self):
        s = self.search(-5.5 * NA)         # I(c) = 26.5 - c nA: ends at 26, one back
        self.assertEqual((s.end, s.code, s.err), (26, 25, False))

    def test_ends_raise_err(self):
        self.assertEqual((self.search(40 * NA).code, self.search(40 * NA).err), (63, True))
        self.assertEqual((self.search(-40 * NA).code, self.search(-40 * NA).err), (0, True))

    def test_threshold(self):
        # code 32 carries the offset alone: 0.25 nA over the threshold keeps bit 5, under it not
        thr = tomeli.threshold_current(self.C, self.VS, self.VTH)
        self.assertAlmostEqual(thr / NA, 2e-12 * 0.3 / (66 / 32768) / NA)
        self.assertEqual(self.search(thr + 0.25 * NA).kept[0], (32, True))
        self.assertEqual(self.search(thr - 0.25 * NA).kept[0], (32, False))

    def test_stall_below_threshold(self):
        # -20 nS: code 24 (2.5 nA at mid-ramp) crosses zero at 0.645 V, under VTH+, and never
        # fires; code 23 does: the search ends at 23 (a mid-ramp decision would end at 26)
        s = self.search(-5.5 * NA, g=-20e-9)
        self.assertEqual((s.end, s.code), (23, 22))
        self.assertIn((24, False), s.kept)

    def test_window_along_the_ramp(self):
        # -1 nS: code 26 has 0.32 nA at mid-ramp (over 0.298) but takes 2.03 ms: dropped
        s = self.search(-5.68 * NA, g=-1e-9)
        self.assertEqual((s.end, s.code), (25, 24))

    def test_missing_code_raises(self):
        curves = flat_ramps(lambda c: (26.5 - c) * NA)
        del curves[24]
        with self.assertRaises(tomeli.MissingCode) as e:
            tomeli.calibrate(ramp_fn(curves), self.C, self.VS, self.VTH)
        self.assertEqual(e.exception.code, 24)

    def test_guess_from_three_codes(self):
        # straight between codes 0, 32 and 63 (two halves of unequal steps)
        ic = {0: 34 * NA, 32: 2 * NA, 63: -29 * NA}
        self.assertAlmostEqual(tomeli.dac_current(ic, 16) / NA, 18.0)
        self.assertAlmostEqual(tomeli.dac_current(ic, 47) / NA, 2 - 15)
        with self.assertRaises(ModelError):
            tomeli.dac_current(ic, 64)


class Guided(unittest.TestCase):
    """bench.guided: the next deck's codes from measured ramps and the straight guess."""

    def test_moved_by_nearest_measured(self):
        guess = tomeli.linear_ramps({0: 30 * NA, 32: -2 * NA, 63: -33 * NA}, 0.0, -2e-9, 0.52,
                                    0.37, 0.67)
        vs = [0.36 + 0.025 * k for k in range(14)]          # wider than the guess's ends
        view = bench.guided({30: (vs, [1 * NA] * 14)}, guess)
        self.assertEqual(view[30], (vs, [1 * NA] * 14))
        # code 31 is guessed 1 nA under code 30 at every level, code 33 3 nA under it
        for code, step in ((31, 1), (33, 3)):
            for v, i in zip(*view[code]):
                self.assertAlmostEqual(i / NA, 1 - step, places=6, msg=(code, v))

    def test_line_outside_its_ends(self):
        self.assertAlmostEqual(bench.line(([0.4, 0.6], [3e-9, 1e-9]), 0.3) / NA, 4.0)
        self.assertAlmostEqual(bench.line(([0.4, 0.6], [3e-9, 1e-9]), 0.7) / NA, 0.0)


class CurveRamp(unittest.TestCase):
    def test_constant(self):
        t = tomeli.curve_ramp_time(2e-12, [0.3, 0.5, 0.8], [2e-9] * 3, 0.4, 0.7)
        self.assertAlmostEqual(t / 300e-6, 1.0)

    def test_linear_matches_closed_form(self):
        vs = [0.37 + 0.025 * k for k in range(13)]
        cur = [2e-9 - 10e-9 * (v - 0.52) for v in vs]
        got = tomeli.curve_ramp_time(2e-12, vs, cur, 0.37, 0.67)
        self.assertAlmostEqual(got / tomeli.ramp_time(2e-12, 0.37, 0.67, 2e-9, -10e-9, 0.52),
                               1.0, places=9)

    def test_zero_crossing_never_fires(self):
        vs = [0.37, 0.52, 0.67]
        self.assertTrue(math.isinf(tomeli.curve_ramp_time(2e-12, vs, [2e-9, 1e-9, -0.1e-9],
                                                          0.37, 0.67)))
        # the same current is positive up to 0.65 V: a ramp to 0.65 V fires
        self.assertTrue(math.isfinite(tomeli.curve_ramp_time(2e-12, vs, [2e-9, 1e-9, -0.1e-9],
                                                             0.37, 0.60)))

    def test_bad_curve_fails(self):
        for vs, cur in (([0.5], [1e-9]), ([0.3, 0.7], [1e-9]), ([0.7, 0.3], [1e-9, 1e-9])):
            with self.assertRaises(ModelError):
                tomeli.curve_ramp_time(2e-12, vs, cur, 0.4, 0.6)
        with self.assertRaises(ModelError):
            tomeli.curve_ramp_time(2e-12, [0.4, 0.6], [1e-9, 1e-9], 0.37, 0.6)


class Ramp(unittest.TestCase):
    def test_constant_current(self):
        self.assertAlmostEqual(tomeli.ramp_time(2e-12, 0.4, 0.7, 2e-9, 0.0, 0.5), 300e-6)

    def test_conductance(self):
        # I falls from 3 nA to 1 nA along the ramp: t = C/g ln(Ib/Ia)
        t = tomeli.ramp_time(2e-12, 0.4, 0.6, 2e-9, -10e-9, 0.5)
        self.assertAlmostEqual(t, 2e-12 / -10e-9 * math.log(1 / 3))
        self.assertGreater(t, 2e-12 * 0.2 / 2e-9)

    def test_no_pulse(self):
        self.assertTrue(math.isinf(tomeli.ramp_time(2e-12, 0.4, 0.7, -1e-9, 0.0, 0.5)))


class Converter(unittest.TestCase):
    def test_period(self):
        conv = linear_converter(t_d_1m=50e-9, t_rw=70e-9)
        i = 2e-9 + 4e-6 * 5e-3            # 100 uA: 5 mV
        self.assertAlmostEqual(conv.period(100e-6), 2e-12 * 0.3 / i + 50e-9 * math.sqrt(
            (2e-9 + 4e-6 * 0.05) / i) + 70e-9)

    def test_no_pulse_reads_zero(self):
        conv = linear_converter(ires=-30 * NA)       # 10 uA gives 2 nA of signal, 1 mA 200 nA
        self.assertEqual(conv.freq(10e-6), 0.0)
        self.assertGreater(conv.freq(1e-3), 0.0)

    def test_out_of_curve_fails(self):
        with self.assertRaises(ModelError):
            linear_converter().current(2e-3)


class FitAndError(unittest.TestCase):
    def test_known_line(self):
        fit = tomeli.Fit.through(1000.0, 50e-6, 20000.0, 1e-3)
        self.assertAlmostEqual(fit.load(10000.0), 50e-6 + 9000 * (950e-6 / 19000))

    def test_linear_converter_has_no_error(self):
        conv = linear_converter()
        fit = tomeli.fit_at(conv, 0.0)
        for load, e in tomeli.errors(fit, conv, 0.0).items():
            self.assertLess(abs(e), abs(fit.a) / load * 1.0001 + 1e-12, load)

    def test_offset_sign(self):
        # a residual that grows by 1 nA after the fit reads high at low loads, and the reverse
        fit = tomeli.fit_at(linear_converter(ires=2 * NA), 0.0)
        hi = tomeli.load_error(fit, linear_converter(ires=3 * NA), 50e-6, 0.0)
        lo = tomeli.load_error(fit, linear_converter(ires=1 * NA), 50e-6, 0.0)
        self.assertAlmostEqual(hi, 1 * NA / (4e-6 * 2.5e-3), delta=0.001)
        self.assertAlmostEqual(lo, -1 * NA / (4e-6 * 2.5e-3), delta=0.001)

    def test_worst_both_orders(self):
        a = {50e-6: 0.03, 1e-3: -0.05}
        b = {50e-6: -0.05, 1e-3: 0.03}
        self.assertEqual(tomeli.worst(a, 50e-6), -0.05)
        self.assertEqual(tomeli.worst(b, 50e-6), -0.05)
        self.assertEqual(tomeli.worst({10e-6: 0.2, 50e-6: 0.01}, 50e-6), 0.01)
        with self.assertRaises(ModelError):
            tomeli.worst({10e-6: 0.2}, 50e-6)

    def test_equal_counts_fail(self):
        with self.assertRaises(ModelError):
            tomeli.Fit.through(100.0, 50e-6, 100.0, 1e-3)


class DeadTime(unittest.TestCase):
    """A converter whose every period loses a fixed 120 ns (reset width, no delay)."""
    T_D = 120e-9

    def conv(self, **kw):
        return linear_converter(ires=0.0, t_rw=self.T_D, **kw)

    def test_known_dead_time_fits_exactly(self):
        conv = self.conv()
        fit = tomeli.fit_at(conv, conv.t_dead())
        for load in tomeli.LOADS:
            n = tomeli.dead_time_corrected(conv.freq(load), conv.t_dead())
            self.assertAlmostEqual(fit.load(n) / load, 1.0, places=9, msg=load)
        # the error is then only the count's quantisation
        e10 = tomeli.load_error(fit, conv, 10e-6, conv.t_dead())
        self.assertAlmostEqual(abs(e10), abs(fit.a) / 10e-6, places=9)

    def test_uncorrected_reads_low_load_off(self):
        # without the correction the 10 uA point reads several % off (rates at 1 mA lose
        # f t_d = 4 %), and the correction must remove it: a swapped sign of the correction
        # doubles it
        conv = self.conv()
        raw = tomeli.load_error(tomeli.fit_at(conv, 0.0), conv, 10e-6, 0.0)
        self.assertLess(raw, -0.02)
        n = conv.freq(1e-3)
        self.assertAlmostEqual(tomeli.dead_time_corrected(n, self.T_D),
                               n / (1 - n * self.T_D))

    def test_bad_dead_time_fails(self):
        conv = self.conv()
        for td in (-1e-9, None, "120n", float("nan"), math.inf, True):
            with self.assertRaises(ModelError, msg=repr(td)):
                tomeli.fit_at(conv, td)
            with self.assertRaises(ModelError, msg=repr(td)):
                tomeli.dead_time_corrected(1000.0, td)
        with self.assertRaises(ModelError):
            tomeli.dead_time_corrected(1e7, 120e-9)      # f t_d >= 1


class Picks(unittest.TestCase):
    """bench.pick: worst over the shifted temperatures, with its sign."""

    def test_row_pick_both_orders(self):
        a = {17.0: (0.03, 0.10, 0.1e-9, "a"), 37.0: (-0.05, -0.20, -0.3e-9, "b")}
        b = {17.0: (-0.05, -0.20, -0.3e-9, "b"), 37.0: (0.03, 0.10, 0.1e-9, "a")}
        self.assertEqual(bench.pick(a), (-0.05, -0.20, -0.3e-9, "b"))
        self.assertEqual(bench.pick(b), (-0.05, -0.20, -0.3e-9, "b"))

    def test_picks_apart(self):
        # each pick on its own figure: rel_error's worst at 17 C, the stretch's and the drift's
        # at 37 C, in both orders
        a = {17.0: (0.08, 0.10, 0.2e-9, "a"), 37.0: (-0.05, -0.30, -0.4e-9, "b")}
        b = {37.0: (-0.05, -0.30, -0.4e-9, "b"), 17.0: (0.08, 0.10, 0.2e-9, "a")}
        for per in (a, b):
            self.assertEqual(bench.pick(per), (0.08, -0.30, -0.4e-9, "a"))
        c = {17.0: (0.01, 0.02, 0.5e-9, "a"), 37.0: (0.02, 0.01, -0.2e-9, "b")}
        self.assertAlmostEqual(bench.pick(c)[2], 0.5e-9)
        c = {17.0: (0.01, 0.02, -0.5e-9, "a"), 37.0: (0.02, 0.01, 0.2e-9, "b")}
        self.assertAlmostEqual(bench.pick(c)[2], -0.5e-9)

    def test_empty_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.pick({})

    def test_band_margin(self):
        self.assertAlmostEqual(bench.band_margin(1.0, 0.5, 4.0), 0.5)
        self.assertAlmostEqual(bench.band_margin(3.9, 0.5, 4.0), 0.1)
        self.assertLess(bench.band_margin(4.2, 0.5, 4.0), 0)
        self.assertLess(bench.band_margin(0.3, 0.5, 4.0), 0)


class Noise(unittest.TestCase):
    FREQS = [10 ** (k / 10) for k in range(-30, 51)]

    def test_white(self):
        # the mean over T of white noise S: sigma^2 = S / (2 T)
        got = tomeli.window_noise(self.FREQS, [1e-24] * len(self.FREQS))
        self.assertAlmostEqual(got / math.sqrt(1e-24 / 2), 1.0, delta=0.01)

    def test_window(self):
        got = tomeli.window_noise(self.FREQS, [1e-24] * len(self.FREQS), t_count=4.0)
        self.assertAlmostEqual(got / math.sqrt(1e-24 / 8), 1.0, delta=0.01)

    def test_bad_spectrum_fails(self):
        for f, s in (([1.0], [1e-24]), ([1.0, 2.0], [1e-24, -1e-24]), ([2.0, 1.0], [1, 1])):
            with self.assertRaises(ModelError):
                tomeli.window_noise(f, s)


class Temperatures(unittest.TestCase):
    def test_inward_at_ends(self):
        self.assertEqual(bench.shifted_temps(0.0), [10.0])
        self.assertEqual(bench.shifted_temps(70.0), [60.0])
        self.assertEqual(bench.shifted_temps(27.0), [17.0, 37.0])

    def test_outside_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.shifted_temps(-20.0)


if __name__ == "__main__":
    unittest.main()
