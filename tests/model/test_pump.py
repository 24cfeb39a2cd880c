# Per-band pump code tests

import json
import os
import tempfile
import unittest

from model import defaults, logic, loop
from model import params as paramfile
from model.plant import Plant
from tests.model.tables import measured

QUIET = {"fb_edges": 0, "ref": 1, "bbpd_q": 0, "presc_edges": 0}


class Table(unittest.TestCase):

    def test_offsets_by_quarter(self):
        print("pump: bands 0-15 take -1, 16-23 0, 24-31 -1")
        for band, code in ((0, 15), (7, 15), (8, 15), (15, 15), (16, 16), (23, 16),
                           (24, 15), (31, 15)):
            self.assertEqual(logic.pump_code(16, band), code, f"band {band}")

    def test_clamped(self):
        print("pump: the code clamps to 0 and stays within 31")
        self.assertEqual(logic.pump_code(0, 0), 0)
        self.assertEqual(logic.pump_code(0, 9), 0)
        self.assertEqual(logic.pump_code(0, 31), 0)
        self.assertEqual(logic.pump_code(1, 31), 0)
        self.assertEqual(logic.pump_code(31, 20), 31)
        self.assertEqual(logic.pump_code(31, 31), 30)


class Mirror(unittest.TestCase):

    def run_cycles(self, mirror, count):
        drive = None
        for _ in range(count):
            drive = mirror.cycle(QUIET)
        return drive

    def test_follows_band_one_edge_late(self):
        print("pump: the mirror's cp_code follows the band one ref edge late")
        mirror = logic.Logic(start=False)
        drive = self.run_cycles(mirror, 4)
        self.assertEqual(drive["cp_code"], logic.pump_code(16, drive["band"]))
        mirror.band = 9
        self.assertEqual(mirror.cycle(QUIET)["cp_code"], 15)
        mirror.band = 20
        self.assertEqual(mirror.cycle(QUIET)["cp_code"], 16)

    def test_register_is_the_base(self):
        print("pump: a write to PUMP moves the base code")
        mirror = logic.Logic(start=False, cp_code=20)
        self.run_cycles(mirror, 6)
        self.assertEqual(mirror.pump_base, 20)
        mirror.band = 27
        self.assertEqual(mirror.cycle(QUIET)["cp_code"], 19)
        mirror.band = 18
        self.assertEqual(mirror.cycle(QUIET)["cp_code"], 20)


class ChannelCurrent(unittest.TestCase):

    def params(self, bands):
        params = defaults.typical()
        base = params["channels"][0]
        rows = [dict(base, band=band, nf=30 + 0.25 * i) for i, band in enumerate(bands)]
        return dict(params, channels=rows, icp_a=240e-6, icp_code=16, icp_step_a=10e-6)

    def test_band_takes_one_step_less(self):
        print("pump: a channel in band 20 runs at Icp, band 3 at Icp - one step")
        _, rows = loop.sweep(self.params([20, 3]))
        self.assertAlmostEqual(rows[0]["icp_a"], 240e-6, delta=1e-12)
        self.assertEqual(rows[0]["cp_code"], 16)
        self.assertAlmostEqual(rows[1]["icp_a"], 230e-6, delta=1e-12)
        self.assertEqual(rows[1]["cp_code"], 15)

    def test_bandwidth_uses_the_band_current(self):
        print("pump: the sweep's bandwidth is that of the band's current, in both orders")
        params = self.params([20, 5])
        channels = params["channels"]
        high = loop.channel_loop(params, dict(channels[0], icp_a=240e-6)).bandwidth() / 1e6
        low = loop.channel_loop(params, dict(channels[1], icp_a=230e-6)).bandwidth() / 1e6
        self.assertNotAlmostEqual(high, low, places=2)
        for order in (channels, channels[::-1]):
            figures, _ = loop.sweep(dict(params, channels=order))
            self.assertAlmostEqual(figures["bw_max_mhz"], max(high, low), places=9)
            self.assertAlmostEqual(figures["bw_min_mhz"], min(high, low), places=9)

    def test_edges_join_the_range(self):
        print("pump: share edges count in the range's figures and alone in the edge figures")
        params = self.params([20])
        edge = dict(params["channels"][0], band=20, kvco_hz_per_v=0.5 * params["channels"][0]["kvco_hz_per_v"], kind="top")
        figures, rows = loop.sweep(dict(params, edges=[edge]))
        alone, _ = loop.sweep(params)
        self.assertEqual([row["group"] for row in rows], ["channels", "edges"])
        self.assertLess(figures["edge_bw_min_mhz"], alone["bw_min_mhz"])
        self.assertAlmostEqual(figures["bw_min_mhz"], figures["edge_bw_min_mhz"], places=9)
        self.assertAlmostEqual(figures["bw_max_mhz"], alone["bw_max_mhz"], places=9)
        self.assertNotIn("edge_bw_min_mhz", alone)

    def test_own_current_kept(self):
        print("pump: a channel's own icp_a is kept")
        params = self.params([20])
        params["channels"][0]["icp_a"] = 300e-6
        _, rows = loop.sweep(params)
        self.assertAlmostEqual(rows[0]["icp_a"], 300e-6, delta=1e-12)

    def test_missing_step_fails(self):
        print("pump: a set without icp_step_a fails")
        params = self.params([20])
        del params["icp_step_a"]
        with self.assertRaises(paramfile.ParamsError):
            loop.sweep(params)

    def test_non_positive_current_fails(self):
        print("pump: a code whose current is not positive fails")
        params = dict(self.params([0]), icp_step_a=250e-6)
        with self.assertRaises(paramfile.ParamsError):
            loop.sweep(params)

    def test_load_gives_each_channel_its_current(self):
        print("pump: a loaded params.json carries each channel's pump current")
        params = measured(self.params([12, 18]))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.json")
            with open(path, "w") as handle:
                json.dump(params, handle)
            loaded = paramfile.load(path)
        self.assertEqual([row["cp_code"] for row in loaded["channels"]], [15, 16])
        self.assertAlmostEqual(loaded["channels"][0]["icp_a"], 230e-6, delta=1e-12)
        self.assertAlmostEqual(loaded["channels"][1]["icp_a"], 240e-6, delta=1e-12)


class PlantPump(unittest.TestCase):

    def test_linear_from_the_measured_code(self):
        print("pump: the plant steps Icp by icp_step_a from icp_code")
        params = dict(defaults.typical(), icp_a=240e-6, icp_code=16, icp_step_a=10e-6)
        plant = Plant(params)
        self.assertAlmostEqual(plant.pump_current(16), 240e-6, delta=1e-12)
        self.assertAlmostEqual(plant.pump_current(17), 250e-6, delta=1e-12)
        self.assertAlmostEqual(plant.pump_current(13), 210e-6, delta=1e-12)

    def test_proportional_without_a_step(self):
        print("pump: a plant set without a step takes the pump as proportional")
        params = dict(defaults.typical(), icp_a=240e-6, icp_code=16)
        del params["icp_step_a"]
        self.assertAlmostEqual(Plant(params).pump_current(8), 120e-6, delta=1e-12)

    def test_garbled_step_fails(self):
        print("pump: a garbled icp_step_a fails")
        for value in (float("nan"), -1e-6, "15e-6"):
            with self.assertRaises(paramfile.ParamsError):
                Plant(dict(defaults.typical(), icp_step_a=value))


if __name__ == "__main__":
    unittest.main()
