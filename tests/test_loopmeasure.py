# ------------------------------------------------------------------------------
# test_loopmeasure.py    known-answer tests of the loop measurements
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import loopmeasure as lm  # noqa: E402


def square(time, period, delay, high=1.8):
    phase = np.mod(time - delay, period) / period
    return np.where(phase < 0.5, high, 0.0)


class Edges(unittest.TestCase):
    def test_rising_crossing_is_interpolated(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 0.0, 1.8, 1.8])
        self.assertAlmostEqual(lm.crossings(time, value, 0.9)[0], 1.5)

    def test_falling_is_not_rising(self):
        time = np.array([0.0, 1.0, 2.0])
        value = np.array([1.8, 0.0, 0.0])
        self.assertEqual(lm.crossings(time, value, 0.9).size, 0)
        self.assertAlmostEqual(lm.crossings(time, value, 0.9, rising=False)[0], 0.5)

    def test_spacing_sign_follows_which_edge_is_late(self):
        reference = np.arange(10) * 8e-9
        late = lm.edge_spacing(reference, reference + 20e-12, 8e-9)[1]
        early = lm.edge_spacing(reference + 20e-12, reference, 8e-9)[1]
        np.testing.assert_allclose(late, 20e-12, atol=1e-18)
        np.testing.assert_allclose(early, -20e-12, atol=1e-18)

    def test_spacing_of_a_doubled_period_is_not_halved(self):
        reference = np.arange(20) * 8e-9
        feedback = np.arange(10) * 16e-9 + 1e-9
        times, spacing = lm.edge_spacing(reference, feedback, 8e-9)
        self.assertEqual(times.size, 10)
        np.testing.assert_allclose(spacing, 1e-9, atol=1e-18)

    def test_garbled_input_fails(self):
        with self.assertRaises(lm.MeasureError):
            lm.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
        with self.assertRaises(lm.MeasureError):
            lm.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
        with self.assertRaises(lm.MeasureError):
            lm.edge_spacing([], [1.0], 8e-9)


class Settling(unittest.TestCase):
    period = 8e-9

    def decaying(self, tau, amplitude=1e-9, edges=200):
        times = np.arange(edges) * self.period
        return times, amplitude * np.exp(-times / tau)

    def test_exponential_settles_when_it_enters_the_band(self):
        times, spacing = self.decaying(100e-9)
        settle = lm.settle_time(times, spacing, 0.0, 5e-12, 64)
        expected = 100e-9 * np.log(1e-9 / 5e-12)
        self.assertLess(abs(settle - expected), self.period)

    def test_twice_the_time_constant_gives_twice_the_time(self):
        times, fast = self.decaying(50e-9, edges=400)
        slow = self.decaying(100e-9, edges=400)[1]
        ratio = lm.settle_time(times, slow, 0.0, 5e-12, 64) / lm.settle_time(times, fast, 0.0, 5e-12, 64)
        self.assertAlmostEqual(ratio, 2.0, delta=0.1)

    def test_late_excursion_moves_the_settling_time(self):
        times, spacing = self.decaying(50e-9)
        spacing[100] += 20e-12
        self.assertAlmostEqual(lm.settle_time(times, spacing, 0.0, 5e-12, 64), times[101])

    def test_still_moving_at_the_end_fails(self):
        times = np.arange(100) * self.period
        spacing = np.where(np.arange(100) == 99, 1e-9, 0.0)
        with self.assertRaises(lm.MeasureError):
            lm.settle_time(times, spacing, 0.0, 5e-12, 64)

    def test_too_few_edges_fail(self):
        with self.assertRaises(lm.MeasureError):
            lm.settle_time(np.arange(10.0), np.zeros(10), 0.0, 1.0, 64)
        with self.assertRaises(lm.MeasureError):
            lm.hold_peak_to_peak(np.zeros(10), 64)

    def test_peak_to_peak_in_both_orders(self):
        rising = np.concatenate((np.zeros(60), np.linspace(-3e-12, 4e-12, 64)))
        self.assertAlmostEqual(lm.hold_peak_to_peak(rising, 64), 7e-12)
        falling = np.concatenate((np.zeros(60), np.linspace(4e-12, -3e-12, 64)))
        self.assertAlmostEqual(lm.hold_peak_to_peak(falling, 64), 7e-12)


