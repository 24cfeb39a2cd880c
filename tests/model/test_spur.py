# Spur tests

import math
import unittest

import numpy as np

from model import defaults, spur
from model import loop as loopmodel


def tone(amplitude, bin_index, length=8192, phase=0.3):
    k = np.arange(length)
    return amplitude * np.sin(2 * math.pi * bin_index * k / length + phase)


class SupplySpur(unittest.TestCase):

    def test_specification_examples(self):
        # 10 mV peak at 10 MHz, so v = 10 mV / sqrt 2 rms
        print("spur: L_sup gives -40.0 dBc at 20 MHz/V and -14.4 dBc at 380 MHz/V")
        v = 10e-3 / math.sqrt(2)
        self.assertAlmostEqual(spur.l_sup(20e6, v, 10e6), -40.0, delta=0.01)
        self.assertAlmostEqual(spur.l_sup(380e6, v, 10e6), -14.4, delta=0.05)

    def test_noise_density_form(self):
        # 100 nV per root hertz at 1 MHz with 6.2 MHz/V: -127.16 dBc/Hz
        print("spur: L_sup of a noise density is dBc/Hz")
        level = spur.l_sup(6.2e6, 100e-9, 1e6)
        self.assertAlmostEqual(level, -127.16, delta=0.01)

    def test_negative_pushing(self):
        print("spur: a negative pushing gives the same sideband as a positive one")
        params = defaults.typical()
        for key in ("kpush_hz_per_v", "outbuf_pushing_s_per_v", "divider_pushing_s_per_v"):
            flipped = dict(params, **{key: -params[key]})
            self.assertAlmostEqual(spur.supply_spurs(flipped)["all"],
                                   spur.supply_spurs(params)["all"], places=9)
        flipped = dict(params)
        flipped["dtc"] = dict(params["dtc"], pushing_s_per_v=-params["dtc"]["pushing_s_per_v"])
        self.assertAlmostEqual(spur.supply_spurs(flipped)["feedback"],
                               spur.supply_spurs(params)["feedback"], places=9)

    def test_divider_in_feedback(self):
        print("spur: the divider's pushing enters the feedback path beside the DTC's")
        params = defaults.typical()
        alone = dict(params, divider_pushing_s_per_v=0.0)
        alone["dtc"] = dict(params["dtc"], pushing_s_per_v=1e-9)
        divider = dict(params, divider_pushing_s_per_v=1e-9)
        divider["dtc"] = dict(params["dtc"], pushing_s_per_v=0.0)
        self.assertAlmostEqual(spur.supply_spurs(alone)["feedback"],
                               spur.supply_spurs(divider)["feedback"], places=9)
        both = dict(params, divider_pushing_s_per_v=1e-9)
        both["dtc"] = dict(params["dtc"], pushing_s_per_v=1e-9)
        self.assertAlmostEqual(spur.supply_spurs(both)["feedback"] - spur.supply_spurs(alone)["feedback"],
                               20 * math.log10(2), delta=0.01)

    def test_paths_add(self):
        print("spur: every path adds to at least the worst single path")
        params = defaults.typical()
        levels = spur.supply_spurs(params)
        single = max(levels["oscillator"], levels["feedback"], levels["outbuf"])
        self.assertGreaterEqual(levels["all"], single)
        quiet = dict(params, outbuf_pushing_s_per_v=0.0, divider_pushing_s_per_v=0.0)
        quiet["dtc"] = dict(params["dtc"], pushing_s_per_v=0.0)
        alone = spur.supply_spurs(quiet)
        channel = next(c for c in params["channels"] if c["nf"] == alone["nf"])
        loop = loopmodel.channel_loop(params, channel)
        expected = 20 * math.log10(6.2e6 * 10e-3 / (2 * 10e6) * abs(loop.error_transfer(10e6)))
        self.assertAlmostEqual(alone["all"], expected, delta=0.01)


