# Logic bench runner: the cocotb cases on Icarus

import glob
import os
import resource
import sys
import time

from cocotb_tools.runner import get_runner

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.join(ROOT, "tb")
SOURCES = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(HERE, "logic_tb.sv")]

# Every case the bench prints; one that never prints counts as failed
CASES = ["cold_start_integer", "tank_code", "channel_changes", "refused_pair", "s1_counting",
         "cold_start_fractional", "trim_drift", "noise_half", "noise_budget", "offset_5mhz",
         "offset_3mhz", "offset_2mhz", "reference_stop", "phase_rail", "near_integer_lms", "calibration_failure", "detector_delay",
         "model_agreement", "aligned_calibration", "aligned_uncalibrated"]


def main():
    build = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "logic"))
    os.makedirs(build, exist_ok=True)
    results = os.path.join(build, "cases.txt")
    if os.path.exists(results):
        os.remove(results)
    if not any(source.endswith("pll_logic.sv") for source in SOURCES):
        sys.exit("logic bench: rtl/pll_logic.sv is missing")

    # Build and run the cases
    start = time.time()
    print(f"logic bench: building {len(SOURCES)} sources in {build}", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="logic_tb", build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    path = os.pathsep.join([HERE, ROOT, os.environ.get("PYTHONPATH", "")])
    runner.test(test_module="test_logic", hdl_toplevel="logic_tb", test_dir=build, build_dir=build,
                extra_env={"LOGIC_RESULTS": results, "PYTHONPATH": path})

    # Read the verdicts
    verdicts = {}
    if os.path.exists(results):
        with open(results) as handle:
            for line in handle:
                name, _, rest = line.partition(":")
                verdicts[name.replace("case", "", 1).strip()] = rest.strip()
    failures = 0
    for name in CASES:
        verdict = verdicts.get(name, "failed (no verdict printed)")
        if not verdict.startswith("passed"):
            failures += 1
        print(f"logic bench: {name}: {verdict}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"logic bench: {time.time() - start:.1f} s of wall time", flush=True)


if __name__ == "__main__":
    main()
