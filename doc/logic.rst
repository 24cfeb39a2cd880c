Logic
=====

The logic runs on the kit's standard cells at 125 MHz and has one top,
``pll_logic`` (``rtl/pll_logic.sv``). Its slow domain runs on ref and holds the
register block, the sequencer, band search, the trim of the bang-bang detector
and lock detection. Its fast domain is clocked by fb, the DTC output, so the
DTC code and the counters' P and S change only after the edge they shape has
left the DTC. It holds the modulator, the LMS calibration of the DTC gain and
the counts that lock detection needs. The timing constraints are 8.0 ns on ref
and 6.5 ns on fb.

``model/logic.py`` is a bit-true Python mirror of the same registers, one
reference period a call (``Logic(...).cycle(obs)``). The model's channel-change
figure runs it against the plant, and the logic bench checks that the RTL and
the mirror choose the same band, flag lock on the same cycle and hold the same g
there.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - Port
     - Width
     - Function
   * - ``clk_ref``, ``clk_fb``
     - 1
     - reference clock, and fb from the DTC
   * - ``rst_n``
     - 1
     - asynchronous reset, released through one synchroniser per domain
   * - ``addr``, ``wdata``, ``wr``, ``rdata``
     - 4, 16, 1, 16
     - register bus in the ref domain; ``rdata`` is registered, one cycle after ``addr``
   * - ``bbpd_q``
     - 1
     - sampling flop of the bang-bang detector, 1 when fb is late
   * - ``fcount_count``, ``fcount_gate``, ``fcount_clear``
     - 12, 1, 1
     - the ripple counter on the prescaler output, and its window
   * - ``bias_en``, ``vco_en``
     - 1, 1
     - bias and oscillator enables of the start-up sequence
   * - ``band``
     - 5
     - oscillator band
   * - ``preset``, ``cp_en``
     - 1, 1
     - vctrl preset to 0.60 V while the loop is open, and the pump enable
   * - ``cp_code``
     - 5
     - pump current code, the ``PUMP`` register plus the offset of the band in use
   * - ``vco_code``
     - 5
     - tank current code of the band in use, 6.25 uA a step at 27 C into the oscillator's 1:21 mirror
   * - ``trim``
     - 5
     - delay trim of the detector's ref input, about 1.5 ps a step
   * - ``p``, ``s``, ``code``, ``dtc_en``
     - 5, 2, 11, 1
     - counter loads and DTC code from the modulator, and the DTC enable
   * - ``locked``, ``lms_fail``
     - 1, 1
     - lock flag, and the calibration-failure flag

Registers
---------

The integer and the fraction of a channel are written to shadow registers and
take effect together on a write to ``COMMIT``. The pair is accepted when N.f
lies in 30.0 to 31.5 (integer 30 with any fraction, or 31 with a fraction of at
most 0x8000). A refused pair keeps the old channel and its lock, and sets
``refused`` until the next accepted commit, so no intermediate channel is
ever programmed, whichever order the two words are written in.

.. list-table::
   :header-rows: 1
   :widths: 8 18 10 64

   * - Address
     - Name
     - Access
     - Contents (reset value)
   * - 0
     - ``CONTROL``
     - read, write
     - bit 0: LMS enable (1)
   * - 1
     - ``INTEGER``
     - read, write
     - shadow integer part, bits 5:0 (30)
   * - 2
     - ``FRACTION``
     - read, write
     - shadow fraction word, 16 bits (0)
   * - 3
     - ``COMMIT``
     - write
     - any write applies the shadow pair after the range check
   * - 4
     - ``STATUS``
     - read
     - bit 0 locked (by the sequence), 1 ``lms_fail``, 2 refused, 3 count error
       and 4 cycle slip of the last lock window, 5 calibrated, 6 lock lost
       (cleared by a commit), bits 11:8 sequencer state
   * - 5
     - ``CHANNEL_INTEGER``
     - read
     - integer part in use
   * - 6
     - ``CHANNEL_FRACTION``
     - read
     - fraction in use
   * - 7
     - ``TUNING``
     - read
     - band in bits 4:0, trim in bits 12:8
   * - 8
     - ``GAIN``
     - read
     - DTC gain g, 15 bits in sixteenths of a code, as of the last lock window
   * - 9
     - ``PUMP``
     - read, write
     - base pump code, bits 4:0 (16, about 240 uA)

