# Logic bench: pll_logic closed around the plant

import os
import random
import sys

import cocotb
from cocotb.triggers import Timer
from cocotb.types import Logic as LogicBit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.logic import Logic, LOCKED, MEAN_SHIFT, PRESET, PRESET_CYCLES, STATE_NAMES, vco_code  # noqa: E402
from model.plant import Plant  # noqa: E402

FREF_HZ = 125e6
US = 125                      # reference cycles a microsecond
CHANNEL_CHANGE_US = 20
LOCK_ERROR_PPM = 1.0
ALIGNED_LIMIT_PS = 1000       # reach of fb's edge about ref's in the aligned mode
COLD_START_US = 400
SEED = 7
RELEASE_CYCLES = 4

CONTROL, INTEGER, FRACTION, COMMIT, STATUS = 0, 1, 2, 3, 4
REFUSED_BIT = 1 << 2

# Fields of the bench's observed word
FIELDS = {"p": (0, 5), "s": (5, 2), "code": (7, 11), "band": (18, 5), "trim": (23, 5),
          "cp_code": (28, 5), "closed": (33, 1), "preset": (34, 1), "dtc_en": (35, 1),
          "locked": (36, 1), "lms_fail": (37, 1), "bias_en": (38, 1), "vco_en": (39, 1),
          "lock_lost": (40, 1), "state": (41, 4), "vco_code": (45, 5)}
PLANT_INPUTS = ("band", "p", "s", "code", "trim", "cp_code", "closed", "preset", "dtc_en")

# Results shared between cases, and the log of verdicts
shared = {}
RESULTS = os.environ.get("LOGIC_RESULTS", "")


def report(name, passed, detail):
    verdict = "passed" if passed else "failed"
    line = f"case {name}: {verdict} ({detail})"
    print(line, flush=True)
    if RESULTS:
        with open(RESULTS, "a") as out:
            out.write(line + "\n")


def frac_word(fraction):
    return int(round(fraction * 65536)) & 0xFFFF