class FractionalSpur(unittest.TestCase):

    def test_known_tone(self):
        # A phase tone of 1e-3 cycles peak is beta = 2 pi 1e-3, so
        # 20 log10(pi 1e-3) = -50.06 dBc
        print("spur: a 1e-3 cycle tone reads -50.06 dBc")
        level, peak = spur.spectrum_spur(tone(1e-3, 512))
        self.assertAlmostEqual(level, -50.06, delta=0.01)
        self.assertEqual(peak, 512)

    def test_larger_of_two_in_both_orders(self):
        print("spur: the larger of two tones wins in both orders, negative sign too")
        small, large = 2e-4, -1e-3
        for first, second in ((small, large), (large, small)):
            level, peak = spur.spectrum_spur(tone(first, 100) + tone(second, 1000))
            self.assertAlmostEqual(level, -50.06, delta=0.01)
            self.assertEqual(peak, 100 if abs(first) > abs(second) else 1000)

    def test_pattern_bins(self):
        print("spur: pattern bins hold only the fraction's harmonics")
        self.assertEqual(spur.pattern_bins(16384)[:3], [2048, 4096])
        self.assertEqual(spur.pattern_bins(1024)[:2], [128, 256])
        with self.assertRaises(ValueError):
            spur.pattern_bins(3)
        record = tone(1e-3, 300) + tone(1e-4, 256)
        level, peak = spur.spectrum_spur(record, bins=spur.pattern_bins(1024))
        self.assertEqual(peak, 256)
        self.assertAlmostEqual(level, -70.06, delta=0.01)

    def test_trend_removed(self):
        print("spur: a frequency offset (phase ramp) is not a spur")
        ramp = 1e-2 * np.arange(8192)
        level, _ = spur.spectrum_spur(ramp + tone(1e-4, 300))
        self.assertAlmostEqual(level, -70.06, delta=0.05)

    def test_timing_tone_through_loop(self):
        # 1 ps peak at 10 kHz, well inside the loop: beta = 2 pi f0 1 ps
        print("spur: a 1 ps timing tone in band reads 20 log10(pi f0 1 ps)")
        params = defaults.typical()
        loop = loopmodel.channel_loop(params, params["channels"][0])
        level = spur.timing_spur_dbc(1e-12, 1e4, 3.75e9, loop.jitter_transfer)
        self.assertAlmostEqual(level, 20 * math.log10(math.pi * 3.75e9 * 1e-12), delta=0.01)
        outside = spur.timing_spur_dbc(1e-12, 40e6, 3.75e9, loop.jitter_transfer)
        self.assertLess(outside, level - 20)

    def test_garbled_record_fails(self):
        print("spur: a short or NaN record fails")
        with self.assertRaises(ValueError):
            spur.spectrum_spur([0.0] * 4)
        record = tone(1e-3, 10)
        record[5] = math.nan
        with self.assertRaises(ValueError):
            spur.spectrum_spur(record)


class FractionWords(unittest.TestCase):

    def test_words_beside_thirds(self):
        # 65536 / 3 = 21845.3, whose nearest multiple of 8 is 21848
        print("spur: the words beside 1/3 and 2/3 are 21840, 21856, 43680 and 43696")
        self.assertEqual(spur.beside_words([3]), [21840, 21856, 43680, 43696])
        self.assertEqual(spur.beside_words([2, 4]), [32760, 32776, 16376, 16392, 49144, 49160])

    def test_sweep_holds_every_word_beside(self):
        print("spur: the sweep holds both words beside every k/m, m = 2, 3, 4, 5 and 8, once each")
        words = spur.FRACTION_WORDS
        self.assertEqual(len(words), len(set(words)))
        self.assertEqual(len(words), 19 + 26)
        for m in (2, 3, 4, 5, 8):
            for k in range(1, m):
                centre = k * 65536 / m
                below = [w for w in words if -12 <= w - centre < 0]
                above = [w for w in words if 0 < w - centre <= 12]
                self.assertTrue(below and above, f"{k}/{m}")
        self.assertTrue(all(word % 8 == 0 for word in words))
        channels = spur.sweep_channels()
        self.assertIn((30, 21856), channels)
        self.assertIn((30, 57352), channels)
        for word in words:
            spur.pattern_bins(word)

    def test_offset_off_the_grid_fails(self):
        print("spur: an offset that leaves the multiples of 8 fails")
        with self.assertRaises(ValueError):
            spur.beside_words([3], offset=4)

    def test_segment_steps_fold_beside_a_third(self):
        # With 0.6 ps at each 128-code boundary the tone beside 1/3 read
        # -53.6 dBc; a straight table leaves -63.0 dBc (noiseless, ideal g)
        print("spur: a 0.6 ps step at each 128 codes folds to a tone beside 1/3, 9 dB over a straight table")
        levels = []
        for jump in (0.6e-12, 0.0):
            params = defaults.typical()
            codes = np.arange(2048)
            step = 0.25e-12
            delays = 1e-9 + codes * (step - jump / 128) + jump * (codes // 128)
            params["dtc"] = dict(params["dtc"], codes=codes.tolist(), delays_s=delays.tolist(),
                                 step_s=step)
            f_hz = (30 + 21856 / 65536) * params["fref_hz"]
            run = spur.new_run(params, 30, 21856, spur.ideal_g(params, f_hz))
            run.lock(0.0)
            levels.append(spur.spectrum_spur(run.run(spur.RECORD))[0])
        self.assertAlmostEqual(levels[0], -53.6, delta=1.5)
        self.assertGreater(levels[0] - levels[1], 7.0)


class ModulatorMirror(unittest.TestCase):

    def test_mean_ratio_and_code(self):
        print("spur: modulator mean ratio is N.f and the code follows the residue")
        modulator = spur.Modulator(30, 16384, 9000)
        ratios, codes = [], []
        for _ in range(64):
            p, s, code = modulator.step()
            ratios.append(2 * p + s)
            codes.append(code)
        self.assertAlmostEqual(np.mean(ratios), 30.25, places=9)
        self.assertEqual(sorted(set(codes)), [0, 141, 281, 422])


if __name__ == "__main__":
    unittest.main()
