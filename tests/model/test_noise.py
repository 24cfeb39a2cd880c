# Noise and jitter tests

import math
import os
import tempfile
import unittest

import numpy as np

from model import defaults, noise
from model import loop as loopmodel
from tests.model.tables import measured, tail_table


class Integration(unittest.TestCase):

    def test_white_phase_noise(self):
        # 1e-14 rad^2/Hz from 10 kHz to 50 MHz at 4 GHz:
        # sqrt(1e-14 x 49.99e6) / (2 pi 4e9) = 28.13 fs
        print("noise: white S_phi integrates to 28.13 fs")
        f = noise.grid()
        sigma = noise.integrate(f, np.full_like(f, 1e-14), 4e9)
        self.assertAlmostEqual(sigma * 1e15, 28.13, delta=0.02)

    def test_band_edges(self):
        print("noise: only 10 kHz to 50 MHz is integrated")
        f = np.logspace(2, 9, 3000)
        inside = (f >= 1e4) & (f <= 5e7)
        s_phi = np.where(inside, 1e-14, 1e-6)
        self.assertLess(noise.integrate(f, s_phi, 4e9) * 1e15, 28.5)

    def test_white_edge_sequence(self):
        # A white sequence of 1 ps rms at 125 MHz has S_t = 1.6e-32 s^2/Hz,
        # which over 0 to fref/2 gives back 1 ps
        print("noise: white edge jitter of 1 ps gives 1.6e-32 s^2/Hz")
        density = noise.white_time(1e-12, 125e6)
        self.assertAlmostEqual(density / 1.6e-32, 1.0, places=9)
        self.assertAlmostEqual(math.sqrt(density * 62.5e6) * 1e12, 1.0, places=9)

    def test_oscillator_table_extends_along_its_slope(self):
        print("noise: an oscillator table ending at 10 MHz keeps falling 20 dB a decade")
        level = noise.interpolate_log([1e5, 1e6, 1e7], [-90.0, -110.0, -130.0],
                                      [1e4, 3e6, 1e8], slope_ends=True)
        self.assertAlmostEqual(level[0], -70.0, places=9)
        self.assertAlmostEqual(level[2], -150.0, places=9)
        flat = noise.interpolate_log([1e5, 1e6, 1e7], [-90.0, -110.0, -130.0], [1e8])
        self.assertAlmostEqual(flat[0], -130.0, places=9)

    def test_no_band_fails(self):
        print("noise: no frequency inside the band fails")
        with self.assertRaises(ValueError):
            noise.integrate([1e3, 2e3], [1.0, 1.0], 4e9)