Sequence
--------

After reset the sequencer enables the bias, then the oscillator, and waits for
the first commit. Each later commit restarts it from the preset. The first
lock after reset is made on a calibration channel, 30 + 0x6A09/65536 (30.414),
where g is calibrated; the sequence then repeats on the channel you committed.
Write 0 to ``CONTROL`` before the first commit to skip the calibration.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - State
     - Duration
     - What happens
   * - bias
     - 128 cycles
     - ``bias_en`` set
   * - start
     - 128 cycles
     - ``vco_en`` set
   * - idle
     - until a commit
     -
   * - preset
     - 16 cycles
     - loop open, vctrl preset, S held at 0
   * - search
     - 742 cycles (5.9 us)
     - band search
   * - settle
     - 256 cycles
     - pump enabled; the DTC is enabled after 128 cycles on a fractional channel
   * - trim
     - 321 cycles
     - binary search of the trim
   * - calibrate
     - 384 cycles on a channel change; at start-up until g settles, then 16 more blocks of 16 lock windows (about 150 us)
     - LMS on a mid-range fractional channel with lock windows running
   * - qualify
     - 3 good lock windows
     - eight bad windows restart from the preset
   * - locked
     -
     - ``locked`` set; any loss of lock sets lock lost and restarts from the preset

A channel change therefore locks in 12.5 us on an integer or near-integer
channel and 15.4 us on a mid-range fractional channel (logic bench, without
noise). ``locked`` is also held low on a fractional channel while ``lms_fail``
is set, and within a few fb edges of the reference stopping, because the ref
domain that judges lock stops with it. When the reference returns, the
sequencer learns from the fb domain that it was missing and restarts from the
preset. The bus is ignored for the first two ref cycles after reset, while the
reset synchroniser releases.

Band search
-----------

While the loop is open, S is held at 0, so the prescaler divides by 2
throughout a count, and vctrl is preset to 0.60 V. Band search is a binary
search on ``band`` from the MSB down (frequency rises with the code). Each
trial settles for 8 cycles with ``fcount`` cleared, counts for W = 32 cycles,
and compares the count with W N.f / 2 exactly, as count times 2^17 against W
times (integer times 2^16 plus fraction). The difference is registered for a
cycle before it is judged, to keep the 33-bit compare out of one ref period.
The channel is taken when the search starts, and a new start restarts it. A
count above the target clears the bit on trial. The result b and the band above
it (within 0 to 31) are then counted over W = 256 cycles, and the one whose
count is nearer the target is kept, the lower on a tie.

Pump code
---------

The oscillator gain at the operating point is highest at fast process and at
-40 C, and the process shows in the band that the channels land in: bands 2
to 12 at fast process, 12 to 21 at typical and 21 to 29 at slow. The pump code
therefore follows the band, so that Icp times the gain, and with it the loop
bandwidth, stays inside 1.5 to 3 MHz. ``cp_code`` is the ``PUMP`` register (the base code) plus an offset
chosen by the quarter of the band in use (``band[4:3]``), clamped to 0 to 31,
and is registered once on ref. It follows a new band one ref cycle later,
long before the loop closes. ``rtl/pump_code.sv`` holds the table and
``model/logic.py`` (``PUMP_OFFSETS``) its mirror, which the model also uses
for each channel's pump current.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bands
     - Offset
     - Code with the base at 16
   * - 0 to 7
     - -1
     - 15
   * - 8 to 15
     - -1
     - 15
   * - 16 to 23
     - 0
     - 16
   * - 24 to 31
     - -1
     - 15