class Bench:
    """Steps the RTL and the plant one reference period at a time."""

    def __init__(self, dut, seed=SEED):
        self.dut = dut
        self.plant = Plant(seed=seed)
        self.writes = []
        self.bus_busy = False
        self.tick = 0
        self.cycle = 0
        self.bbpd_delay_ps = 500
        self.delay_range = None
        self.rng = random.Random(seed)
        self.obs = None
        self.drive = None
        self.trace = []
        self.keep_trace = False
        self.aligned = False
        self.phases_ps = []

    async def reset(self):
        self.dut.bus.value = 0
        self.dut.stimulus.value = 0
        self.dut.fb_phase.value = 0
        self.dut.rst_n.value = 0
        await Timer(40, unit="ns")
        self.dut.rst_n.value = 1
        await Timer(1, unit="ns")
        self.drive = self.read()

        # Let the reset synchronisers release before the first write
        await self.step(RELEASE_CYCLES)

    def read(self):
        word = self.dut.observed.value.to_unsigned()
        return {name: (word >> low) & ((1 << width) - 1) for name, (low, width) in FIELDS.items()}

    def write(self, address, value):
        self.writes.append((address, value))

    async def read_register(self, address):
        """Present the address for one period; rdata holds the register after it."""
        while self.writes:
            await self.step()
        self.writes.append((address, None))
        await self.step()
        return self.dut.rdata.value.to_unsigned()

    def change_channel(self, integer_part, frac, fraction_first=False):
        pair = [(INTEGER, integer_part), (FRACTION, frac)]
        for address, value in (pair[::-1] if fraction_first else pair):
            self.write(address, value)
        self.write(COMMIT, 1)

    def g(self):
        return self.dut.dut.g.value.to_unsigned()

    def internal(self, name):
        node = self.dut.dut
        for part in name.split("."):
            node = getattr(node, part)
        value = node.value
        return int(value) if isinstance(value, LogicBit) else value.to_unsigned()

    async def step(self, count=1):
        for _ in range(count):
            drive = self.drive
            arguments = {name: drive[name] for name in PLANT_INPUTS}
            arguments["closed"] = bool(arguments["closed"])
            arguments["preset"] = bool(arguments["preset"])
            arguments["dtc_en"] = bool(arguments["dtc_en"])
            obs = self.plant.cycle(**arguments)
            self.obs = obs

            # Bus: one access a period, taken at the ref edge
            if self.writes:
                address, value = self.writes.pop(0)
                enable = 0 if value is None else 1 << 20
                self.dut.bus.value = enable | (address << 16) | ((value or 0) & 0xFFFF)
                self.bus_busy = True
            elif self.bus_busy:
                self.dut.bus.value = 0
                self.bus_busy = False

            delay = self.bbpd_delay_ps
            if self.delay_range:
                delay = self.rng.randint(*self.delay_range)
            self.tick ^= 1
            fb_edges = min(int(obs["fb_edges"]), 2)

            # Place fb's edge at the plant's phase about ref's, to the picosecond
            if self.aligned:
                phase = int(round(obs["fb_minus_ref_ps"]))
                phase = max(-ALIGNED_LIMIT_PS, min(ALIGNED_LIMIT_PS, phase))
                self.dut.fb_phase.value = phase & 0xFFFF
                if fb_edges and obs["ref"]:
                    self.phases_ps.append(phase)
            self.dut.stimulus.value = ((self.tick << 31) | (int(self.aligned) << 30) | (delay << 17)
                                       | (min(obs["presc_edges"], 8191) << 4) | (int(obs["bbpd_q"]) << 3)
                                       | (fb_edges << 1) | int(bool(obs["ref"])))
            await Timer(8, unit="ns")
            self.cycle += 1
            self.drive = self.read()
            if self.keep_trace:
                self.trace.append((obs, self.drive))

    async def run_until(self, condition, limit):
        """Step until condition() holds; returns the cycles taken, or None."""
        for taken in range(limit):
            if condition():
                return taken
            await self.step()
        return taken + 1 if condition() else None

    async def frequency_error_ppm(self, nf, cycles=256):
        """Mean output frequency over some cycles, against N.f fref."""
        start = self.obs["osc_cycles"]
        await self.step(cycles)
        mean = (self.obs["osc_cycles"] - start) / cycles * FREF_HZ
        return (mean / (nf * FREF_HZ) - 1) * 1e6

    async def hold_lock(self, cycles):
        """Step while watching the lock flags; returns the cycle of the first drop or loss, or None."""
        lost_before = self.drive["lock_lost"]
        for taken in range(cycles):
            await self.step()
            if not self.drive["locked"] or (self.drive["lock_lost"] and not lost_before):
                return taken
        return None

    async def start_watched(self, limit):
        """Step until locked; returns the cycles taken (or None), the watchdog's trips and the presets entered."""
        trips = presets = 0
        alive = self.internal("ref_alive")
        state = self.drive["state"]
        for taken in range(1, limit + 1):
            await self.step()
            now = self.internal("ref_alive")
            trips += alive and not now
            alive = now
            presets += self.drive["state"] == PRESET and state != PRESET
            state = self.drive["state"]
            if self.drive["locked"]:
                return taken, trips, presets
        return None, trips, presets

    def loss_cause(self):
        """The lock window's verdict that a loss came from."""
        causes = [name for name in ("slip", "count_error", "phase_lost") if self.internal("lock." + name)]
        return " and ".join(causes) if causes else "none"


def mirror_scaled(g_mean, integer_part, frac):
    """The g that the mirror's gain_scale carries from the calibration's mean to a channel."""
    logic = Logic(start=False)
    logic.channel_integer, logic.channel_frac = integer_part, frac
    logic.state, logic.timer = PRESET, PRESET_CYCLES - 1
    logic.mean_held, logic.g_sum = 1, g_mean << MEAN_SHIFT
    load = logic.g_load
    for _ in range(64):
        new = {}
        logic.scale_edge(new)
        logic.__dict__.update(new)
        logic.timer = 0
        if logic.g_load != load:
            return logic.g_scaled
    return None


