# Plant tests

import unittest

import numpy as np

from model import defaults, noise
from tests.model.tables import measured
from model.plant import Plant, complete_bands, filter_step, prescaler_edges


class Filter(unittest.TestCase):

    def test_charge_and_final_voltage(self):
        # 240 uA for 10 ns into 38 pF puts 2.4 pC in, 63.2 mV in the end
        print("plant: filter step keeps the charge and settles to Q / Ctot")
        v1, v2, _ = filter_step(0.6, 0.6, 240e-6, 10e-9, 12e3, 36e-12, 2e-12)
        self.assertAlmostEqual(36e-12 * (v1 - 0.6) + 2e-12 * (v2 - 0.6), 2.4e-12, delta=1e-17)
        v1, v2, _ = filter_step(v1, v2, 0.0, 1e-6, 12e3, 36e-12, 2e-12)
        self.assertAlmostEqual(v2 - 0.6, 2.4e-12 / 38e-12, delta=1e-9)
        self.assertAlmostEqual(v1, v2, delta=1e-9)

    def test_step_through_r1(self):
        # Just after a current step vctrl rises as I t / C2
        print("plant: vctrl first rises as I t / C2")
        _, v2, _ = filter_step(0.0, 0.0, 100e-6, 1e-12, 12e3, 36e-12, 2e-12)
        self.assertAlmostEqual(v2, 100e-6 * 1e-12 / 2e-12, delta=1e-6 * 0.05)


class Prescaler(unittest.TestCase):

    def test_edges(self):
        print("plant: prescaler gives S periods of 3, then periods of 2")
        self.assertEqual(prescaler_edges(31, 15, 1), 15)
        self.assertEqual(prescaler_edges(2.9, 15, 1), 0)
        self.assertEqual(prescaler_edges(3.0, 15, 1), 1)
        self.assertEqual(prescaler_edges(5.0, 15, 1), 2)
        self.assertEqual(prescaler_edges(5.0, 15, 0), 2)
        self.assertEqual(prescaler_edges(30, 15, 0), 15)


class BandTable(unittest.TestCase):

    def sparse(self):
        full = defaults.band_table()
        table = {"band": full["band"], "f_low_hz": [None] * 32, "f_mid_hz": [None] * 32,
                 "f_high_hz": [None] * 32}
        for band in (20, 24, 27):
            for key in ("f_low_hz", "f_mid_hz", "f_high_hz"):
                table[key][band] = full[key][band]
        for band in (8, 16):
            table["f_mid_hz"][band] = full["f_mid_hz"][band]
        return full, table

    def test_filled_bands_follow_the_measured(self):
        print("plant: bands the bench left null are filled from the measured ones")
        full, sparse = self.sparse()
        table, filled = complete_bands(sparse)
        self.assertEqual(len(filled), 29)
        self.assertEqual(table["f_mid_hz"][24], full["f_mid_hz"][24])
        self.assertEqual(table["f_mid_hz"][16], full["f_mid_hz"][16])
        for band in (0, 12, 22, 31):
            self.assertAlmostEqual(table["f_mid_hz"][band] / full["f_mid_hz"][band], 1.0, delta=0.01)
        self.assertTrue(all(b > a for a, b in zip(table["f_mid_hz"], table["f_mid_hz"][1:])))

    def test_too_sparse_fails(self):
        print("plant: a table with no complete band fails")
        _, sparse = self.sparse()
        for band in (20, 24, 27):
            sparse["f_low_hz"][band] = None
        with self.assertRaises(ValueError):
            complete_bands(sparse)


