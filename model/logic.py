# Bit-true mirror of the PLL logic

# Each reference period runs the clock edges of the logic bench in its order:
# a second fb edge early in the period when there are two, the ref rising
# edge, the fb edge, bbpd_q settling, the ref falling edge, then fcount.
# Every register update reads the values from before its edge, as the
# flip-flops of rtl/ do.

# Sequencer states
RESET, BIAS, START, IDLE, PRESET, SEARCH, SETTLE, TRIM, CALIBRATE, QUALIFY, LOCKED = range(11)
STATE_NAMES = ["reset", "bias", "start", "idle", "preset", "search", "settle", "trim",
               "calibrate", "qualify", "locked"]

# Register addresses
CONTROL, INTEGER, FRACTION, COMMIT, STATUS, CHANNEL_INTEGER, CHANNEL_FRACTION, TUNING, GAIN, PUMP = range(10)

# Sequencer timing, in reference cycles
BIAS_CYCLES = 128
START_CYCLES = 128
PRESET_CYCLES = 16
SETTLE_CYCLES = 256
DTC_CYCLES = 128
QUALIFY_GOOD = 3
QUALIFY_TRIES = 8
CAL_WINDOWS = 16
CAL_BLOCKS = 32
CAL_TOLERANCE = 32
MEAN_BLOCKS = 16
MEAN_SHIFT = 8
LMS_CYCLES = 384
CAL_INTEGER = 30
CAL_FRAC = 0x6A09

# Band search
SEARCH_SETTLE = 8
SEARCH_COARSE = 32
SEARCH_FINE = 256

# Trim
TRIM_WINDOW = 64
TRIM_SKIP = 4
TRIM_HALF = (TRIM_WINDOW - TRIM_SKIP) // 2

# Lock detection
LOCK_WINDOW = 64
LOCK_TIMEOUT = 16
SIGN_BLOCK = 1024

# LMS
G_START = 0x4000
QUOTIENT_BITS = 12
G_MAX = 32767
MU_SHIFT = 13
MU_FINE = 15
MU_WRAP = 2
ALIGN = 3

# Pump code by band quarter, added to the PUMP register
PUMP_RESET = 16
PUMP_OFFSETS = (-1, -1, 0, -1)

# Tank current code by band: (first band, code), the bands rising
# The channels land in bands 1 to 12 at the fast and hot corners, 11 to 21 at
# typical process and 19 to 29 at the slow and cold corners, so the band
# stands in for the corner: the low bands take the least current, for the
# collector junction at -40 C and ff, and bands 17 to 24 the most, for the
# start at 105 C and ss. Bands 13 to 17 rise by one or two codes a band, so
# the last steps of the search change the current little. The code is in steps
# of 6.25 uA at 27 C into the oscillator's 1:21 mirror.
VCO_STEPS = ((0, 15), (13, 17), (14, 19), (15, 20), (16, 21), (17, 22), (25, 21))

# Search phases, those of the lock windows and those of the gain scaling
S_IDLE, S_SETTLING, S_COUNTING, S_COMPARING, S_JUDGING = range(5)
G_IDLE, G_SUBTRACTING, G_SIZING, G_MULTIPLYING, G_ROUNDING, G_DIVIDING, G_LIMITING, G_LOADING = range(8)
W_IDLE, W_CLEARING, W_OPEN, W_WAITING, W_JUDGING = range(5)


def ratio_word(integer_part, frac):
    return (integer_part << 16) | frac


def pump_code(base, band):
    """The pump code for a band: base plus the offset of the band's
    quarter (band bits 4:3), clamped to 0..31."""
    return min(max(int(base) + PUMP_OFFSETS[(int(band) >> 3) & 3], 0), 31)


def vco_code(band):
    """The oscillator's current code for a band (0..31), from VCO_STEPS."""
    band = int(band)
    if band < 0 or band > 31:
        raise ValueError(f"band must be 0 to 31, not {band}")
    code = VCO_STEPS[0][1]
    for first, step_code in VCO_STEPS:
        if band >= first:
            code = step_code
    return code


