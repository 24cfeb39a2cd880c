# Parameter file and command tests

import copy
import io
import json
import math
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

from model import params as paramfile
from model import run

CASE = os.path.join(os.path.dirname(__file__), "..", "cases", "model_params_typ.json")


class ParamsFile(unittest.TestCase):

    def setUp(self):
        with open(CASE) as handle:
            self.good = json.load(handle)
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text, name="params.json"):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_case_loads(self):
        print("params: the typical case loads")
        params = paramfile.load(CASE)
        self.assertEqual(params["corner"], "typ")

    def test_feedback_pushing(self):
        print("params: the feedback path's pushing adds the divider's and the DTC's magnitudes")
        case = copy.deepcopy(self.good)
        case["divider_pushing_s_per_v"] = -0.4e-9
        case["dtc"]["pushing_s_per_v"] = 0.3e-9
        self.assertAlmostEqual(paramfile.feedback_pushing(case), 0.7e-9, delta=1e-18)
        case["dtc"]["pushing_s_per_v"] = -0.3e-9
        self.assertAlmostEqual(paramfile.feedback_pushing(case), 0.7e-9, delta=1e-18)
        case["divider_pushing_s_per_v"] = "0.4n"
        with self.assertRaises(paramfile.ParamsError):
            paramfile.feedback_pushing(case)

    def test_missing_file(self):
        print("params: a missing file fails")
        with self.assertRaises(paramfile.ParamsError):
            paramfile.load(os.path.join(self.folder.name, "none.json"))

    def test_garbled_file(self):
        print("params: a garbled file fails")
        with self.assertRaises(paramfile.ParamsError):
            paramfile.load(self.write('{"fref_hz": 125e6, "r1_ohm": '))

    def test_missing_and_non_finite_fields(self):
        print("params: a missing, NaN, infinite, text or negative field fails")
        cases = []
        for key in ("icp_a", "c1_f", "kpush_hz_per_v", "divider_pushing_s_per_v", "feedback_delay_s"):
            broken = copy.deepcopy(self.good)
            del broken[key]
            cases.append(broken)
        for value in (math.nan, math.inf, "12k", None, -1.0):
            broken = copy.deepcopy(self.good)
            broken["r1_ohm"] = value
            cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["channels"][2]["kvco_hz_per_v"] = math.nan
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["dtc"]["delays_s"] = broken["dtc"]["delays_s"][:-1]
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["vco_noise"]["dbc_per_hz"][3] = math.inf
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["channels"] = []
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["divider_pushing_s_per_v"] = math.nan
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        del broken["tail_noise"]
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["tail_noise"]["hz_per_a"] = math.nan
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["tail_noise"]["a2_per_hz"] = broken["tail_noise"]["a2_per_hz"][:-1]
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        del broken["tail_noise"]["a2_per_hz_2f0"]
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["tail_noise"]["isf2_rad_per_c"] = math.nan
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["tail_noise"]["a2_per_hz_2f0"] = -1e-22
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        del broken["dtc"]["jitter_psd"]
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["dtc"]["jitter_psd"]["s2_per_hz"][0] = math.nan
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        broken["bands"]["f_mid_hz"][2] = "3.4e9"
        cases.append(broken)
        broken = copy.deepcopy(self.good)
        used = broken["channels"][0]["band"]
        broken["bands"]["f_high_hz"][used] = None
        cases.append(broken)
        for broken in cases:
            with self.assertRaises(paramfile.ParamsError):
                paramfile.load(self.write(json.dumps(broken)))

    def test_dtc_table_holds_every_code(self):
        print("params: a DTC table in any order loads; a missing, repeated or fractional code fails")
        shuffled = copy.deepcopy(self.good)
        order = list(range(2047, -1, -1))
        shuffled["dtc"]["codes"] = [self.good["dtc"]["codes"][i] for i in order]
        shuffled["dtc"]["delays_s"] = [self.good["dtc"]["delays_s"][i] for i in order]
        paramfile.load(self.write(json.dumps(shuffled)))
        cases = []
        for change in ("missing", "repeated", "fraction", "sparse"):
            broken = copy.deepcopy(self.good)
            codes, delays = broken["dtc"]["codes"], broken["dtc"]["delays_s"]
            if change == "missing":
                del codes[700], delays[700]
            elif change == "repeated":
                codes[700] = 701
            elif change == "fraction":
                codes[700] = 700.5
            else:
                broken["dtc"]["codes"] = [0, 512, 1024, 1536, 2047]
                broken["dtc"]["delays_s"] = [delays[c] for c in broken["dtc"]["codes"]]
            cases.append(broken)
        for broken in cases:
            with self.assertRaises(paramfile.ParamsError):
                paramfile.load(self.write(json.dumps(broken)))

    def test_run_fails_on_bad_input(self):
        print("params: model.run exits non-zero on a missing or garbled file")
        for path in (os.path.join(self.folder.name, "none.json"), self.write("not json")):
            err = io.StringIO()
            with redirect_stdout(io.StringIO()), redirect_stderr(err):
                status = run.main([path])
            self.assertNotEqual(status, 0)
            self.assertIn("error", err.getvalue())

    def test_run_fails_on_non_finite_figure(self):
        print("params: model.run exits non-zero on a non-finite figure")
        sections = run.SECTIONS
        run.SECTIONS = [("loop", lambda params, folder: {"bw_min_mhz": math.nan})]
        try:
            out, err = io.StringIO(), io.StringIO()
            with redirect_stdout(out), redirect_stderr(err):
                status = run.main([CASE])
        finally:
            run.SECTIONS = sections
        self.assertNotEqual(status, 0)
        self.assertNotIn("bw_min_mhz", out.getvalue())
        self.assertIn("bw_min_mhz is nan", err.getvalue())


if __name__ == "__main__":
    unittest.main()