class Sources(unittest.TestCase):

    def setUp(self):
        self.params = measured(defaults.typical())

    def test_oscillator_is_high_passed(self):
        print("noise: oscillator noise is suppressed inside the loop")
        channel = self.params["channels"][0]
        f = np.array([1e4, 1e8])
        parts = noise.spectra(self.params, channel, f)
        level = 2 * 10 ** (np.interp(np.log10(f), np.log10(self.params["vco_noise"]["f_hz"]),
                                     self.params["vco_noise"]["dbc_per_hz"]) / 10)
        self.assertLess(parts["oscillator"][0], level[0] / 100)
        self.assertAlmostEqual(parts["oscillator"][1] / level[1], 1.0, delta=0.05)

    def test_tail_known_level(self):
        # Ki 5e10 Hz/A and 1e-22 A^2/Hz give L(50 MHz) = 10 log10(Ki^2 i^2 / (2 f^2))
        # = -163.0 dBc/Hz, where the loop no longer suppresses it
        print("noise: tail noise of 1e-22 A^2/Hz at 50 MHz/mA is -163.0 dBc/Hz at 50 MHz")
        channel = self.params["channels"][0]
        parts = noise.spectra(self.params, channel, np.array([1e4, 5e7]))
        self.assertAlmostEqual(10 * math.log10(parts["tail"][1] / 2), -163.0, delta=0.1)
        self.assertLess(parts["tail"][0], (5e10 / 1e4) ** 2 * 1e-22 / 100)

    def test_tail_scales_with_gain_squared(self):
        print("noise: doubling the tail gain quadruples its noise")
        channel = self.params["channels"][0]
        f = np.array([1e6])
        single = noise.spectra(self.params, channel, f)["tail"][0]
        doubled = dict(self.params, tail_noise=tail_table(gain=-1e11))
        self.assertAlmostEqual(noise.spectra(doubled, channel, f)["tail"][0] / single, 4.0, places=9)

    def test_tail_2f0_known_level(self):
        # c2 6e11 rad/C and 1e-22 A^2/Hz near 2 f0 give L(50 MHz) = 10 log10(c2^2 i^2 / (4 w^2))
        # = -160.4 dBc/Hz, where the loop no longer suppresses it
        print("noise: 1e-22 A^2/Hz near 2 f0 through 6e11 rad/C is -160.4 dBc/Hz at 50 MHz")
        channel = self.params["channels"][0]
        params = dict(self.params, tail_noise=tail_table(density_2f0=1e-22, isf2=6e11))
        parts = noise.spectra(params, channel, np.array([1e4, 5e7]))
        self.assertAlmostEqual(10 * math.log10(parts["tail_2f0"][1] / 2), -160.4, delta=0.1)
        self.assertLess(parts["tail_2f0"][0], 6e11 ** 2 * 1e-22 / (4 * (2 * math.pi * 1e4) ** 2) / 100)

        # Doubling the coefficient quadruples it, and the table's own tail part is untouched
        doubled = dict(self.params, tail_noise=tail_table(density_2f0=1e-22, isf2=1.2e12))
        self.assertAlmostEqual(noise.spectra(doubled, channel, np.array([5e7]))["tail_2f0"][0] / parts["tail_2f0"][1],
                               4.0, places=6)
        self.assertEqual(parts["tail"][1], noise.spectra(self.params, channel, np.array([1e4, 5e7]))["tail"][1])

    def test_tail_2f0_missing_fails(self):
        print("noise: a tail table without its 2 f0 density or coefficient fails")
        for key in ("a2_per_hz_2f0", "isf2_rad_per_c"):
            table = tail_table()
            del table[key]
            with self.assertRaises(ValueError):
                noise.spectra(dict(self.params, tail_noise=table), self.params["channels"][0], np.array([1e6]))

    def test_tail_missing_fails(self):
        print("noise: parameters without tail_noise fail")
        params = dict(self.params)
        del params["tail_noise"]
        with self.assertRaises(ValueError):
            noise.spectra(params, self.params["channels"][0], np.array([1e6]))

    def test_dtc_density_adds_to_the_white_edges(self):
        # A flat DTC density equal to a white 150 fs sequence gives the edges of
        # refbuf, pfd, counter and a 150 fs DTC: sqrt(50^2 + 100^2 + 100^2 + 150^2) fs
        print("noise: a flat DTC density of 2 sigma^2 / fref equals a white sigma of 150 fs")
        channel = self.params["channels"][0]
        f = np.array([1e5])
        edges = noise.spectra(self.params, channel, f)["edges"][0]
        low = np.abs(loopmodel.channel_loop(self.params, channel).jitter_transfer(f))[0] ** 2
        sigma = math.sqrt(50e-15 ** 2 + 100e-15 ** 2 + 100e-15 ** 2 + 150e-15 ** 2)
        expected = (2 * math.pi * channel["f_hz"]) ** 2 * noise.white_time(sigma, 125e6) * low
        self.assertAlmostEqual(edges / expected, 1.0, places=6)
        doubled = measured(defaults.typical(), 4 * noise.white_time(150e-15, 125e6))
        sigma = math.sqrt(50e-15 ** 2 + 100e-15 ** 2 + 100e-15 ** 2 + 300e-15 ** 2)
        expected = (2 * math.pi * channel["f_hz"]) ** 2 * noise.white_time(sigma, 125e6) * low
        self.assertAlmostEqual(noise.spectra(doubled, channel, f)["edges"][0] / expected, 1.0, places=6)

    def test_dtc_density_missing_fails(self):
        print("noise: parameters without the DTC's density fail")
        dtc = dict(defaults.typical()["dtc"])
        del dtc["jitter_psd"]
        params = dict(self.params, dtc=dtc)
        with self.assertRaises(ValueError):
            noise.spectra(params, self.params["channels"][0], np.array([1e6]))

    def test_pump_floor_in_band(self):
        # The default pump density is sized to -108 dBc/Hz in band at N = 30.75
        print("noise: pump floor near -108 dBc/Hz in band")
        channel = dict(self.params["channels"][3])
        parts = noise.spectra(self.params, channel, np.array([3e6 / 10]))
        level = 10 * math.log10(parts["pump"][0] / 2)
        self.assertAlmostEqual(level, -108 + 10 * math.log10(1 + 2e5 / 3e5), delta=1.5)

    def test_integer_has_no_residue(self):
        print("noise: integer channels carry no DTC residue")
        total_frac, parts_frac, _ = noise.jitter(self.params, True)
        total_int, parts_int, _ = noise.jitter(self.params, False)
        self.assertGreater(parts_frac["dtc_residue"], 0)
        self.assertEqual(parts_int["dtc_residue"], 0)

    def test_supply_scales_with_pushing(self):
        print("noise: doubling every pushing doubles the supply jitter")
        channel = self.params["channels"][0]
        f = noise.grid()
        doubled = dict(self.params, kpush_hz_per_v=2 * self.params["kpush_hz_per_v"],
                       outbuf_pushing_s_per_v=2 * self.params["outbuf_pushing_s_per_v"],
                       divider_pushing_s_per_v=2 * self.params["divider_pushing_s_per_v"])
        doubled["dtc"] = dict(self.params["dtc"],
                              pushing_s_per_v=2 * self.params["dtc"]["pushing_s_per_v"])
        single = noise.integrate(f, noise.spectra(self.params, channel, f)["supply"],
                                 channel["f_hz"])
        double = noise.integrate(f, noise.spectra(doubled, channel, f)["supply"],
                                 channel["f_hz"])
        self.assertAlmostEqual(double / single, 2.0, places=9)

    def test_table(self):
        print("noise: phase_noise_by_source.txt has every source and the total")
        with tempfile.TemporaryDirectory() as folder:
            path = noise.write_table(self.params, os.path.join(folder, "pn.txt"))
            with open(path) as handle:
                lines = handle.read().splitlines()
        self.assertEqual(lines[1].split(), ["f_hz"] + noise.SOURCES + ["total"])
        self.assertEqual(len(lines), 2 + len(noise.grid()))
        values = [float(v) for v in lines[2].split()]
        self.assertTrue(all(math.isfinite(v) for v in values))


if __name__ == "__main__":
    unittest.main()


class Residue(unittest.TestCase):

    def dtc_params(self, codes, bow):
        params = defaults.typical()
        step = 0.25e-12
        params["dtc"] = dict(params["dtc"], step_s=step, codes=codes,
                             delays_s=[1e-9 + c * step + (bow if c == 512 else 0.0) for c in codes])
        return params

    def test_rounding_alone_on_a_straight_line(self):
        sigma = noise.residue_sigma(self.dtc_params([0, 256, 512, 768, 2047], 0.0))
        self.assertAlmostEqual(sigma, 0.25e-12 / math.sqrt(12), delta=1e-16)

    def test_code_order_does_not_matter(self):
        ordered = noise.residue_sigma(self.dtc_params([0, 512, 1024, 1536, 2047], 0.3e-12))
        shuffled = noise.residue_sigma(self.dtc_params([1024, 0, 2047, 512, 1536], 0.3e-12))
        self.assertAlmostEqual(ordered, shuffled, delta=1e-18)
        self.assertGreater(ordered, 0.25e-12 / math.sqrt(12) * 1.5)

    def test_too_few_codes_fail(self):
        with self.assertRaises(ValueError):
            noise.residue_sigma(self.dtc_params([0, 2047], 0.0))
