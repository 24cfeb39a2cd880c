# Start-up calibration's mean of g

import unittest

from model import logic


def calibrating_logic():
    """A Logic held in the calibration state, lock windows all good."""
    unit = logic.Logic(start=False)
    unit.state = logic.CALIBRATE
    unit.calibrating = 1
    unit.alive_sync = 1
    unit.g_mark = 16000
    unit.g_snapshot = 16000
    return unit


def run_windows(unit, snapshots, fail_at=None):
    """Judge one good lock window per snapshot of g, through the sequencer
    alone; returns the windows judged before the calibration ended."""
    for index, value in enumerate(snapshots):
        unit.g_snapshot = value
        unit.window_done = 1
        unit.window_good = 1
        unit.fail_snapshot = 1 if index == fail_at else 0
        new = {}
        unit.sequencer_edge(new)
        unit.__dict__.update(new)
        if not unit.calibrating:
            return index + 1
    return None


class Mean(unittest.TestCase):

    def test_mean_of_the_averaged_blocks(self):
        print("calibration: g still for a block, then 16 blocks of 16000 and 16100 carry 16050")
        unit = calibrating_logic()
        still = [16000] * logic.CAL_WINDOWS
        wander = [16000, 16100] * (logic.MEAN_BLOCKS * logic.CAL_WINDOWS // 2)
        taken = run_windows(unit, still + wander)
        self.assertEqual(taken, len(still) + len(wander))
        self.assertEqual(unit.state, logic.PRESET)
        self.assertEqual(unit.calibrated, 1)
        self.assertEqual(unit.mean_held, 1)
        self.assertEqual(unit.g_carried(), 16050)

        # The mean stays the carried g after the preset, whatever the snapshot
        new = {}
        unit.window_done = 0
        unit.g_snapshot = 16300
        unit.sequencer_edge(new)
        unit.__dict__.update(new)
        self.assertEqual(unit.mean_held, 1)
        self.assertEqual(unit.g_carried(), 16050)

    def test_mean_rounds_half_up(self):
        print("calibration: a mean of 16000.5 carries 16001, 16000.4 carries 16000")
        windows = logic.MEAN_BLOCKS * logic.CAL_WINDOWS
        for high, expected in ((windows // 2, 16001), (windows * 2 // 5, 16000)):
            unit = calibrating_logic()
            values = [16001] * high + [16000] * (windows - high)
            run_windows(unit, [16000] * logic.CAL_WINDOWS + values)
            self.assertEqual(unit.g_carried(), expected)

    def test_moving_g_is_not_averaged(self):
        print("calibration: while g moves 2 codes a block, no averaging starts")
        unit = calibrating_logic()
        moving = []
        for block in range(4):
            moving += [16000 + 40 * (block + 1)] * logic.CAL_WINDOWS
        self.assertIsNone(run_windows(unit, moving))
        self.assertEqual(unit.averaging, 0)
        self.assertEqual(unit.blocks, 4)

    def test_block_limit_starts_averaging(self):
        print("calibration: after 32 blocks of moving g, the averaging starts anyway")
        unit = calibrating_logic()
        moving = []
        for block in range(logic.CAL_BLOCKS):
            moving += [16000 + 40 * (block + 1)] * logic.CAL_WINDOWS
        self.assertIsNone(run_windows(unit, moving))
        self.assertEqual(unit.averaging, 1)

    def test_failure_ends_without_the_mean(self):
        print("calibration: lms_fail at a block's end stops at once and carries the snapshot")
        unit = calibrating_logic()
        taken = run_windows(unit, [16000] * (3 * logic.CAL_WINDOWS), fail_at=2 * logic.CAL_WINDOWS - 1)
        self.assertEqual(taken, 2 * logic.CAL_WINDOWS)
        self.assertEqual(unit.mean_held, 0)
        self.assertEqual(unit.g_carried(), 16000)

    def test_scaling_takes_the_mean(self):
        print("calibration: gain_scale starts from the mean, not from the last snapshot")
        unit = calibrating_logic()
        wander = [16000, 16100] * (logic.MEAN_BLOCKS * logic.CAL_WINDOWS // 2)
        run_windows(unit, [16000] * logic.CAL_WINDOWS + wander)
        unit.g_snapshot = 16100
        unit.timer = logic.PRESET_CYCLES - 1
        new = {}
        unit.scale_edge(new)
        self.assertEqual(new["g_before"], 16050)


if __name__ == "__main__":
    unittest.main()
