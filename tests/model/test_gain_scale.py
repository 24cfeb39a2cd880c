# Gain carried to a new channel

import unittest

from model import logic

CAL_RATIO = logic.ratio_word(logic.CAL_INTEGER, logic.CAL_FRAC)


def scale(g, target, before=None, mean=False, limit=64):
    """Run gain_scale from a new preset on target (integer, fraction);
    returns g_scaled and the ref cycles until the load toggles."""
    unit = logic.Logic(start=False)
    unit.channel_integer, unit.channel_frac = target
    unit.state = logic.PRESET
    unit.timer = logic.PRESET_CYCLES - 1
    unit.g_snapshot = g
    if mean:
        unit.mean_held = 1
        unit.g_sum = g << logic.MEAN_SHIFT
    if before is not None:
        unit.ratio_before = logic.ratio_word(*before)
    load = unit.g_load
    for cycle in range(1, limit + 1):
        new = {}
        unit.scale_edge(new)
        unit.__dict__.update(new)
        unit.timer = 0
        if unit.g_load != load:
            return unit.g_scaled, cycle
    raise AssertionError("gain_scale never loaded")


def expected(g, before, target):
    """g - round(g dN / N.f(new)), rounded half up, as the division rounds."""
    change = target - before
    correction = (g * abs(change) + (target >> 1)) // target
    return g - correction if change > 0 else g + correction


class Division(unittest.TestCase):

    def test_exact_over_the_range(self):
        print("gain_scale: g N.f(before) / N.f(new) within half an LSB over 30.0 to 31.5")
        channels = [(30, 0), (30, 512), (30, 0x6A09), (30, 32768), (30, 64512), (31, 0), (31, 512), (31, 32768)]
        for g in (9123, 18533, 21735, 32767):
            for before in channels:
                for target in channels:
                    value, _ = scale(g, target, before=before)
                    ratio_before, ratio_target = logic.ratio_word(*before), logic.ratio_word(*target)
                    self.assertEqual(value, min(expected(g, ratio_before, ratio_target), logic.G_MAX))
                    if value < logic.G_MAX:
                        self.assertLessEqual(abs(value - g * ratio_before / ratio_target), 0.5)

    def test_loads_within_the_preset_and_search(self):
        print("gain_scale: the load toggles 33 ref cycles after the preset starts")
        _, cycles = scale(21735, (31, 32768), before=(30, 0))
        self.assertEqual(cycles, 33)
        self.assertLess(cycles, logic.PRESET_CYCLES + logic.SEARCH_SETTLE + logic.SEARCH_COARSE)


class Base(unittest.TestCase):

    def test_mean_scales_from_the_calibration_channel(self):
        print("gain_scale: with the calibration's mean held, 31.5 then 30.98 both scale from 30.414")
        for target in ((31, 32768), (30, 64512)):
            value, _ = scale(21735, target, before=(31, 32768), mean=True)
            self.assertEqual(value, expected(21735, CAL_RATIO, logic.ratio_word(*target)))

    def test_snapshot_scales_from_the_last_channel(self):
        print("gain_scale: without a calibration's mean, g scales from the channel it was set up for")
        value, _ = scale(20930, (30, 64512), before=(31, 32768))
        self.assertEqual(value, expected(20930, logic.ratio_word(31, 32768), logic.ratio_word(30, 64512)))

    def test_given_g_is_held_as_the_mean(self):
        print("gain_scale: Logic(g=...) holds g as the calibration's mean, as after a start-up calibration")
        unit = logic.Logic(integer_part=31, frac=32768, g=21735)
        self.assertEqual(unit.mean_held, 1)
        unit.g_snapshot = 20930
        self.assertEqual(unit.g_carried(), 21735)


if __name__ == "__main__":
    unittest.main()