async def cold_start(bench, integer_part, frac):
    await bench.reset()
    bench.change_channel(integer_part, frac)
    return await bench.run_until(lambda: bench.drive["locked"], COLD_START_US * US)


async def channel_change(bench, integer_part, frac, fraction_first):
    """Change channel with a pause between the writes; returns (lock cycles, error ppm, kept)."""
    old = (bench.internal("channel_integer"), bench.internal("channel_frac"))
    first, second = ((FRACTION, frac), (INTEGER, integer_part)) if fraction_first else \
        ((INTEGER, integer_part), (FRACTION, frac))

    # Write the pair with pauses: nothing may move before the commit
    kept = True
    for address, value in (first, second):
        bench.write(address, value)
        await bench.step(40)
        now = (bench.internal("channel_integer"), bench.internal("channel_frac"))
        kept = kept and now == old and bench.drive["state"] == LOCKED
    # Count from the period that carries the commit; lock drops within two
    bench.write(COMMIT, 1)
    await bench.step(2)
    taken = await bench.run_until(lambda: bench.drive["locked"], 4 * CHANNEL_CHANGE_US * US)
    taken = None if taken is None else taken + 2
    nf = integer_part + frac / 65536
    error = await bench.frequency_error_ppm(nf) if taken is not None else float("nan")
    return taken, error, kept


@cocotb.test()
async def integer_session(dut):
    """Cold start on 30.0, channel changes, a refused pair, S = 1 counting."""
    bench = Bench(dut)

    # Cold start on an integer channel, tracing the band search
    bench.keep_trace = True
    taken = await cold_start(bench, 30, 0)
    bench.keep_trace = False
    error = await bench.frequency_error_ppm(30.0) if taken is not None else float("nan")
    report("cold_start_integer", taken is not None and abs(error) < LOCK_ERROR_PPM,
           f"30.0 locked after {taken} cycles, band {bench.drive['band']}, error {error:.3f} ppm")

    # Check that the tank code follows the band one period later
    drives = [drive for _, drive in bench.trace]
    bench.trace = []
    misses = [index for index in range(1, len(drives))
              if drives[index]["vco_code"] != vco_code(drives[index - 1]["band"])]
    bands = sorted({drive["band"] for drive in drives})
    codes = sorted({drive["vco_code"] for drive in drives})
    report("tank_code", taken is not None and not misses and len(codes) >= 2,
           f"{len(drives)} periods, bands {bands}, codes {codes}, {len(misses)} periods off the mirror's table"
           + (f" (first at period {misses[0]})" if misses else ""))

    # Channel changes over the whole range, both directions, both write orders; each carries
    # the calibration's mean, scaled as the mirror scales it
    results = []
    carried = []
    for integer_part, frac, fraction_first in ((31, 0x8000, False), (30, 0, True),
                                               (31, 0x8000, True), (30, 0, False)):
        taken, error, kept = await channel_change(bench, integer_part, frac, fraction_first)
        nf = integer_part + frac / 65536
        g_mean = bench.internal("sequencing.g_carried")
        same = (bench.internal("sequencing.mean_held") == 1
                and bench.internal("scale.g_scaled") == mirror_scaled(g_mean, integer_part, frac))
        carried.append(same)
        ok = (taken is not None and taken <= CHANNEL_CHANGE_US * US and abs(error) < LOCK_ERROR_PPM and kept
              and same)
        results.append(ok)
        order = "fraction first" if fraction_first else "integer first"
        time_us = taken / US if taken is not None else float("nan")
        print(f"bench: to {nf:.4f}, {order}: lock in {time_us:.2f} us, error {error:.3f} ppm, "
              f"old channel kept until commit {kept}", flush=True)
    report("channel_changes", all(results), f"{sum(results)} of {len(results)} within {CHANNEL_CHANGE_US} us "
           f"and {LOCK_ERROR_PPM} ppm, no channel before the commit, {sum(carried)} carrying the mirror's g")

    # A refused pair keeps the old channel and the lock
    old = (bench.internal("channel_integer"), bench.internal("channel_frac"))
    bench.change_channel(31, 0xC000)
    await bench.step(8)
    status = await bench.read_register(STATUS)
    drop = await bench.hold_lock(2 * US)
    now = (bench.internal("channel_integer"), bench.internal("channel_frac"))
    report("refused_pair", bool(status & REFUSED_BIT) and now == old and drop is None,
           f"31.75 refused: status 0x{status:04x}, channel {now[0]}+{now[1]}/65536 kept, lock held {drop is None}")

    # S = 1 on every count: lock windows against the sum of P
    taken, error, _ = await channel_change(bench, 31, 0, False)
    expected = []
    drop = None
    if taken is not None:
        for index in range(100 * US):
            await bench.step()
            if not bench.drive["locked"]:
                drop = index
                break
            if bench.internal("lock.window_done"):
                expected.append((bench.internal("lock.p_close") - bench.internal("lock.p_open")) & 0xFFF)
    sums = sorted(set(expected))
    report("s1_counting", taken is not None and drop is None and sums == [960] and abs(error) < LOCK_ERROR_PPM,
           f"31.0 locked after {taken} cycles, error {error:.3f} ppm, window sums of P {sums} "
           f"(W N.f / 2 would be 992), lock held 100 us {drop is None}")