class CountAndPower(unittest.TestCase):
    def test_exact_division_has_no_error(self):
        oscillator = np.arange(0, 400) * 250e-12 + 1e-12
        feedback = oscillator[::32][:10] - 0.5e-12
        errors, counts = lm.count_errors(feedback, oscillator, 32)
        self.assertEqual(errors, 0)
        self.assertTrue(np.all(counts == 32))

    def test_a_missing_and_an_extra_cycle_are_both_caught(self):
        oscillator = np.arange(0, 400) * 250e-12 + 1e-12
        feedback = oscillator[[0, 32, 63, 95, 128, 160]] - 0.5e-12
        errors, counts = lm.count_errors(feedback, oscillator, 32)
        self.assertEqual(errors, 2)
        self.assertEqual(list(counts), [32, 31, 32, 33, 32])

    def test_divide_by_sixteen_is_caught(self):
        oscillator = np.arange(0, 400) * 250e-12 + 1e-12
        feedback = oscillator[::16][:10] - 0.5e-12
        self.assertEqual(lm.count_errors(feedback, oscillator, 32)[0], 9)

    def test_oscillator_edges_short_of_the_window_fail(self):
        with self.assertRaises(lm.MeasureError):
            lm.count_errors(np.array([0.0, 16e-9]), np.arange(40) * 250e-12 + 1e-12, 32)

    def test_power_of_a_known_current(self):
        time = np.linspace(0, 10e-9, 1001)
        current = np.where(time < 5e-9, 1e-3, 3e-3)
        power = lm.average_power(time, 1.8, current, 0.0, 10e-9)
        self.assertAlmostEqual(power, 1.8 * 2e-3, delta=1.8 * 2e-3 * 0.01)

    def test_power_window_outside_the_run_fails(self):
        with self.assertRaises(lm.MeasureError):
            lm.average_power(np.linspace(0, 1e-9, 11), 1.8, np.ones(11), 0.0, 2e-9)

    def test_frequency_of_a_known_sine(self):
        time = np.linspace(0, 10e-9, 20001)
        value = np.sin(2 * np.pi * 4e9 * time)
        self.assertAlmostEqual(lm.frequency(time, value, 0.0, 20) / 4e9, 1.0, places=4)
        self.assertAlmostEqual(lm.frequency(time, np.sin(2 * np.pi * 2e9 * time), 0.0, 10) / 4e9, 0.5, places=4)


class Files(unittest.TestCase):
    def test_reads_columns_by_name(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            np.savetxt(path, np.array([[0.0, 1.0, 2.0], [1e-12, 3.0, 4.0]]))
            columns = lm.read_wrdata(path, ["a", "b"])
            self.assertEqual(columns["b"][1], 4.0)

    def test_wrong_column_count_and_garbage_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            np.savetxt(path, np.array([[0.0, 1.0], [1e-12, 3.0]]))
            with self.assertRaises(lm.MeasureError):
                lm.read_wrdata(path, ["a", "b"])
            with open(path, "w") as handle:
                handle.write("0 1 2\nnot numbers here\n")
            with self.assertRaises(lm.MeasureError):
                lm.read_wrdata(path, ["a", "b"])
            with self.assertRaises(lm.MeasureError):
                lm.read_wrdata(os.path.join(folder, "missing.txt"), ["a", "b"])
            np.savetxt(path, np.array([[0.0, 1.0, 2.0], [2e-12, 3.0, 4.0], [1e-12, 5.0, 6.0]]))
            with self.assertRaises(lm.MeasureError):
                lm.read_wrdata(path, ["a", "b"])

    def test_repeated_time_keeps_the_later_value(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "run.txt")
            np.savetxt(path, np.array([[0.0, 1.0], [1e-12, 2.0], [1e-12, 3.0], [2e-12, 4.0]]))
            columns = lm.read_wrdata(path, ["a"])
            self.assertEqual(list(columns["a"]), [1.0, 3.0, 4.0])


if __name__ == "__main__":
    unittest.main()
