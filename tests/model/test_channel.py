# Channel change tests

import sys
import unittest
from unittest import mock

import numpy as np

from model import channel, defaults


class Frequency(unittest.TestCase):

    def test_line_through_counts(self):
        # 31.5 x 125 MHz plus 1 ppm, read from the last 33 of 40 counts
        print("channel: a 1 ppm offset reads 1 ppm from 33 cycle counts")
        f = 31.5 * 125e6 * (1 + 1e-6)
        times = np.arange(40) * 8e-9
        counts = list(1000 + f * times)
        error = (channel.mean_frequency(counts, 8e-9) / (31.5 * 125e6) - 1) * 1e6
        self.assertAlmostEqual(error, 1.0, delta=1e-3)
        counts[-1] += 2.0
        self.assertGreater(channel.mean_frequency(counts, 8e-9), f)


class Worst(unittest.TestCase):

    def fake_rows(self):
        return [
            {"lock_time_us": 12.0, "lock_error_ppm": -3.0, "noise_scale": 0.0},
            {"lock_time_us": 16.5, "lock_error_ppm": 9.0, "noise_scale": 1.0},
            {"lock_time_us": 14.0, "lock_error_ppm": 2.0, "noise_scale": 0.0},
            {"lock_time_us": 11.0, "lock_error_ppm": 0.5, "noise_scale": 1.0},
        ]

    def test_worst_in_both_orders(self):
        print("channel: worst time of all runs, worst |error| of the noiseless, both orders")
        for rows in (self.fake_rows(), self.fake_rows()[::-1]):
            feed = iter(rows)
            with mock.patch.object(channel, "calibrate", return_value=(9000, 16384, 30.5)), \
                 mock.patch.object(channel, "change", lambda *args, **kwargs: next(feed)):
                result = channel.worst_change(defaults.typical(), changes=[((30, 0), (31, 0))] * 2,
                                              seeds=[1])
            self.assertEqual(result["lock_time_us"], 16.5)
            self.assertEqual(result["lock_error_ppm"], 3.0)

    def test_missing_logic_fails(self):
        print("channel: without model.logic the figure fails")
        with mock.patch.dict(sys.modules, {"model.logic": None}):
            with self.assertRaises(RuntimeError):
                channel.load_logic()


if __name__ == "__main__":
    unittest.main()
