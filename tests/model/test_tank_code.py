# Per-band tank current code tests

import unittest

from model import logic

QUIET = {"fb_edges": 0, "ref": 1, "bbpd_q": 0, "presc_edges": 0}


class Table(unittest.TestCase):

    def test_steps(self):
        print("tank code: bands 0-7 take 26, 8-11 24, 12-15 22, 16-31 20")
        for band, code in ((0, 26), (7, 26), (8, 24), (11, 24), (12, 22), (15, 22), (16, 20), (31, 20)):
            self.assertEqual(logic.vco_code(band), code, f"band {band}")

    def test_never_rises_with_band(self):
        codes = [logic.vco_code(band) for band in range(32)]
        self.assertEqual(codes, sorted(codes, reverse=True))

    def test_band_out_of_range_fails(self):
        for band in (-1, 32):
            with self.assertRaises(ValueError):
                logic.vco_code(band)

    def test_follows_band_one_edge_late(self):
        print("tank code: the mirror's vco_code follows the band one ref edge late")
        mirror = logic.Logic(start=False)
        for _ in range(4):
            drive = mirror.cycle(QUIET)
        self.assertEqual(drive["vco_code"], logic.vco_code(drive["band"]))
        mirror.band = 12
        self.assertEqual(mirror.cycle(QUIET)["vco_code"], 22)
        mirror.band = 9
        self.assertEqual(mirror.cycle(QUIET)["vco_code"], 24)


if __name__ == "__main__":
    unittest.main()
