# Per-band tank current code tests

import unittest

from model import logic

QUIET = {"fb_edges": 0, "ref": 1, "bbpd_q": 0, "presc_edges": 0}


class Table(unittest.TestCase):

    def test_steps(self):
        print("tank code: bands 0-12 take 15, 13 17, 14-16 band + 5, 17-24 22, 25-31 21")
        for band, code in ((0, 15), (12, 15), (13, 17), (14, 19), (16, 21), (17, 22), (24, 22),
                           (25, 21), (31, 21)):
            self.assertEqual(logic.vco_code(band), code, f"band {band}")

    def test_small_steps_between_neighbours(self):
        print("tank code: neighbouring bands differ by at most two codes")
        codes = [logic.vco_code(band) for band in range(32)]
        for band in range(31):
            self.assertLessEqual(abs(codes[band + 1] - codes[band]), 2, f"bands {band} and {band + 1}")

    def test_band_out_of_range_fails(self):
        for band in (-1, 32):
            with self.assertRaises(ValueError):
                logic.vco_code(band)

    def test_follows_band_one_edge_late(self):
        print("tank code: the mirror's vco_code follows the band one ref edge late, from band 16 at reset")
        mirror = logic.Logic(start=False)
        self.assertEqual(mirror.band, 16)
        for _ in range(4):
            drive = mirror.cycle(QUIET)
        self.assertEqual(drive["vco_code"], logic.vco_code(drive["band"]))
        mirror.band = 12
        self.assertEqual(mirror.cycle(QUIET)["vco_code"], 15)
        mirror.band = 21
        self.assertEqual(mirror.cycle(QUIET)["vco_code"], 22)


if __name__ == "__main__":
    unittest.main()