The pump DAC is linear, so the model takes a channel's current as that at
code 16 plus (code - 16) times the step that the model bench measures (about
14 uA at typical process). The offsets were chosen from the channels, bands
and gains of the model bench's ``params.json`` at the five corners and from
the operating points of the temperature-hold bench at the same corners. For
each quarter every offset from -6 to +4 was tried with ``model.loop``, and
the one was kept that leaves the most margin at both ends together, against
1.5 to 3 MHz for the model's channels and 1.575 to 2.85 MHz (5 % inside the
rows) for the temperature hold. A finer table by eighths of the band range
gives no more margin, because the two ends that limit it lie in one band.
Band 12 at typical process held at 105 C (70.7 MHz/V) and at fast process at
-40 C (130 MHz/V) limits bands 8 to 15, and band 22 at slow process and at
the cold corner (85.8 and 131 MHz/V) limits bands 16 to 23. The table is the
same for bands 0 to 15 and 24 to 31 because the gains there ask for it, not
by design.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Bandwidth, code 16 for every band
     - Bandwidth, per band
     - Phase margin, per band
   * - typ
     - 1.94 to 2.46 MHz
     - 1.83 to 2.46 MHz
     - 61.3 deg
   * - slow
     - 1.61 to 2.03 MHz
     - 1.61 to 1.95 MHz
     - 62.0 deg
   * - fast
     - 2.32 to 3.06 MHz
     - 2.18 to 2.87 MHz
     - 60.6 deg
   * - cold
     - 2.28 to 3.03 MHz
     - 2.27 to 2.94 MHz
     - 60.3 deg
   * - hot
     - 1.81 to 2.10 MHz
     - 1.72 to 1.99 MHz
     - 59.1 deg

The temperature hold then reads 1.597 to 2.537 MHz at typ, 1.663 to 2.249 MHz
at slow and cold, 1.773 to 2.403 MHz at fast and 1.752 to 2.384 MHz at hot.
The oscillator gain can fall by about 1.4 % (band 12 at typ, 105 C) or rise
by about 2 % (band 22 at cold) before either end leaves these bounds.

To re-derive the table after the oscillator changes, run the model bench and
the temperature-hold bench at the five corners and repeat the search on
their ``params.json`` and held points. A base other than 16 moves every band
by the same number of codes.

Tank current code
-----------------