class Logic:
    """The logic of rtl/pll_logic.sv, one reference period a call.

    integer_part and frac are written and committed before the first cycle,
    so the sequence runs from reset to lock on that channel. With g given,
    the start-up calibration is skipped, as after one already made: g is
    taken as the calibration's mean on the calibration channel (30 +
    0x6A09/65536) and is scaled from there to each channel, as the RTL
    scales it."""

    def __init__(self, integer_part=30, frac=0, g=None, lms_enable=True, cp_code=PUMP_RESET, start=True):
        self.writes = []
        self.fcount = 0
        self.bbpd_pin = 0
        self.cycles = 0

        # Reset synchronisers
        self.ref_reset = [0, 0]
        self.fb_reset = [0, 0]

        # regs
        self.shadow_integer = 30
        self.shadow_frac = 0
        self.channel_integer = 30
        self.channel_frac = 0
        self.commit = 0
        self.refused = 0
        self.lms_enable = 1
        self.pump_base = PUMP_RESET

        # pump_code
        self.cp_code = PUMP_RESET

        # tank_code
        self.vco_code = vco_code(0)

        # sequencer
        self.state = RESET
        self.timer = 0
        self.pending = 0
        self.calibrating = 0
        self.calibrated = 0
        self.good = 0
        self.tries = 0
        self.windows = 0
        self.blocks = 0
        self.g_mark = 0
        self.averaging = 0
        self.mean_blocks = 0
        self.g_sum = 0
        self.mean_held = 0
        self.search_start = 0
        self.trim_search = 0
        self.lock_lost = 0

        # band_search
        self.s_phase = S_IDLE
        self.s_timer = 0
        self.s_step = 0
        self.band = 16
        self.s_result = 0
        self.s_gate = 0
        self.s_clear = 0
        self.s_done = 0
        self.s_first_error = 0
        self.s_error = 0
        self.s_ratio = 0

        # gain_scale
        self.sc_phase = G_IDLE
        self.ratio_before = ratio_word(CAL_INTEGER, CAL_FRAC)
        self.ratio_target = ratio_word(CAL_INTEGER, CAL_FRAC)
        self.change = 0
        self.rising = 0
        self.g_before = 0
        self.g_shift = 0
        self.addend = 0
        self.sc_product = 0
        self.sc_steps = 0
        self.correction = 0
        self.remainder = 0
        self.g_scaled = G_START
        self.g_load = 0

        # synchronisers of the detector and of the fb domain's reference watch
        self.sign_meta = 0
        self.sign = 0
        self.alive_meta = 0
        self.alive_sync = 0
        self.trim = 16
        self.t_searching = 0
        self.t_bit = 0
        self.t_timer = 0
        self.t_late = 0
        self.t_done = 0

        # lock_detect
        self.w_phase = W_IDLE
        self.w_timer = 0
        self.request_posedge = 0
        self.request = 0
        self.ack_meta = 0
        self.ack_sync = 0
        self.ack_seen = 0
        self.snapshots = 0
        self.edges_open = 0
        self.p_open = 0
        self.edges_close = 0
        self.p_close = 0
        self.w_gate = 0
        self.w_clear = 0
        self.window_done = 0
        self.window_good = 0
        self.slip = 0
        self.count_error = 0
        self.g_snapshot = G_START
        self.fail_snapshot = 0
        self.block_timer = 0
        self.block_late = 0
        self.phase_lost = 0
        self.ref_beat = 0

        # fb domain: settings synchroniser, modulator, LMS, counts
        self.settings_meta = (30, 0, 0, 0, 0, 0)
        self.settings = (30, 0, 0, 0, 0, 0)
        self.accumulator = 0
        self.ahead = 0
        self.product = 0
        self.p = 15
        self.s = 0
        self.code = 0
        self.residue_delay = [0, 0, 0, 0]
        self.lms_sign = 0
        self.valid = 0
        self.history = 0
        self.late_before = 0
        self.late_after = 0
        self.after_count = 0
        self.waiting = 0
        self.falling = 0
        self.rail_count = 0
        self.delta_held = 0
        self.apply = 0
        self.update_held = 0
        self.rail_hit = 0
        self.rail_miss = 0
        self.residue_mean = 0x8000
        self.g = G_START
        self.fail = 0
        self.edges = 0
        self.p_total = 0
        self.p_delay = [15] * ALIGN
        self.req_meta = 0
        self.req_sync = 0
        self.req_seen = 0
        self.acknowledge = 0
        self.held_edges = 0
        self.held_p_total = 0
        self.held_g = 0
        self.held_fail = 0
        self.load_meta = 0
        self.load_sync = 0
        self.load_seen = 0
        self.beat_meta = 0
        self.beat_sync = 0
        self.beat_seen = 0
        self.quiet = 7

        if g is not None:
            self.g = int(g)
            self.g_snapshot = int(g)
            self.g_scaled = int(g)
            self.g_sum = int(g) << MEAN_SHIFT
            self.mean_held = 1
            self.calibrated = 1
        if not lms_enable:
            self.write(CONTROL, 0)
        if cp_code != PUMP_RESET:
            self.write(PUMP, cp_code)
        if start:
            self.change_channel(integer_part, frac)

    # Bus
    def write(self, address, value):
        """Queue a bus write; one is taken at each ref rising edge."""
        self.writes.append((address & 15, value & 0xFFFF))

    def change_channel(self, integer_part, frac):
        self.write(INTEGER, integer_part)
        self.write(FRACTION, frac)
        self.write(COMMIT, 1)

    # Combinational outputs of the ref domain
    def active(self):
        if self.calibrating:
            return CAL_INTEGER, CAL_FRAC
        return self.channel_integer, self.channel_frac

    def fractional(self):
        return self.active()[1] != 0

    def near_integer(self):
        frac = self.active()[1]
        return 1 if (frac <= 1024 or frac >= 64512) else 0

    def preset(self):
        return 1 if self.state in (PRESET, SEARCH) else 0

    def closed(self):
        return 1 if self.state >= SETTLE else 0

    def dtc_en(self):
        settling = self.state == SETTLE and self.timer < SETTLE_CYCLES - DTC_CYCLES
        return 1 if self.fractional() and (settling or self.state >= TRIM) else 0

    def lms_fine(self):
        return 1 if self.state >= QUALIFY else 0

    def g_carried(self):
        """The g that gain_scale takes at a new preset: the mean over the
        last blocks of the start-up calibration once there is one, else the
        snapshot."""
        return (self.g_sum >> MEAN_SHIFT) & G_MAX if self.mean_held else self.g_snapshot

    def lms_run(self):
        return 1 if self.lms_enable and self.fractional() and self.state >= CALIBRATE else 0

    def sequence_locked(self):
        return 1 if self.state == LOCKED and not (self.fractional() and self.fail_snapshot) else 0

    def locked(self):
        return 1 if self.sequence_locked() and self.quiet < 4 else 0

    def new_preset(self):
        return 1 if self.state == PRESET and self.timer == PRESET_CYCLES - 1 else 0

    def trim_at_rail(self):
        return 1 if self.trim in (0, 31) else 0

    def status(self):
        return ((self.state << 8) | (self.lock_lost << 6) | (self.calibrated << 5) | (self.slip << 4)
                | (self.count_error << 3) | (self.refused << 2) | (self.fail_snapshot << 1) | self.sequence_locked())

    def fcount_gate(self):
        return self.s_gate | self.w_gate

    def fcount_clear(self):
        return self.s_clear | self.w_clear

    def modulator_settings(self):
        integer_part, frac = self.active()
        if self.preset():
            integer_part, frac = integer_part & ~1, 0
        return (integer_part, frac, self.dtc_en(), self.lms_run(), self.lms_fine(), self.near_integer())

    def drive(self):
        """The plant's inputs and the flags, as the logic drives them now."""
        return {
            "band": self.band, "p": self.p, "s": self.s, "code": self.code, "trim": self.trim,
            "cp_code": self.cp_code, "vco_code": self.vco_code, "closed": bool(self.closed()), "preset": bool(self.preset()),
            "dtc_en": bool(self.dtc_en()), "locked": self.locked(), "lms_fail": self.fail_snapshot,
            "status": self.status(), "state": self.state, "g": self.g,
            "fcount_gate": self.fcount_gate(), "fcount_clear": self.fcount_clear(),
        }

    # One reference period
    def cycle(self, obs):
        fb_edges = int(obs["fb_edges"])
        ref = bool(obs["ref"])
        if fb_edges >= 2:
            self.fb_edge()
        if ref:
            self.ref_rise()
        if fb_edges >= 1:
            self.fb_edge()
            self.bbpd_pin = int(obs["bbpd_q"])
        if ref:
            self.ref_fall()

        # fcount counts while gated, and clears while asked
        if self.fcount_clear():
            self.fcount = 0
        elif self.fcount_gate():
            self.fcount = (self.fcount + int(obs["presc_edges"])) & 0xFFF
        self.cycles += 1
        return self.drive()

    def ref_rise(self):
        if self.ref_reset[1]:
            new = {}
            bus = self.writes.pop(0) if self.writes else None
            self.regs_edge(new, bus)
            self.sequencer_edge(new)
            self.search_edge(new)
            self.trim_edge(new)
            self.lock_edge(new)
            self.scale_edge(new)
            new["cp_code"] = pump_code(self.pump_base, self.band)
            new["vco_code"] = vco_code(self.band)
            new["sign_meta"] = self.bbpd_pin
            new["sign"] = self.sign_meta
            new["alive_meta"] = 1 if self.quiet < 4 else 0
            new["alive_sync"] = self.alive_meta
            self.__dict__.update(new)
        self.ref_reset = [1, self.ref_reset[0]]

    def ref_fall(self):
        if self.ref_reset[1]:
            self.request = self.request_posedge
            self.ref_beat = 1 - self.ref_beat

    # Register block
    def regs_edge(self, new, bus):
        new["commit"] = 0
        if bus is None:
            return
        address, value = bus
        if address == CONTROL:
            new["lms_enable"] = value & 1
        elif address == INTEGER:
            new["shadow_integer"] = value & 63
        elif address == FRACTION:
            new["shadow_frac"] = value
        elif address == PUMP:
            new["pump_base"] = value & 31
        elif address == COMMIT:
            in_range = self.shadow_integer == 30 or (self.shadow_integer == 31 and self.shadow_frac <= 0x8000)
            if in_range:
                new["channel_integer"] = self.shadow_integer
                new["channel_frac"] = self.shadow_frac
                new["commit"] = 1
                new["refused"] = 0
            else:
                new["refused"] = 1

    # Sequencer
    def sequencer_edge(self, new):
        new["search_start"] = 0
        new["trim_search"] = 0
        if self.commit:
            new["pending"] = 1
        if self.timer != 0:
            new["timer"] = self.timer - 1
        state = self.state

        def go_preset():
            new["timer"] = PRESET_CYCLES - 1
            new["state"] = PRESET

        if self.commit and state >= PRESET:
            new["pending"] = 0
            new["calibrating"] = 1 if (self.calibrating and not self.calibrated) else 0
            new["lock_lost"] = 0
            go_preset()
            return
        if not self.alive_sync and state > PRESET:
            new["lock_lost"] = 1 if (self.lock_lost or state == LOCKED) else 0
            go_preset()
            return
        if state == RESET:
            new["timer"] = BIAS_CYCLES - 1
            new["state"] = BIAS
        elif state == BIAS:
            if self.timer == 0:
                new["timer"] = START_CYCLES - 1
                new["state"] = START
        elif state == START:
            if self.timer == 0:
                new["state"] = IDLE
        elif state == IDLE:
            if self.pending:
                new["pending"] = 0
                new["calibrating"] = 1 if (self.lms_enable and not self.calibrated) else 0
                go_preset()
        elif state == PRESET:
            if self.timer == 0:
                new["search_start"] = 1
                new["state"] = SEARCH
        elif state == SEARCH:
            if self.s_done:
                new["timer"] = SETTLE_CYCLES - 1
                new["state"] = SETTLE
        elif state == SETTLE:
            if self.timer == 0:
                new["trim_search"] = 1
                new["state"] = TRIM
        elif state == TRIM:
            if self.t_done:
                new["good"] = 0
                new["tries"] = 0
                new["windows"] = 0
                new["blocks"] = 0
                new["averaging"] = 0
                new["g_mark"] = self.g_snapshot
                new["timer"] = LMS_CYCLES - 1
                channel_lms = self.lms_enable and self.fractional() and not self.near_integer()
                new["state"] = CALIBRATE if (self.calibrating or channel_lms) else QUALIFY
        elif state == CALIBRATE:
            if not self.calibrating and self.timer == 0:
                new["state"] = QUALIFY
            elif self.window_done:
                if not self.window_good:
                    go_preset()
                elif not self.calibrating:
                    new["windows"] = 0
                else:
                    if self.averaging:
                        new["g_sum"] = (self.g_sum + self.g_snapshot) & 0x7FFFFF
                    if self.windows != CAL_WINDOWS - 1:
                        new["windows"] = self.windows + 1
                    else:
                        new["windows"] = 0
                        new["g_mark"] = self.g_snapshot
                        change = abs(self.g_snapshot - self.g_mark)
                        finished = self.averaging and self.mean_blocks == MEAN_BLOCKS - 1
                        if self.fail_snapshot or finished:
                            new["mean_held"] = 1 if finished and not self.fail_snapshot else 0
                            new["averaging"] = 0
                            new["calibrating"] = 0
                            new["calibrated"] = 1
                            go_preset()
                        elif self.averaging:
                            new["mean_blocks"] = (self.mean_blocks + 1) & 15
                        else:
                            new["blocks"] = (self.blocks + 1) & 63
                            if change < CAL_TOLERANCE or self.blocks == CAL_BLOCKS - 1:
                                new["averaging"] = 1
                                new["mean_blocks"] = 0
                                new["g_sum"] = 1 << (MEAN_SHIFT - 1)
        elif state == QUALIFY:
            if self.window_done:
                if self.window_good:
                    new["good"] = (self.good + 1) & 15
                    if self.good == QUALIFY_GOOD - 1:
                        new["state"] = LOCKED
                else:
                    new["good"] = 0
                    new["tries"] = (self.tries + 1) & 15
                    if self.tries == QUALIFY_TRIES - 1:
                        go_preset()
        elif state == LOCKED:
            if (self.window_done and not self.window_good) or self.phase_lost:
                new["lock_lost"] = 1
                go_preset()

    # Band search
    def search_error(self):
        width = 8 if self.s_step >= 5 else 5
        return (self.fcount << 17) - (self.s_ratio << width)

    def search_edge(self, new):
        new["s_done"] = 0
        phase = self.s_phase
        if self.search_start:
            new["s_ratio"] = ratio_word(*self.active())
            new["s_step"] = 4
            new["band"] = 16
            new["s_result"] = 16
            new["s_timer"] = SEARCH_SETTLE - 1
            new["s_gate"] = 0
            new["s_clear"] = 1
            new["s_phase"] = S_SETTLING
        elif phase == S_IDLE:
            new["s_gate"] = 0
            new["s_clear"] = 0
        elif phase == S_SETTLING:
            if self.s_timer == 0:
                new["s_clear"] = 0
                new["s_gate"] = 1
                new["s_timer"] = (SEARCH_FINE if self.s_step >= 5 else SEARCH_COARSE) - 1
                new["s_phase"] = S_COUNTING
            else:
                new["s_timer"] = self.s_timer - 1
        elif phase == S_COUNTING:
            if self.s_timer == 0:
                new["s_gate"] = 0
                new["s_phase"] = S_COMPARING
            else:
                new["s_timer"] = self.s_timer - 1
        elif phase == S_COMPARING:
            new["s_error"] = self.search_error()
            new["s_phase"] = S_JUDGING
        elif phase == S_JUDGING:
            new["s_timer"] = SEARCH_SETTLE - 1
            new["s_clear"] = 1
            new["s_phase"] = S_SETTLING
            error = self.s_error
            step = self.s_step
            result = self.s_result
            if step < 5:
                kept = (result & ~(1 << step)) & 31 if error > 0 else result
                if step == 0:
                    new["s_result"] = kept
                    new["band"] = kept
                    new["s_step"] = 5
                else:
                    new["s_result"] = kept | (1 << (step - 1))
                    new["band"] = kept | (1 << (step - 1))
                    new["s_step"] = step - 1
            elif step == 5 and result != 31:
                new["s_first_error"] = error
                new["band"] = result + 1
                new["s_step"] = 6
            else:
                if step == 6 and abs(error) < abs(self.s_first_error):
                    new["band"] = result + 1
                else:
                    new["band"] = result
                new["s_clear"] = 0
                new["s_done"] = 1
                new["s_phase"] = S_IDLE

    # Trim
    def trim_edge(self, new):
        new["t_done"] = 0
        if self.trim_search:
            new["trim"] = 16
            new["t_searching"] = 1
            new["t_bit"] = 4
            new["t_timer"] = TRIM_WINDOW - 1
            new["t_late"] = 0
        elif self.t_searching or self.trim_track():
            late = self.t_late
            if self.t_timer < TRIM_WINDOW - TRIM_SKIP and self.sign:
                new["t_late"] = late + 1
            if self.t_timer != 0:
                new["t_timer"] = self.t_timer - 1
            else:
                new["t_timer"] = TRIM_WINDOW - 1
                new["t_late"] = 0
                if self.t_searching:
                    kept = self.trim if late > TRIM_HALF else self.trim & ~(1 << self.t_bit)
                    if self.t_bit == 0:
                        new["trim"] = kept
                        new["t_searching"] = 0
                        new["t_done"] = 1
                    else:
                        new["trim"] = kept | (1 << (self.t_bit - 1))
                        new["t_bit"] = self.t_bit - 1
                elif late > TRIM_HALF and self.trim != 31:
                    new["trim"] = self.trim + 1
                elif late < TRIM_HALF and self.trim != 0:
                    new["trim"] = self.trim - 1
        else:
            new["t_timer"] = TRIM_WINDOW - 1
            new["t_late"] = 0

    def trim_track(self):
        return 1 if self.state >= CALIBRATE else 0

    # Gain carried to a new channel: g N.f(base) / N.f(new) = g - g dN / N.f(new), dividing exactly
    def scale_edge(self, new):
        if self.new_preset():
            if self.mean_held:
                new["ratio_before"] = ratio_word(CAL_INTEGER, CAL_FRAC)
            new["ratio_target"] = ratio_word(*self.active())
            new["g_before"] = self.g_carried()
            new["g_shift"] = self.g_carried()
            new["sc_product"] = 0
            new["sc_steps"] = 14
            new["sc_phase"] = G_SUBTRACTING
            return
        phase = self.sc_phase
        if phase == G_SUBTRACTING:
            new["change"] = self.ratio_target - self.ratio_before
            new["sc_phase"] = G_SIZING
        elif phase == G_SIZING:
            new["rising"] = 1 if self.change > 0 else 0
            new["addend"] = abs(self.change)
            new["sc_phase"] = G_MULTIPLYING
        elif phase == G_MULTIPLYING:
            if self.g_shift & 1:
                new["sc_product"] = (self.sc_product + self.addend) & 0xFFFFFFFF
            new["addend"] = (self.addend << 1) & 0xFFFFFFFF
            new["g_shift"] = self.g_shift >> 1
            if self.sc_steps == 0:
                new["sc_phase"] = G_ROUNDING
            else:
                new["sc_steps"] = self.sc_steps - 1
        elif phase == G_ROUNDING:
            rounded = self.sc_product + (self.ratio_target >> 1)
            new["remainder"] = rounded >> QUOTIENT_BITS
            new["g_shift"] = rounded & ((1 << QUOTIENT_BITS) - 1)
            new["correction"] = 0
            new["sc_steps"] = QUOTIENT_BITS - 1
            new["sc_phase"] = G_DIVIDING
        elif phase == G_DIVIDING:
            partial = (self.remainder << 1) | ((self.g_shift >> (QUOTIENT_BITS - 1)) & 1)
            bit = 1 if partial >= self.ratio_target else 0
            new["remainder"] = partial - self.ratio_target if bit else partial & 0x3FFFFF
            new["correction"] = ((self.correction << 1) | bit) & 0xFFF
            new["g_shift"] = (self.g_shift << 1) & G_MAX
            if self.sc_steps == 0:
                new["sc_phase"] = G_LIMITING
            else:
                new["sc_steps"] = self.sc_steps - 1
        elif phase == G_LIMITING:
            if self.rising:
                new["g_scaled"] = 0 if self.correction > self.g_before else self.g_before - self.correction
            else:
                new["g_scaled"] = min(self.g_before + self.correction, G_MAX)
            new["sc_phase"] = G_LOADING
        elif phase == G_LOADING:
            new["ratio_before"] = self.ratio_target
            new["g_load"] = 1 - self.g_load
            new["sc_phase"] = G_IDLE

    # Lock detection
    def windows_run(self):
        return 1 if self.state >= CALIBRATE else 0

    def lock_edge(self, new):
        new["window_done"] = 0
        new["ack_meta"] = self.acknowledge
        new["ack_sync"] = self.ack_meta
        new["ack_seen"] = self.ack_sync
        snapshots = self.snapshots
        if self.ack_sync != self.ack_seen:
            new["g_snapshot"] = self.held_g
            new["fail_snapshot"] = self.held_fail
            if snapshots == 0:
                new["edges_open"] = self.held_edges
                new["p_open"] = self.held_p_total
            else:
                new["edges_close"] = self.held_edges
                new["p_close"] = self.held_p_total
            new["snapshots"] = (snapshots + 1) & 3

        run = self.windows_run()
        phase = self.w_phase
        if not run and phase != W_IDLE:
            new["w_gate"] = 0
            new["w_clear"] = 0
            new["w_phase"] = W_IDLE
        elif phase == W_IDLE:
            new["w_gate"] = 0
            new["w_clear"] = 0
            if run:
                new["w_clear"] = 1
                new["w_phase"] = W_CLEARING
        elif phase == W_CLEARING:
            new["w_clear"] = 0
            new["w_gate"] = 1
            new["request_posedge"] = 1 - self.request_posedge
            new["snapshots"] = 0
            new["w_timer"] = LOCK_WINDOW - 1
            new["w_phase"] = W_OPEN
        elif phase == W_OPEN:
            if self.w_timer == 0:
                new["w_gate"] = 0
                new["request_posedge"] = 1 - self.request_posedge
                new["w_timer"] = LOCK_TIMEOUT - 1
                new["w_phase"] = W_WAITING
            else:
                new["w_timer"] = self.w_timer - 1
        elif phase == W_WAITING:
            if snapshots == 2 or self.w_timer == 0:
                new["w_phase"] = W_JUDGING
            else:
                new["w_timer"] = self.w_timer - 1
        elif phase == W_JUDGING:
            edges = (self.edges_close - self.edges_open) & 0xFF
            expected = (self.p_close - self.p_open) & 0xFFF
            error = self.fcount - expected
            both = snapshots == 2
            new["slip"] = 1 if (not both or edges != LOCK_WINDOW) else 0
            new["count_error"] = 1 if abs(error) > 1 else 0
            new["window_good"] = 1 if (both and edges == LOCK_WINDOW and abs(error) <= 1) else 0
            new["window_done"] = 1
            if run:
                new["w_clear"] = 1
                new["w_phase"] = W_CLEARING
            else:
                new["w_phase"] = W_IDLE

        # Sign mean over blocks of 1024 cycles; the verdict holds until the next block
        if not run:
            new["block_timer"] = 0
            new["block_late"] = 0
            new["phase_lost"] = 0
        elif self.block_timer == SIGN_BLOCK - 1:
            new["block_timer"] = 0
            new["block_late"] = self.sign
            excess = self.block_late - 512
            new["phase_lost"] = 1 if (self.trim_at_rail() and abs(excess) > 460) else 0
        else:
            new["block_timer"] = self.block_timer + 1
            new["block_late"] = self.block_late + self.sign

    # fb domain
    def fb_edge(self):
        if not self.fb_reset[1]:
            self.fb_reset = [1, self.fb_reset[0]]
            return
        integer_part, frac, dtc_en, lms_run, lms_fine, near_integer = self.settings
        new = {}

        # Settings and requests through their synchronisers
        new["settings_meta"] = self.modulator_settings()
        new["settings"] = self.settings_meta
        new["req_meta"] = self.request
        new["req_sync"] = self.req_meta
        new["beat_meta"] = self.ref_beat
        new["beat_sync"] = self.beat_meta
        new["load_meta"] = self.g_load
        new["load_sync"] = self.load_meta
        new["load_seen"] = self.load_sync
        load = self.load_sync != self.load_seen

        # Modulator
        total = self.accumulator + frac
        carry = total >> 16
        ratio = integer_part + carry
        new["accumulator"] = total & 0xFFFF if frac else 0
        new["p"] = (ratio >> 1) & 31
        new["s"] = ratio & 1
        new["ahead"] = (self.accumulator + 2 * frac) & 0xFFFF
        new["product"] = self.g * self.ahead
        rounded = (self.product + 524288) >> 20
        if frac == 0 or not dtc_en:
            new["code"] = 0
        else:
            new["code"] = min(rounded, 2047)

        # LMS
        ref_alive = self.quiet < 4
        enable = lms_run and dtc_en and ref_alive
        self.lms_edge(new, enable, near_integer, frac, lms_fine)
        if load:
            new["g"] = self.g_scaled

        # Counts and snapshots
        new["edges"] = (self.edges + 1) & 0xFF
        new["p_delay"] = [self.p] + self.p_delay[:-1]
        new["p_total"] = (self.p_total + self.p_delay[-1]) & 0xFFF
        new["req_seen"] = self.req_sync
        if self.req_sync != self.req_seen:
            new["held_edges"] = self.edges
            new["held_p_total"] = self.p_total
            new["held_g"] = self.g
            new["held_fail"] = self.fail
            new["acknowledge"] = 1 - self.acknowledge
        new["beat_seen"] = self.beat_sync
        if self.beat_sync != self.beat_seen:
            new["quiet"] = 0
        elif self.quiet != 7:
            new["quiet"] = self.quiet + 1
        self.__dict__.update(new)

    def lms_edge(self, new, enable, near_integer, frac, fine):
        paired = self.residue_delay[2]
        previous = self.residue_delay[3]
        sign = self.lms_sign
        late_total = self.late_after + sign
        jump_down = previous > paired and previous - paired > 0x8000
        jump_up = paired > previous and paired - previous > 0x8000
        update = (not near_integer) or (self.waiting and self.after_count == 7)
        late_history = bin(self.history).count("1")

        delta = 0
        if not near_integer:
            centred = paired - self.residue_mean
            shift = MU_FINE if fine else MU_SHIFT
            size = (abs(centred) + (1 << (shift - 1)) - 1) >> shift
            step = -size if centred < 0 else size
            delta = -step if sign else step
        elif self.waiting and self.after_count == 7:
            if self.falling:
                delta = MU_WRAP * (late_total - self.late_before)
            else:
                delta = MU_WRAP * (self.late_before - late_total)
        after = self.g + self.delta_held

        new["residue_mean"] = 0x8000 - ((frac & -frac) >> 1)
        new["residue_delay"] = [self.accumulator] + self.residue_delay[:3]
        new["lms_sign"] = self.bbpd_pin
        new["valid"] = ((self.valid << 1) | 1) & 7 if enable else 0
        new["delta_held"] = 0
        new["apply"] = 0
        new["update_held"] = 0

        # Apply the update held from the edge before, and count the updates at a rail an edge later
        if self.apply:
            new["g"] = min(max(after, 0), G_MAX)
        railed = after <= 0 or after >= G_MAX
        new["rail_hit"] = 1 if (self.apply and self.update_held and railed) else 0
        new["rail_miss"] = 1 if (self.apply and self.update_held and not railed) else 0
        if self.rail_hit and self.rail_count != 256:
            new["rail_count"] = self.rail_count + 1
        elif self.rail_miss:
            new["rail_count"] = 0
        if self.rail_count == 256:
            new["fail"] = 1

        if not enable:
            new["waiting"] = 0
            return
        if self.valid != 7:
            return
        new["history"] = ((self.history << 1) | sign) & 0xFF
        new["delta_held"] = delta
        new["apply"] = 1
        new["update_held"] = 1 if update else 0
        if near_integer:
            if self.waiting:
                new["late_after"] = late_total
                new["after_count"] = (self.after_count + 1) & 7
                if self.after_count == 7:
                    new["waiting"] = 0
            elif jump_down or jump_up:
                new["waiting"] = 1
                new["falling"] = 1 if jump_down else 0
                new["late_before"] = late_history
                new["late_after"] = sign
                new["after_count"] = 1