@cocotb.test()
async def fractional_session(dut):
    """Cold start on 30.73, drift, noise, a loop held off, the reference stopping."""
    bench = Bench(dut)
    nf = 30 + frac_word(0.73) / 65536

    # Cold start on a fractional channel
    taken = await cold_start(bench, 30, frac_word(0.73))
    shared["rtl_band"] = bench.drive["band"]
    shared["rtl_lock_cycle"] = bench.cycle if taken is not None else None
    shared["rtl_g"] = bench.g()
    error = await bench.frequency_error_ppm(nf) if taken is not None else float("nan")
    report("cold_start_fractional", taken is not None and abs(error) < LOCK_ERROR_PPM,
           f"30.73 locked after {taken} cycles, band {bench.drive['band']}, g {bench.g()}, error {error:.3f} ppm")

    # Static phase drifting by 5 ps over 100 us
    trim_start = bench.drive["trim"]
    drop = None
    cycles = 100 * US
    for index in range(cycles):
        bench.plant.static_phase_ps = 5.0 * index / cycles
        await bench.step()
        if not bench.drive["locked"]:
            drop = index
            break
    trim_end = bench.drive["trim"]
    # The drift makes fb look later, so the trim must rise by about 3 steps of 1.5 ps
    report("trim_drift", drop is None and trim_end - trim_start >= 2,
           f"5 ps over 100 us: trim {trim_start} to {trim_end}, lock held {drop is None}")

    # Noise at half and at the budget, 1 ms each
    for name, scale in (("noise_half", 0.5), ("noise_budget", 1.0)):
        bench.plant.noise_scale = scale
        drop = await bench.hold_lock(1000 * US)
        report(name, drop is None, f"noise scale {scale}: lock held 1 ms {drop is None}"
               + ("" if drop is None else f", lost after {drop / US:.1f} us"))
    bench.plant.noise_scale = 0.0

    # The loop held 5 MHz off after lock, then 3 and 2 MHz, under the count threshold. At 3 MHz the
    # count reaches it at about a quarter of the window's alignments with the prescaler's edges,
    # at 2 MHz at none, so only the 2 MHz case is independent of where the flag fell.
    for name, offset, need_slip in (("offset_5mhz", 5e6, False), ("offset_3mhz", 3e6, True),
                                    ("offset_2mhz", 2e6, True)):
        await bench.run_until(lambda: bench.drive["locked"], 100 * US)
        locked_before = bool(bench.drive["locked"])
        bench.plant.offset_hz = offset
        drop = await bench.hold_lock(200 * US)
        cause = bench.loss_cause() if drop is not None else "none"
        bench.plant.offset_hz = None
        caught = drop is not None and (not need_slip or "slip" in cause)
        report(name, locked_before and caught,
               f"held {offset / 1e6:.0f} MHz off: loss flagged after "
               f"{drop / US if drop is not None else float('nan'):.2f} us by {cause}")

    # The reference stopping for 20 us and returning
    relock = await bench.run_until(lambda: bench.drive["locked"], 100 * US)
    locked_before = bool(bench.drive["locked"])
    bench.plant.ref_running = False
    drop = await bench.hold_lock(20 * US)
    await bench.run_until(lambda: False, 20 * US - (drop or 0))
    bench.plant.ref_running = True
    relock = await bench.run_until(lambda: bench.drive["locked"], 100 * US)
    error = await bench.frequency_error_ppm(nf) if relock is not None else float("nan")
    report("reference_stop", locked_before and drop is not None and drop < 16 and relock is not None
           and abs(error) < LOCK_ERROR_PPM,
           f"locked before {locked_before}, lock dropped {drop} cycles after the reference stopped, "
           f"relocked {relock} cycles after it returned, error {error:.3f} ppm")

    # A static phase of 40 ps, past the trim's reach of 24 ps: the trim rails and the sign mean flags it
    locked_before = bool(bench.drive["locked"])
    bench.plant.static_phase_ps = 40.0
    drop = await bench.hold_lock(50 * US)
    cause = bench.loss_cause() if drop is not None else "none"
    bench.plant.static_phase_ps = 0.0
    report("phase_rail", locked_before and drop is not None and "phase_lost" in cause,
           f"40 ps of static phase: loss flagged after "
           f"{drop / US if drop is not None else float('nan'):.2f} us by {cause}, trim {bench.drive['trim']}")


