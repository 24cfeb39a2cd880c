# Phase-step comparison tests

import io
import json
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np
from scipy import signal

from model import defaults, loop, step

CASE = os.path.join(os.path.dirname(__file__), "..", "cases", "model_params_typ.json")


class StepComparison(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        with open(CASE) as handle:
            params = json.load(handle)
        params["step_nf"] = 30.25
        self.params_path = self.path("params.json")
        with open(self.params_path, "w") as handle:
            json.dump(params, handle)
        self.point = step.operating_point(self.params_path)

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def write_trace(self, errors, name="trace.txt"):
        with open(self.path(name), "w") as handle:
            for cycle, value in enumerate(errors):
                handle.write(f"{cycle} {cycle * 8e-9:.6e} {value:.6e}\n")
        return self.path(name)

    def run_main(self, trace):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = step.main([self.params_path, trace])
        return status, out.getvalue()

    def test_same_response_agrees(self):
        print("step: the model's own response agrees within 0.1 %")
        model = step.simulate(self.point, 0.8e-9, 400)
        self.assertAlmostEqual(model[0], 0.8e-9, delta=2e-12)
        status, text = self.run_main(self.write_trace(model))
        self.assertEqual(status, 0)
        self.assertLess(float(text.split("=")[1]), 0.1)

    def test_scaled_response_reads_its_error(self):
        print("step: a response 20 % slower to decay reads its difference")
        model = step.simulate(self.point, 0.8e-9, 400)
        final = model[-32:].mean()
        stretched = final + np.interp(np.arange(400) / 1.2, np.arange(400), model - final)
        expected = step.step_error_pct(stretched, model)
        self.assertGreater(expected, 5.0)
        status, text = self.run_main(self.write_trace(stretched))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(text.split("=")[1]), expected, delta=1.0)

    def test_larger_gain_settles_faster(self):
        print("step: twice the pump current settles faster")
        slow = step.simulate(self.point, 0.8e-9, 300)
        fast = step.simulate(dict(self.point, icp_a=2 * self.point["icp_a"]), 0.8e-9, 300)
        self.assertLess(abs(fast[60]), abs(slow[60]))

    def test_loop_bench_parameters(self):
        print("step: the loop bench's name value file serves as PARAMS")
        names = {"nf": 30.25, "band": self.point["band"], "vctrl_v": self.point["vctrl_v"],
                 "kvco_hz_per_v": self.point["kvco_hz_per_v"], "icp_a": 240e-6,
                 "r1_ohm": 12e3, "c1_f": 36e-12, "c2_f": 2e-12, "refbuf_delay_s": 1.7e-10,
                 "feedback_delay_s": 2e-9, "initial_phase_s": 8e-10}
        settle = self.path("settle_params.txt")
        with open(settle, "w") as handle:
            handle.writelines(f"{key} {value}\n" for key, value in names.items())
        model = step.simulate(self.point, 0.8e-9, 200)
        trace = self.write_trace(model)
        out = io.StringIO()
        with redirect_stdout(out), redirect_stderr(io.StringIO()):
            status = step.main([settle, trace])
        self.assertEqual(status, 0)
        self.assertLess(float(out.getvalue().split("=")[1]), 1.0)
        with open(settle, "w") as handle:
            handle.writelines(f"{key} {value}\n" for key, value in names.items()
                              if key != "icp_a")
        with redirect_stdout(io.StringIO()), redirect_stderr(io.StringIO()):
            self.assertNotEqual(step.main([settle, trace]), 0)

    def test_plant_agrees_with_linear_loop(self):
        # 1 / (1 + G) of model.loop, its delay by a second-order Pade
        # approximant, stepped by 20 ps and sampled once a period
        print("step: the plant follows the linear loop within 8 % of a 20 ps step")
        params = defaults.typical()
        channel = params["channels"][0]
        point = dict(params, nf=channel["nf"], band=channel["band"],
                     vctrl_v=channel["vctrl_v"], kvco_hz_per_v=channel["kvco_hz_per_v"])
        plant = step.simulate(point, 20e-12, 400)
        linear = loop.channel_loop(params, channel)
        delay = linear.total_delay()
        ctot = linear.c1 + linear.c2
        zero = linear.r1 * linear.c1
        pole = zero * linear.c2 / ctot
        gain = linear.icp * linear.kvco / (linear.n * ctot)
        pade_num, pade_den = [delay ** 2 / 12, -delay / 2, 1], [delay ** 2 / 12, delay / 2, 1]
        numerator = np.polymul([gain * zero, gain], pade_num)
        denominator = np.polymul([pole, 1, 0, 0], pade_den)
        error = signal.lti(denominator, np.polyadd(denominator, numerator))
        _, response = signal.step(error, T=np.arange(400) / params["fref_hz"])
        self.assertLess(np.max(np.abs(plant - 20e-12 * response)) / 20e-12, 0.08)
        self.assertLess(abs(plant[-1]), 0.5e-12)

    def test_garbled_inputs_fail(self):
        print("step: a garbled or short trace, or no step_nf, fails")
        garbled = self.path("garbled.txt")
        with open(garbled, "w") as handle:
            handle.write("0 0.0 0.8e-9\n1 8e-9 nan\n")
        short = self.write_trace([0.8e-9] * 10, "short.txt")
        for trace in (garbled, short, self.path("none.txt")):
            self.assertNotEqual(self.run_main(trace)[0], 0)
        with open(CASE) as handle:
            params = json.load(handle)
        with open(self.params_path, "w") as handle:
            json.dump(params, handle)
        trace = self.write_trace(step.simulate(self.point, 0.8e-9, 100))
        self.assertNotEqual(self.run_main(trace)[0], 0)


if __name__ == "__main__":
    unittest.main()