The tank's swing at one current varies about fourfold over the corners: the
coil's loss rises with temperature, the band switches lose more at slow
process, and the parallel loss falls about 2.6 times from band 0 to band 31.
The capacitors move with the same corners, so the band that a channel lands in
tells the corner apart. At the fast and hot corners the channels use bands 1
to 12, at typical process bands 11 to 21, and at the slow and cold corners
bands 19 to 29. ``vco_code`` therefore takes the least current in the low
bands, which keeps the collector junction 0.3 V short of its on-voltage at
the fast corner (-40 C, where the coil's Q is highest), and the most in bands
17 to 24, where the slow corner (105 C) needs it to start. Bands 13 to 17
rise by one or two codes a band, so the last trials of the band search, which
lie next to each other, change the tank current little.

The code is registered once on ref from the band register, so it follows a
new band one ref cycle later, as ``cp_code`` does. The band register resets
to band 16, the search's first trial, so the tank starts in a band that runs
at every corner, and ``vco_code`` reads 21 out of reset. ``rtl/tank_code.sv``
holds the table and ``model/logic.py`` (``VCO_STEPS`` and ``vco_code()``) its
mirror, from which every oscillator bench takes the code of the band it runs.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Bands
     - ``vco_code``
     - Bias current at 27 C
   * - 0 to 12
     - 15
     - 93.75 uA
   * - 13
     - 17
     - 106.25 uA
   * - 14 to 16
     - band + 5
     - 118.75 to 131.25 uA
   * - 17 to 24
     - 22
     - 137.5 uA
   * - 25 to 31
     - 21
     - 131.25 uA

At the slow corner bands 0 to 12 do not run at code 15. The search never
tries them there: band 16, its first trial, counts too low, and every later
trial lies above it. The varactors' gate bias has its own current from the
bias block (``ibias_var``), so a band's tuning curve does not move with its
code.

The tank current settles through the oscillator's bias filter (about 0.3 us)
after each change of code, while a trial of the search waits eight ref
cycles before it counts. A step of one code moves the frequency by about
2 MHz at typical process, and most of that offset decays within the 2 us
count of a fine trial, so such a trial is estimated to count about 0.3 MHz off
for each code of change, against band steps near 20 MHz. This is an estimate
from the filter's time constant, not a simulation: the model's plant takes a
new code at once, and no transistor run covers a whole search.

Trim
----

The trim sets the delay of the detector's ref input so that the detector
decides at the PFD's lock point. It runs on every channel. Its binary search
starts at 16 and judges one bit per window of 64 cycles, MSB first: the bit on
trial is kept when fb was late in more than 30 of the last 60 samples. The
first 4 samples of each window are skipped, because they still show the
previous trim. From then on, while lock is calibrated, qualified and held, the
trim tracks one step a window: up when fb was late in more than 30 samples,
down when in fewer. Drift of the static phase of a few picoseconds is followed
this way and never looks like a loss of lock. Without noise the tracking
toggles between two codes, which keeps the sign changing on a noiseless integer
channel.

LMS calibration
---------------

g has 15 bits with 4 fractional bits, so it spans 0 to 2047.9 codes, and it
starts mid-range at 1024 codes. The modulator's residue r gives the DTC code
round(g r). bbpd_q is captured by the fb edge after the one it judges, and is
paired with that edge's residue through a residue pipeline one edge longer than
the sign's. With a the 16-bit residue (r = a / 2^16) and e = +1 when fb was
early (``bbpd_q`` = 0) and -1 when late, every fb edge updates g, in sixteenths
of a code, by

    g += e round(c / 2^k),   c = a - (2^15 - h / 2)

which is mu e (r - 1/2) with mu = 1/2 code (k = 13) while g is calibrated and
1/8 code (k = 15) once lock is qualified. h is the fraction's smallest residue
step (its lowest set bit), so c is centred on the residue's own mean rather than
on 1/2. At 30.5 the residue is only 0 or 1/2: centred on 1/2 it would turn the
mean of the sign, which the trim's toggling sets window by window, into a drift
of g. The size of c / 2^k is rounded half down, so equal and opposite residues
give equal and opposite steps. The update is registered and added to g at the
next fb edge, so that the add and the rail checks stay out of the sign's path.

Where the fraction word is at most 1024 or at least 64512 (within 1/64 of an
integer), the residue pattern falls inside the loop bandwidth and this update
would walk g away. There g is updated only across a jump of the residue (an
accumulator wrap): the late signs among the 8 edges before and the 8 after are
counted, and g += 2 (after - before) for a falling residue, the opposite for a
rising one. Such a jump comes once per 524 us at a fraction of 1/65536, so lock
is flagged without waiting for one.

g is one oscillator period in DTC codes, so it scales as 1 / N.f. At the start
of each preset, g is scaled from its base channel to the new one as
g - g dN / N.f(new), rounded to the nearest sixteenth of a code, by a
shift-and-add multiply and a restoring division over 33 ref cycles, and loaded
into the fb domain before the loop closes. After a start-up calibration the g
scaled is always the calibration's mean and its base the calibration channel,
so every channel starts from the calibration's own estimate. The g of the last
lock window is not carried on, for two reasons. It still holds the LMS's
wander, and on a fraction with few residues the LMS fits g to the DTC's delays
at those codes alone. 31.5 uses codes 0 and g/2 only, and there the DTC's INL
at fast process leaves g 0.21 % short of the line through a period's codes,
which read 1.17 ppm at the lock flag of the change from 31.5 to 30.98 (word
64512). Without a calibration (``CONTROL`` at 0, or ``lms_fail``), g as of the
last lock window is scaled from the channel it was last set up for. The LMS follows a drift of
the DTC's gain on the channel in use, but a new channel starts from the
calibration's g, so a near-integer channel sees any drift since the start-up
until its wraps correct it.

Once g moves by less than 2 codes over a block of 16 lock windows, or after
32 blocks, the start-up calibration runs 16 more blocks at the same step and
sums the g of every lock window. It then ends, and the mean of those 256
values, rounded, is held as the g that every later channel is scaled from.
A single snapshot still holds the LMS's own wander, about 0.15 % of g with the
DTC's measured jitter, which on a near-integer channel shows as up to 1 ppm at
the lock flag. The averaging adds about 150 us to the start-up and 29
registers to the sequencer. The calibration ends at once, without the mean,
when ``lms_fail`` is set. ``lms_fail`` is set, and stays set until reset, when
g has sat at a rail for 256 consecutive updates. LMS pauses while the
reference is missing.

Lock detection
--------------

Lock detection judges windows of 64 reference cycles. Each window gates
``fcount`` and, at its opening and its close, takes a snapshot of two fb-domain
totals: the number of fb edges and the sum of the P values programmed at those
edges. The window's count is compared with the difference of the P sums, never
with W N.f / 2, because the prescaler divides by 3 for S of the P cycles of
each count. The P sum is taken three fb edges late, the lag of the snapshot, so
that it covers the same counts as the gate.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Loss of lock on
     - Rule
   * - count error
     - count and P sum differ by 2 or more in a window
   * - cycle slip
     - a window holds other than 64 fb edges, or a snapshot does not return
       within 16 cycles (no fb clock)
   * - phase
     - more than 972 of 1024 detector samples on one side (a sign mean above
       0.9) while the trim sits at 0 or 31

The count error asks for 2 counts in 992, about 8 MHz, but where the window's
edges fall among the prescaler's edges adds up to about 1.4 counts of its own,
so a loop held 2.5 to 3 MHz off is caught by the count at some alignments and
not at others. The cycle slip catches a loop held a few MHz off under the
count threshold, which the sign mean misses while the trim is away from its
rails.

Clock-domain crossings
----------------------

The channel (with S held at 0 during the search), the DTC enable, the LMS enable
and the near-integer flag enter the fb domain through one two-flop
synchroniser. The channel changes only while the loop is open. Out of reset this
synchroniser holds N = 30, so that the counters never load P = 0.

The snapshots cross back by handshake. The ref domain toggles a request,
launched on the falling edge of ref: in lock fb coincides with the rising edge,
and a request launched there could be taken one fb edge early or late, so the
two snapshots of a window would lag by different amounts. The fb domain
synchronises the request, captures its totals, g and ``lms_fail`` into holding
registers, and toggles an acknowledge, which the ref domain synchronises
before it reads the holding registers. The scaled g crosses the other way in
the same manner: the ref domain sets it, then toggles a load that the fb domain
synchronises before it takes the value. ``bbpd_q`` enters the ref domain through
a two-flop synchroniser for the trim and the sign mean.

The fb domain watches the reference through a beat, a flop that toggles on
every falling edge of ref. The fb domain synchronises the beat and takes the
reference as lost after four fb edges without a change. The beat is launched
on the falling edge for the same reason as the request: in lock fb's rising
edge meets ref's within picoseconds and from either side, so a beat launched
on the rising edge would be taken before or after its toggle by the sign of
the phase, and repeated samples would report a running reference as stopped.
Launched on the falling edge, it changes half a period from every fb edge
whatever the phase of fb to ref. The reference loss drops ``locked`` at once,
pauses the LMS, and crosses back to the ref domain through a two-flop
synchroniser, where it restarts the sequence from the preset.

Modulator
---------

``rtl/modulator.sv`` is the same in the logic and in the loop runs, where it
acts through ``d_cosim`` (``rtl/cosim/modulator_cosim.sv``). A 16-bit
accumulator adds the fraction at every fb edge. Its carry selects N = integer +
carry, so P = N / 2 and S = N mod 2, and its residue gives the DTC code. The
code is zero on an integer channel or while the DTC is disabled. The residue is
also an output, for the LMS. A fraction of zero clears the accumulator, so the
residues of the next fraction start from zero and keep the mean that the LMS
assumes.

The product g r does not fit one 6.5 ns fb period. A second register runs one
add ahead of the accumulator, and three partial products of it are registered
an edge before the code, with the g of that edge. With g held the codes are
those of a one-edge multiply, except the code of the second fb edge after
reset, which is zero because the second register starts at zero, not at the
fraction.

Verification
------------

Run the logic bench with ``tclsh benches/logic.tcl``. It runs the reset test
and the cocotb bench on Icarus, prints ``failures = N`` and ``reset_unknown =
N``, and exits non-zero when a tool is missing or a result cannot be read. The
bench closes the RTL around the plant of ``model/plant.py`` with its built-in
typical parameters, one plant period per reference period. It places the fb
edge 1 ns after the ref edge and sets ``bbpd_q`` 0.5 ns after it, and counts
``fcount`` per period while the gate is high. The two aligned cases place the
fb edge at the plant's own phase about the ref edge instead, as the locked
loop presents it. Cases that follow on from one another share a cold start,
and the bench makes nine.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Passes when
   * - cold_start_integer
     - 30.0 is flagged locked from reset, and the mean frequency over the next
       256 cycles is within 1 ppm
   * - tank_code
     - through the band search of that cold start, ``vco_code`` equals the
       mirror's code for the band of the period before, and takes at least
       two values
   * - channel_changes
     - 30.0 to 31.5 and back, twice, with the integer written first and the
       fraction first: the channel in use and the lock do not move between the
       writes, each change locks within 20 us with under 1 ppm, and the g
       scaled from the calibration's mean equals the mirror's
   * - refused_pair
     - 31.75 is refused: status shows it, the channel and the lock hold
   * - s1_counting
     - 31.0 (S = 1 on every count) locks, and every lock window expects 960
       counts (the sum of P; W N.f / 2 would be 992) with no loss for 100 us
   * - cold_start_fractional
     - as cold_start_integer, on 30.73
   * - trim_drift
     - the static phase drifts by 5 ps over 100 us: the trim rises by at least
       two steps and lock holds
   * - noise_half, noise_budget
     - no loss of lock in 1 ms with the plant's noise at half and at its budget
   * - offset_5mhz
     - the oscillator held 5 MHz off after lock: loss is flagged within 200 us
   * - offset_3mhz
     - the same 3 MHz off, under the count threshold: the cycle-slip rule flags
       the loss within 200 us (at about a quarter of the window's alignments
       with the prescaler's edges the count flags it first, so the case
       depends on where the lock flag fell)
   * - offset_2mhz
     - the same 2 MHz off: the cycle-slip rule flags the loss within 200 us
   * - reference_stop
     - the reference stops for 20 us: ``locked`` drops within 16 cycles, and
       the loop relocks within 100 us of its return with under 1 ppm
   * - phase_rail
     - a static phase of 40 ps, past the trim's reach: the trim rails and the
       sign-mean rule flags the loss within 50 us
   * - near_integer_lms
     - 30 + 1/65536 holds lock for 600 us and g stays within 1.8 % of its
       calibrated value
   * - calibration_failure
     - the DTC gain at a fifth of its value: ``lms_fail`` is set and 30.73
       never reports lock in 150 us
   * - detector_delay
     - ``bbpd_q`` settles at random 0.05 to 4 ns after fb while g calibrates and
       30.5 locks: g ends within 3 % of one oscillator period
   * - model_agreement
     - ``model.logic`` on its own plant chooses the same band, flags lock on the
       same cycle and holds the same g there as the RTL's cold start on 30.73
   * - aligned_calibration
     - fb's rising edge is placed at the plant's phase about ref's, to the
       picosecond and from both sides, in place of 1 ns after it. From reset
       with the calibration enabled, 30.5 locks within 400 us with the
       reference watchdog never tripping, g within 3 % of one oscillator
       period and under 1 ppm
   * - aligned_uncalibrated
     - fb placed the same way, with ``CONTROL`` at 0: 30.5, 31.5 and 30.414
       each lock from reset within 400 us with the watchdog never tripping, and
       hold lock for 50 us with under 1 ppm over the next 50 us

The reset test (``tb/reset_test.sv``) asserts reset before any clock edge, then
runs ref, then fb, releases reset and reads every address. It counts the
outputs of ``pll_logic`` that are x or z at each step and prints the largest
count as ``reset_unknown``.

Physical design
---------------

The logic is placed and routed by the stock OpenROAD flow scripts on the
ihp-sg13g2 platform with the kit's sg13g2_stdcell library. Run ``make flow``:
it calls the flow's make with ``flow/config.mk`` and keeps every result, log
and report under ``build/flow``, then extracts the routed layout and times it
at each Liberty corner in a session of its own (``flow/timing.tcl``). The
flow bench, ``benches/flow.tcl``, runs the same script afresh at every
sign-off run and prints the figures below from its reports, so no result is
kept from one run to the next. A run takes about 30 to 50 CPU minutes on two
threads, most of it in detailed routing.

Yosys reads the RTL through its built-in slang frontend. The flow repairs
timing at the slow and fast corners together, with 0.1 ns of hold margin, and
repairs again after the clock tree with the SDC read afresh, so that the port
budgets count from the registers' mean clock arrival of the built tree.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Constraint
     - Reason
   * - fb 6.5 ns, ref 8.0 ns, 0.2 ns setup and 0.05 ns hold uncertainty
     - fb's period stays within the DTC's gain error of the reference period
   * - 5 % derate, early and late, on cells and nets
     - on-chip variation at both corners
   * - ``p``, ``s``, ``code``: output delay 5.0 ns on fb
     - 1.5 ns from fb to the outputs leaves the counter about 3 ns of setup
   * - ``bbpd_q``: input delay 2.0 ns on fb
     - the detector's flop changes just after the edge it judges
   * - ``fcount_gate``, ``fcount_clear``: output delay 6.5 ns; ``fcount_count``: input delay 3.0 ns, on ref
     - band search reads the count on the edge after the one that closes the window
   * - bus inputs 3.0 ns, other ref outputs 4.0 ns
     - the register bus and the quasi-static settings
   * - synchroniser first stages and handshake data: ``set_max_delay`` of the capturing period, no hold check
     - they cross between ref and fb, so they are bounded but never timed against an edge
   * - ``rst_n``: ``set_max_delay`` 6.5 ns, no hold check
     - the reset asserts at once and is released through ``reset_sync``

The flow bench prints the worst setup and hold slack at each Liberty corner
(slow_1p08V_125C and fast_1p32V_m40C), the router's violations, the cell
count and areas, the power with OpenSTA's default activity and the flow's run
time. The datasheet lists them from the sign-off run of record. The power
with OpenSTA's default activity, which toggles every input and register, is
far over the plan's 2 mW for the logic: 13.4 mW at slow and 20.8 mW at fast on
the RTL before the start-up calibration's mean was added, and 26.3 and
41.0 mW after it (a run of ``make flow``; the combinational part rose from 2.0
to 12.4 mW at slow). No workload activity is read in yet, and clock gating and
holding the calibration's adder still outside its state would cut it.