@cocotb.test()
async def near_integer_session(dut):
    """A fraction of 1/65536 for 600 us after the start-up calibration."""
    bench = Bench(dut)
    taken = await cold_start(bench, 30, 1)
    g_start = bench.g()
    drop = await bench.hold_lock(600 * US) if taken is not None else 0
    g_end = bench.g()
    change = abs(g_end - g_start) / g_start * 100
    report("near_integer_lms", taken is not None and drop is None and change <= 1.8,
           f"30 + 1/65536 locked after {taken} cycles, g {g_start} to {g_end} ({change:.2f} %) over 600 us, "
           f"lock held {drop is None}")


@cocotb.test()
async def calibration_failure_session(dut):
    """DTC gain at a fifth: g rails, the failure is flagged, and 30.73 never reports lock."""
    bench = Bench(dut)
    bench.plant.dtc_gain_scale = 0.2
    await bench.reset()
    bench.change_channel(30, frac_word(0.73))
    ever_locked = False
    flagged = None
    for index in range(150 * US):
        await bench.step()
        ever_locked = ever_locked or bool(bench.drive["locked"])
        if flagged is None and bench.drive["lms_fail"]:
            flagged = index
    report("calibration_failure", flagged is not None and not ever_locked,
           f"lms_fail after {flagged} cycles, g {bench.g()}, lock reported {ever_locked}, "
           f"state {STATE_NAMES[bench.drive['state']]}")


@cocotb.test()
async def detector_delay_session(dut):
    """bbpd_q settling 0.05 to 4 ns after fb, at random, while g calibrates at 30.5."""
    bench = Bench(dut)
    bench.delay_range = (50, 4000)
    taken = await cold_start(bench, 30, 0x8000)
    g_final = bench.g()
    ideal = (1 / (30.5 * FREF_HZ)) / bench.plant.params["dtc"]["step_s"] * 16
    error = (g_final - ideal) / ideal * 100
    report("detector_delay", taken is not None and abs(error) < 3.0,
           f"g {g_final} against {ideal:.0f} for one oscillator period ({error:+.2f} %), "
           f"locked after {taken} cycles")


