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


class Search(unittest.TestCase):
    C, VS, VTH = 2e-12, 0.37, 0.67       # threshold C dV / 2.01 ms = 0.298 nA

    def search(self, i_offset, icode=None):
        icode = icode or ideal_dac(i_offset)
        return tomeli.calibrate(icode, 0.0, self.C, self.VS, self.VTH, 0.0, 0.52)

    def test_positive_offset(self):
        s = self.search(5.5 * NA)          # I(c) = 37.5 - c nA: ends at 37, one back
        self.assertEqual((s.end, s.code, s.err), (37, 36, False))
        self.assertAlmostEqual(tomeli.dac_current(ideal_dac(5.5 * NA), s.code) / NA, 1.5)

    def test_negative_offset(self):
        s = self.search(-5.5 * NA)         # I(c) = 26.5 - c nA: ends at 26, one back
        self.assertEqual((s.end, s.code, s.err), (26, 25, False))
        self.assertAlmostEqual(tomeli.dac_current(ideal_dac(-5.5 * NA), s.code) / NA, 1.5)

    def test_ends_raise_err(self):
        self.assertEqual((self.search(40 * NA).code, self.search(40 * NA).err), (63, True))
        self.assertEqual((self.search(-40 * NA).code, self.search(-40 * NA).err), (0, True))

    def test_threshold(self):
        # code 32 carries the offset alone: 0.25 nA over the threshold keeps bit 5, under it not
        thr = tomeli.threshold_current(self.C, self.VS, self.VTH)
        self.assertAlmostEqual(thr / NA, 2e-12 * 0.3 / (66 / 32768) / NA)
        self.assertEqual(self.search(thr + 0.25 * NA).kept[0], (32, True))
        self.assertEqual(self.search(thr - 0.25 * NA).kept[0], (32, False))

    def test_missing_bit_fails(self):
        icode = ideal_dac(0.0)
        del icode[4]
        with self.assertRaises(KeyError):
            self.search(0.0, icode)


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
        fit = tomeli.fit_at(conv)
        for load, e in tomeli.errors(fit, conv).items():
            self.assertLess(abs(e), abs(fit.a) / load * 1.0001 + 1e-12, load)

    def test_offset_sign(self):
        # a residual that grows by 1 nA after the fit reads high at low loads, and the reverse
        fit = tomeli.fit_at(linear_converter(ires=2 * NA))
        hi = tomeli.load_error(fit, linear_converter(ires=3 * NA), 50e-6)
        lo = tomeli.load_error(fit, linear_converter(ires=1 * NA), 50e-6)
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