class ClosedLoop(unittest.TestCase):

    def run_channel(self, noise_scale, band=25, p=15, s=1, cycles=2500):
        plant = Plant(seed=3)
        plant.noise_scale = noise_scale
        history = []
        for k in range(cycles):
            obs = plant.cycle(band=band, p=p, s=s, closed=k >= 3, preset=k < 3)
            history.append(obs)
        return plant, history

    def test_integer_lock(self):
        print("plant: locks N = 31 noiselessly to 31 x 125 MHz")
        plant, history = self.run_channel(0.0)
        last = history[-1]
        self.assertLess(abs(last["fb_minus_ref_ps"]), 0.05)
        cycles = history[-1]["osc_cycles"] - history[-129]["osc_cycles"]
        self.assertAlmostEqual(cycles / 128, 31.0, places=6)
        self.assertTrue(all(obs["fb_edges"] == 1 for obs in history[-500:]))

    def test_noise_spreads_phase(self):
        print("plant: budget noise spreads the phase by a picosecond or so")
        _, history = self.run_channel(1.0)
        spread = np.std([obs["fb_minus_ref_ps"] for obs in history[-1000:]])
        self.assertGreater(spread, 0.1)
        self.assertLess(spread, 5.0)

    def test_noise_matches_the_noise_model(self):
        # The plant lumps the sources as white per period, so compare it
        # with noise.py less its supply term, within 25 %
        print("plant: budget noise integrates near noise.py's jitter at N = 31")
        plant, _ = self.run_channel(0.0, cycles=1500)
        plant.noise_scale = 1.0
        length = 8192
        theta = np.empty(length)
        for k in range(length):
            obs = plant.cycle(band=25, p=15, s=1, closed=True)
            theta[k] = obs["osc_cycles"] - 31 * 125e6 * obs["time_s"]
        index = np.arange(length)
        theta -= np.polyval(np.polyfit(index, theta, 1), index)
        window = np.hanning(length)
        spectrum = (2 * np.abs(np.fft.rfft(theta * window)) ** 2
                    / (np.sum(window ** 2) * 125e6) * (2 * np.pi) ** 2)
        f = np.fft.rfftfreq(length, 8e-9)
        keep = (f >= 1e4) & (f <= 5e7)
        simulated = np.sqrt(np.trapezoid(spectrum[keep], f[keep])) / (2 * np.pi * 31 * 125e6)
        params = measured(plant.params, gain=0.0)
        _, parts, _ = noise.jitter(dict(params, channels=[params["channels"][4]]), False)
        expected = np.sqrt(sum(v ** 2 for k, v in parts.items() if k not in ("supply", "tail")))
        self.assertAlmostEqual(simulated / expected, 1.0, delta=0.25)

    def test_bbpd_and_trim(self):
        print("plant: bbpd reads the static phase against the trim")
        plant, _ = self.run_channel(0.0, cycles=1500)
        plant.static_phase_ps = 3.0
        late = plant.cycle(band=25, p=15, s=1, closed=True, trim=16)["bbpd_q"]
        early = plant.cycle(band=25, p=15, s=1, closed=True, trim=19)["bbpd_q"]
        self.assertEqual((late, early), (1, 0))

    def test_prescaler_count_over_window(self):
        print("plant: prescaler edges over 32 periods match f T / 2 with S at 0")
        plant = Plant(seed=1)
        total = 0
        for _ in range(32):
            obs = plant.cycle(band=20, p=15, s=0, preset=True)
            total += obs["presc_edges"]
        f, _ = defaults.tuning(plant.params["bands"], 20, 0.6)
        self.assertLessEqual(abs(total - f * 32 * 8e-9 / 2), 1.0)

    def test_offset_holds_frequency(self):
        print("plant: offset_hz holds the oscillator off its lock")
        plant, _ = self.run_channel(0.0, cycles=1500)
        plant.offset_hz = 5e6
        obs = plant.cycle(band=25, p=15, s=1, closed=True)
        self.assertAlmostEqual(obs["f_osc_hz"], 31 * 125e6 + 5e6, delta=1e3)

    def test_no_reference(self):
        print("plant: without reference edges the pump pulls vctrl down")
        plant, _ = self.run_channel(0.0, cycles=1500)
        plant.ref_running = False
        for _ in range(20):
            obs = plant.cycle(band=25, p=15, s=1, closed=True)
        self.assertFalse(obs["ref"])
        self.assertLess(obs["vctrl_v"], 0.3)

    def test_dtc_gain_scale(self):
        print("plant: dtc_gain_scale moves the fb edge by code x step x scale")
        delays = []
        for scale in (1.0, 2.0):
            plant, _ = self.run_channel(0.0, cycles=1500)
            plant.dtc_gain_scale = scale
            before = plant.cycle(band=25, p=15, s=1, closed=False)["fb_minus_ref_ps"]
            after = plant.cycle(band=25, p=15, s=1, closed=False, code=200,
                                dtc_en=True)["fb_minus_ref_ps"]
            delays.append(after - before)
        step = defaults.DTC_STEP_S * 1e12
        self.assertAlmostEqual(delays[0], 200 * step, delta=1.0)
        self.assertAlmostEqual(delays[1], 2 * delays[0], delta=0.05)


class DtcTable(unittest.TestCase):

    def table(self, order):
        """The typical set with a 0.6 ps step at each 128-code boundary, its
        codes given in order."""
        params = defaults.typical()
        codes = np.arange(2048)
        delays = 1e-9 + codes * 0.25e-12 + 0.6e-12 * (codes // 128)
        params["dtc"] = dict(params["dtc"], codes=[int(c) for c in order],
                             delays_s=[float(delays[c]) for c in order])
        return params, delays

    def test_each_code_its_own_delay(self):
        print("plant: each code takes its own delay, in either order of the table")
        for order in (np.arange(2048), np.arange(2047, -1, -1)):
            params, delays = self.table(order)
            plant = Plant(params)
            for code in (0, 1, 127, 128, 129, 1000, 2047):
                self.assertAlmostEqual(plant._code_delay(code), delays[code] - delays[0], delta=1e-18)
            # The boundary's step is the table's, not a line across it
            self.assertAlmostEqual(plant._code_delay(128) - plant._code_delay(127), 0.85e-12, delta=1e-18)

    def test_sparse_table_fails(self):
        print("plant: a DTC table of five codes fails")
        params, delays = self.table(np.arange(2048))
        codes = [0, 512, 1024, 1536, 2047]
        params["dtc"] = dict(params["dtc"], codes=codes, delays_s=[float(delays[c]) for c in codes])
        with self.assertRaises(ValueError):
            Plant(params)


if __name__ == "__main__":
    unittest.main()