@cocotb.test()
async def model_agreement(dut):
    """The bit-true mirror on its own plant against the RTL of the fractional cold start."""
    band = shared.get("rtl_band")
    lock_cycle = shared.get("rtl_lock_cycle")
    g = shared.get("rtl_g")
    plant = Plant(seed=SEED)
    logic = Logic(start=False)
    drive = logic.drive()
    model_lock = None
    for index in range(COLD_START_US * US):
        if index == RELEASE_CYCLES:
            logic.change_channel(30, frac_word(0.73))
        obs = plant.cycle(**{name: drive[name] for name in PLANT_INPUTS})
        drive = logic.cycle(obs)
        if drive["locked"]:
            model_lock = index + 1
            break
    report("model_agreement", band is not None and band == drive["band"] and lock_cycle == model_lock
           and g == drive["g"],
           f"band RTL {band}, model {drive['band']}; lock cycle RTL {lock_cycle}, model {model_lock}; "
           f"g at lock RTL {g}, model {drive['g']}")


@cocotb.test()
async def aligned_session(dut):
    """fb's edge on ref's, from either side: the start-up calibration, then 30.5, 31.5 and 30.414 uncalibrated."""
    bench = Bench(dut)
    bench.aligned = True
    nf = 30.5

    # From reset with the calibration enabled, as the chip starts
    await bench.reset()
    bench.change_channel(30, 0x8000)
    taken, trips, presets = await bench.start_watched(COLD_START_US * US)
    near = [phase for phase in bench.phases_ps if abs(phase) <= 20]
    signs = (sum(phase < 0 for phase in near), sum(phase == 0 for phase in near), sum(phase > 0 for phase in near))
    error = await bench.frequency_error_ppm(nf) if taken is not None else float("nan")
    ideal = (1 / (nf * FREF_HZ)) / bench.plant.params["dtc"]["step_s"] * 16
    g_error = (bench.g() - ideal) / ideal * 100
    report("aligned_calibration", taken is not None and trips == 0 and abs(error) < LOCK_ERROR_PPM
           and abs(g_error) < 3.0 and signs[0] > 0 and signs[2] > 0,
           f"30.5 from reset locked after {taken} cycles "
           f"({taken / US if taken is not None else float('nan'):.1f} us), the reference watchdog tripped "
           f"{trips} times, {presets} presets entered, "
           f"state {STATE_NAMES[bench.drive['state']]}, g {bench.g()} against {ideal:.0f} ({g_error:+.2f} %), "
           f"error {error:.3f} ppm; of the fb edges within 20 ps of ref, {signs[0]} before it, {signs[1]} "
           f"on the same picosecond and {signs[2]} after it")

    # Without the calibration, each channel from reset
    results = []
    details = []
    for integer_part, frac in ((30, 0x8000), (31, 0x8000), (30, 0x6A09)):
        bench.phases_ps = []
        await bench.reset()
        bench.write(CONTROL, 0)
        bench.change_channel(integer_part, frac)
        taken, trips, presets = await bench.start_watched(COLD_START_US * US)
        nf = integer_part + frac / 65536
        drop = await bench.hold_lock(50 * US) if taken is not None else 0
        error = await bench.frequency_error_ppm(nf, 50 * US) if taken is not None and drop is None else float("nan")
        results.append(taken is not None and trips == 0 and drop is None and abs(error) < LOCK_ERROR_PPM)
        details.append(f"{nf:.4f} locked after {taken} cycles, watchdog trips {trips}, presets {presets}, "
                       f"held 50 us {drop is None}, error {error:.3f} ppm")
        print(f"bench: aligned, calibration off: {details[-1]}", flush=True)
    report("aligned_uncalibrated", all(results), f"{sum(results)} of {len(results)}: " + "; ".join(details))
