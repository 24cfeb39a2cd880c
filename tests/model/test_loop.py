# Loop gain tests

import io
import math
import unittest
from contextlib import redirect_stderr, redirect_stdout

from model import defaults, loop
from model import params as paramfile


def hand_loop(**changes):
    """240 uA, 100 MHz/V, N = 30, 12 kohm, 36 pF, no C2 and no delay:
    G = A (1 + s tz) / s^2 with A = Icp K / (N C1) = 2.222e13 and
    tz = R1 C1 = 432 ns, so wc^2 = (A^2 tz^2 + sqrt(A^4 tz^4 + 4 A^2)) / 2
    gives 1.5694 MHz and PM = atan(wc tz) = 76.79 deg; the closed loop is
    second order with wn^2 = A and 2 zeta wn = A tz, whose -3 dB point
    wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) is 1.8840 MHz."""
    values = dict(kvco=1e8, icp=240e-6, n=30, r1=12e3, c1=36e-12, c2=1e-18,
                  fref=1e15, delay=0.0)
    values.update(changes)
    return loop.Loop(**values)


class HandComputedLoop(unittest.TestCase):

    def test_crossover(self):
        print("loop: crossover against 1.5694 MHz")
        self.assertAlmostEqual(hand_loop().crossover() / 1e6, 1.5694, delta=0.0005)

    def test_phase_margin(self):
        print("loop: phase margin against 76.79 deg")
        self.assertAlmostEqual(hand_loop().phase_margin(), 76.79, delta=0.02)

    def test_bandwidth(self):
        print("loop: jitter bandwidth against 1.8840 MHz")
        self.assertAlmostEqual(hand_loop().bandwidth() / 1e6, 1.8840, delta=0.001)

    def test_delay_costs_phase(self):
        # Half of 8 ns plus 2 ns at 9.861e6 rad/s costs 3.39 deg
        print("loop: half-period and feedback delay cost 3.39 deg")
        delayed = hand_loop(fref=125e6, delay=2e-9)
        self.assertAlmostEqual(delayed.crossover() / 1e6, 1.5694, delta=0.0005)
        self.assertAlmostEqual(delayed.phase_margin(), 73.40, delta=0.02)

    def test_gain_scales_bandwidth_upwards(self):
        print("loop: doubling Icp raises the bandwidth")
        self.assertGreater(hand_loop(icp=480e-6).bandwidth(),
                           1.5 * hand_loop().bandwidth())

    def test_unstable_loop_reads_negative(self):
        print("loop: a 200 ns delay gives a negative margin")
        self.assertLess(hand_loop(delay=200e-9).phase_margin(), 0)

    def test_bad_values_fail(self):
        print("loop: zero, negative and NaN values fail")
        for change in ({"icp": 0}, {"kvco": -1e8}, {"c1": math.nan}, {"delay": -1e-9}):
            with self.assertRaises(ValueError):
                hand_loop(**change)


class ChannelSweep(unittest.TestCase):

    def test_worst_in_both_orders(self):
        print("loop: sweep picks the same extremes in both orders")
        params = defaults.typical()
        base = params["channels"][0]
        rows = [dict(base, kvco_hz_per_v=80e6, nf=31.5),
                dict(base, kvco_hz_per_v=120e6, nf=30.0),
                dict(base, kvco_hz_per_v=100e6, nf=30.75)]
        pumped = paramfile.band_pumps(dict(params, channels=rows))["channels"]
        single = [loop.channel_loop(params, row) for row in pumped]
        bandwidths = [each.bandwidth() / 1e6 for each in single]
        margins = [each.phase_margin() for each in single]
        self.assertEqual(len(set(round(b, 3) for b in bandwidths)), 3)
        for order in (rows, rows[::-1]):
            figures, _ = loop.sweep(dict(params, channels=order))
            self.assertAlmostEqual(figures["bw_min_mhz"], min(bandwidths), places=9)
            self.assertAlmostEqual(figures["bw_max_mhz"], max(bandwidths), places=9)
            self.assertAlmostEqual(figures["pm_min_deg"], min(margins), places=9)


    def test_channel_pump_current(self):
        print("loop: a channel's own icp_a overrides the measured one")
        params = defaults.typical()
        channel = params["channels"][0]
        base = loop.channel_loop(params, channel).bandwidth()
        own = loop.channel_loop(params, dict(channel, icp_a=2 * params["icp_a"])).bandwidth()
        self.assertGreater(own, 1.5 * base)


class CommandLine(unittest.TestCase):

    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            try:
                status = loop.main(argv)
            except SystemExit as exit:
                status = exit.code
        return status, out.getvalue()

    def test_prints_figures(self):
        print("loop: command line prints bw_mhz and pm_deg")
        status, text = self.run_main(["--kvco", "1e8", "--icp", "240e-6", "--n", "30",
                                      "--c2", "1e-18", "--fref", "1e15", "--delay", "0"])
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in text.strip().splitlines())
        self.assertAlmostEqual(float(figures["bw_mhz"]), 1.8840, delta=0.001)
        self.assertAlmostEqual(float(figures["pm_deg"]), 76.79, delta=0.02)

    def test_band_takes_its_pump_code(self):
        # Band 20 takes code 16, so its figures equal those of --icp 240e-6; band 5
        # takes code 15, one step of 15 uA under 240 uA
        print("loop: --band takes the current at the logic's code for the band")
        common = ["--kvco", "1e8", "--n", "30", "--c2", "1e-18", "--fref", "1e15", "--delay", "0"]
        for band, code, current in ((20, 16, 240e-6), (5, 15, 225e-6)):
            status, text = self.run_main(common + ["--icp", "240e-6", "--icp-step", "15e-6", "--band", str(band)])
            self.assertEqual(status, 0)
            figures = dict(line.split(" = ") for line in text.strip().splitlines())
            self.assertEqual(int(figures["cp_code"]), code)
            self.assertAlmostEqual(float(figures["icp_ua"]), current * 1e6, places=3)
            _, plain = self.run_main(common + ["--icp", str(current)])
            self.assertEqual(figures["bw_mhz"], dict(line.split(" = ") for line in plain.strip().splitlines())["bw_mhz"])

    def test_band_without_step_fails(self):
        print("loop: --band without --icp-step, or outside 0 to 31, fails")
        common = ["--kvco", "1e8", "--icp", "240e-6", "--n", "30"]
        self.assertNotEqual(self.run_main(common + ["--band", "20"])[0], 0)
        self.assertNotEqual(self.run_main(common + ["--band", "32", "--icp-step", "15e-6"])[0], 0)

    def test_bad_arguments_fail(self):
        print("loop: command line fails on a missing or negative argument")
        self.assertNotEqual(self.run_main(["--kvco", "1e8", "--icp", "240e-6"])[0], 0)
        self.assertNotEqual(self.run_main(["--kvco", "-1e8", "--icp", "240e-6", "--n", "30"])[0], 0)
        self.assertNotEqual(self.run_main(["--kvco", "x", "--icp", "240e-6", "--n", "30"])[0], 0)


if __name__ == "__main__":
    unittest.main()
