# Channel change with band search, on the plant and the bit-true logic

import numpy as np

from model import defaults
from model.plant import Plant
from model.spur import calibrate

# Channel pairs across the whole range: both ends, a near-integer fraction
# (g carried over, updated only across accumulator wraps) and mid-range
# fractions
CHANGES = [((30, 0), (31, 32768)),
           ((31, 32768), (30, 0)),
           ((30, 0), (31, 512)),
           ((31, 32768), (30, 64512)),
           ((30, 16384), (31, 16384)),
           ((31, 0), (30, 49152))]
SEEDS = [1, 2]
START_LIMIT = 12500
CHANGE_LIMIT = 12500
FREQUENCY_CYCLES = 32


def load_logic():
    """model.logic.Logic; a missing logic fails the figure, since the
    model keeps no second copy of it."""
    try:
        from model.logic import Logic
    except ImportError as error:
        raise RuntimeError(f"model.logic is not available ({error})") from error
    return Logic


def mean_frequency(history, period):
    """Frequency from a least-squares line through the oscillator's cycle
    count at the ends of the last FREQUENCY_CYCLES + 1 periods."""
    counts = np.asarray(history[-FREQUENCY_CYCLES - 1:], dtype=float)
    times = np.arange(counts.size) * period
    return float(np.polyfit(times, counts - counts[0], 1)[0])


def run_until_locked(plant, logic, drive, limit, nf, history):
    """Alternate logic and plant until the locked flag rises (after it has
    fallen, for a change made while locked); returns the cycles taken, the
    frequency error (ppm) over the 32 periods before the flag, and the
    drive."""
    was_locked = bool(drive and drive.get("locked"))
    obs = plant.cycle(**drive) if drive else plant.cycle()
    history.append(obs["osc_cycles"])
    for count in range(1, limit + 1):
        drive = logic.cycle(obs)
        if not drive["locked"]:
            was_locked = False
        elif not was_locked:
            if len(history) <= FREQUENCY_CYCLES:
                raise RuntimeError("channel: locked before 32 periods")
            frequency = mean_frequency(history, plant.period)
            target = nf * plant.params["fref_hz"]
            return count, (frequency / target - 1) * 1e6, drive
        obs = plant.cycle(**drive)
        history.append(obs["osc_cycles"])
    raise RuntimeError(f"channel: not locked within {limit} cycles "
                       f"({limit * plant.period * 1e6:.0f} us) at N.f {nf}")


def change(params, start, target, g, seed=1, noise_scale=1.0):
    """Lock at start, then commit target through the logic's registers;
    returns the time from the first register write to the locked flag (us)
    and the frequency error (ppm) when it rises."""
    Logic = load_logic()
    plant = Plant(params, seed=seed)
    plant.noise_scale = noise_scale
    history = []
    logic = Logic(integer_part=start[0], frac=start[1], g=g)
    _, _, drive = run_until_locked(plant, logic, None, START_LIMIT,
                                   start[0] + start[1] / 65536, history)
    logic.change_channel(target[0], target[1])
    nf = target[0] + target[1] / 65536
    cycles, error, _ = run_until_locked(plant, logic, drive, CHANGE_LIMIT, nf,
                                        history)
    return {"lock_time_us": cycles * plant.period * 1e6, "lock_error_ppm": error,
            "start": start, "target": target, "seed": seed,
            "noise_scale": noise_scale}


def worst_change(params, changes=None, seeds=None):
    """Worst time over the changes, noiseless and with budget noise at each
    seed, and worst |error| over the noiseless changes. With noise, a line
    through 32 periods scatters by several ppm from the phase noise alone,
    so the error is taken where only the settling is left."""
    load_logic()
    g, _, _ = calibrate(params)
    rows = []
    for start, target in changes or CHANGES:
        rows.append(change(params, start, target, g, 1, noise_scale=0.0))
        for seed in seeds or SEEDS:
            rows.append(change(params, start, target, g, seed, noise_scale=1.0))
    quiet = [row for row in rows if row["noise_scale"] == 0.0]
    slowest = max(rows, key=lambda row: row["lock_time_us"])
    largest = max(quiet, key=lambda row: abs(row["lock_error_ppm"]))
    return {"lock_time_us": slowest["lock_time_us"],
            "lock_error_ppm": abs(largest["lock_error_ppm"]),
            "slowest": slowest, "largest": largest, "rows": rows}


if __name__ == "__main__":
    result = worst_change(defaults.typical())
    for row in result["rows"]:
        print(row)
    print(f"lock_time_us = {result['lock_time_us']:.2f}")
    print(f"lock_error_ppm = {result['lock_error_ppm']:.3f}")
