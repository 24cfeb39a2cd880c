Datasheet
=========

virga-synth synthesises 3.75 to 3.9375 GHz from a 125 MHz reference in IHP
SG13G2, on a 1.2 V supply (1.14 to 1.26 V) from -40 to 105 C. The tables at
the end of this page are written by ``doc/tables.tcl`` from the results of one
CI sign-off run, which they name. They list every row of the specification
and the project's own rows with their figure at each corner, every figure that
each bench printed, and the CPU time of each bench run. This page says how
those figures are made and what an integrator needs beyond them.

Source of each figure
---------------------

Each figure names its source:

* Schematic: the transistor netlists of ``blocks/``, simulated with junction
  areas and estimated wire loads (benches ``vco``, ``vcobuf``, ``pfdcp``,
  ``temphold`` and ``loop``, for every block but the DTC).
* Model: the phase-domain model of ``model/``, whose parameters the ``model``
  bench measures on the same netlists at the same corner (tuning and gain at
  the operating point of seven channels from N.f = 30.0 to 31.5, pump current
  and noise, oscillator noise from the impulse sensitivity function and
  ``.noise``, the DTC's transfer and pushing, the supply pushing K and the
  filter as built). Bandwidth, phase margin, jitter, spurs, channel change and
  area come from it. Jitter and phase noise are estimates from simulated
  sensitivities and device noise, because ngspice has no periodic noise
  analysis and its devices are silent in transient.
* Extracted layout: the DTC, drawn in Magic by ``layout/dtc.tcl`` and
  extracted with capacitance only. Every bench that lists the DTC (``dtc``,
  ``model``, ``loop``) simulates that netlist, so the DTC rows, the lock rows
  and the model's rows read the drawn DTC; the other blocks are schematics.
  The drawn DTC's own configuration (``signoff/dtc.toml``) holds it to the
  kit's DRC deck, LVS and the row ``dtc_step_drawn``.
* Routed layout: the logic placed and routed by the OpenROAD flow and timed
  on its extracted layout at the slow and fast Liberty corners (bench
  ``flow``, rows ``logic_setup_slow`` to ``logic_route``).
* Logic: the RTL in Icarus around the model's plant (bench ``logic``).

Corners
-------

The locked limits hold five corners. typ is tt at 1.2 V and 27 C. slow (ss,
1.14 V, 105 C, wcs passives and bipolars) and fast (ff, 1.26 V, -40 C, bcs)
move every device to the same side. cold (ss, 1.14 V, -40 C, wcs) and hot
(ff, 1.14 V, 105 C, bcs) are the crossings where the design has least margin:
CML headroom, VBE at its highest and the divider's and DTC's speed at cold,
the tank's current and its collector junction at hot. Every bench runs at the
five corners but the loop bench, which runs at typ, slow, fast and cold, and
the logic and flow benches, which have no analog corner. The passive
crossings (ss with bcs, ff at 1.26 V and 105 C with wcs) are run outside CI
by ``make crossings`` (``doc/crossings.rst``).

How the closed loop is run
--------------------------

The whole transistor loop costs 13 to 16 s of CPU a nanosecond here, so a
single 2 us transistor run would take 7 to 9 CPU hours a corner. The loop
bench therefore uses two runs at each of its four corners (typ, slow, fast and
cold), side by side:

* The settling run has a behavioural oscillator and dividers, fitted at the
  run's own corner (tuning around the operating point, the divider's delay
  traced in the transistor run, the refbuf delay and the varactor follower's
  load on vctrl from short fit runs). refbuf, pfd, bbpd, cp, lpf and bias are
  transistors, the dtc its extracted layout, and the modulator acts through
  ``d_cosim``. It starts with fb 0.8 ns behind ref on N.f = 30.25. The
  settling test (both of the last two 32-cycle windows within 2.5 ppm and
  25 ps, tested every eight reference cycles from 1.5 us, at most 4 us) only
  decides where the judged window starts: the run goes on for a fresh window
  of at least 32 reference cycles from the first ref edge after the test has
  passed, and 16 more at a time, up to 96, while the estimate's standard
  error is over 0.5 ppm. ``freq_error_ppm`` is the least-squares slope of the
  behavioural oscillator's own phase at the window's ref edges, printed with
  its standard error (``freq_error_se_ppm``), and ``phase_error_ps`` is the
  largest |fb - ref| over the same window. The ref and fb edge counts must be
  equal over the run's second half, and the held ratio must average N.f.
* The ten-cycle run has every block on transistors (``blocks/pll.spice``).
  The tank starts from its settled swing, read from a 30 ns run of the
  oscillator alone, which also gives the tuning points that set vctrl, with
  the same solver settings as the loop. The pump stays off until fb's periods
  follow the modulator (the fb edge after the fourth div edge), and the bench
  holds vctrl at its start through 100 ohm until then. ref is then placed
  40 ps ahead of fb's next edge, the pump is enabled 1 ns after ref's first
  edge, and ten reference cycles are compared from the first ref edge at least
  30 ns later. The start in lock (within 50 ps) is judged at ref's first
  edge; the pump's enable moves fb about 15 ps later by the first compared
  edge (55 ps at typ), which the correction then takes back. The run must
  start within 20 ppm of the channel (from the
  tank's crossings over the pre-roll), drift by at most 0.2 ps a cycle with
  the pump off, count
  2P + S oscillator periods in every div cycle, and move fb toward ref, and
  vctrl and C1's node the right way, against the pre-roll's drift carried on.
  ``power_mw`` comes from this run.

Every loop deck sets ``.option xtrtol=5``, because the XSPICE elements would
otherwise force trtol to 1 and take the transistor run's step under its
5 ps limit.

The model runs the settling run's start with the operating point of that run,
and ``step_error_pct`` is the largest difference between the two phase-error
responses as a share of the initial step (row ``model_agreement``).

Drawn DTC
---------

The DTC is 113.3 by 59.4 um as drawn; signoff reads its area as 6733 um2 (``dtc.area_um2``, CI sign-off run of 7aa9198). The fifteen
thermometer units sit in a common-centroid four-by-four array inside a ring of
21 dummy units, whose top plates are the ramp and bottom plates vss, so that
they also carry 174 fF of the fixed load. The binary bits sit left of the
array, the ramp's TopMetal1 covers the array and the fixed load, and a vss
sheet of metal5 lies between it and the plate tracks. The layout changed the
schematic in these ways:

* The binary dividers were trimmed on the extracted netlist, because their
  couplings of tens of aF are of the size of the layout's strays (bit 0's g
  cap from 7.08 to 10 um, bit 1's from 4.9 to 6.09 um, bit 2's from 3.23 to
  4.05 um, bit 3's from 1.96 to 2.32 um, bit 5's p cap from 1.505 to 1.69 um
  and bit 6 from 1.475 to 1.455 um). The schematic alone, without the strays,
  therefore has the larger steps of the table below; it is kept as the LVS
  reference.
* The filter resistor is an NMOS in triode (53 kohm at typ), because Magic
  writes no rppd that LVS recognises.
* No MIM is under 1.15 um (the kit's least area) and every size is on the 5 nm
  grid; the thermometer units are 2.11 um, so their 0.2 to 0.4 % trim is gone.

Two later changes to the DTC's ramp source are in the schematic and the layout
alike. The ramp is a 1:1.75 copy of a 160 uA reference (it was a 1:14 copy of
20 uA), which cut the DTC's random jitter from 3.2 to 2.1 ps rms per edge at
typ, and the cascode gate of XMT sits at two diode drops over vss, which cut
the pushing at code 0 from 0.74 to 0.43 ps/mV at typ. The range grows by 3 to
10 % with it, and the delay of a code depends on the code before by up to
0.2 ps, which sets the largest step at slow (see the design notes and review
finding F2). The present figures at each corner are in the results below and
in the ``dtc`` bench's table.

Schematic and extracted DTC at each corner, as drawn before those two changes.
The schematic figures come from
hand runs of the ``dtc`` bench on ``blocks/dtc.spice`` (commit 6cb620b, whose
DTC schematic is that of 73c9002, ``tclsh benches/run.tcl CORNER dtc``); the
extracted figures from the CI sign-off run of commit 73c9002: range, step, INL
and wiring from the drawn DTC's configuration (``signoff/dtc.toml``), pushing
and margin from the ``dtc`` bench of ``signoff/virga.toml``. INL is the largest deviation from the least-squares line
through the 2048 delays.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic typ / slow / fast
     - Extracted typ / slow / fast
   * - Range (ps)
     - 475.5 / 579.4 / 384.3
     - 501.7 / 608.4 / 407.6
   * - Largest step (ps)
     - 1.91 / 2.39 / 1.45
     - 0.57 / 0.70 / 0.49
   * - INL after a gain fit (ps)
     - 1.28 / 1.63 / 0.96
     - 0.66 / 0.75 / 0.56
   * - Delay pushing, worst of codes 0, 1024, 2047 (ps/mV)
     - 0.699 / 0.937 / 0.499
     - 0.743 / 1.012 / 0.537
   * - Ramp margin over the comparator's trip at code 0 (V)
     - 0.164 / 0.149 / 0.162
     - 0.152 / 0.135 / 0.150
   * - Wiring capacitance on the ramp (fF)
     - 0 (no estimate is kept)
     - 40.5

The ramp's 40 fF of wiring lengthens every delay by about 5 % and the range
with it, and the pushing at code 0 with the range (1.01 ps/mV at slow, just
over the plan's 1 ps/mV budget, which no row holds). The margin of the ramp
over the comparator's trip at code 0 is 0.135 V at slow, under the 0.15 V the
plates were sized for, so the comparator can start to move while the last
plates settle there (see the review of the drawn DTC). The steps and INL of
the extracted DTC are those of the trimmed dividers.

Pump code
---------

The pump current is set by a 5-bit code, 15 uA a step at typ. The logic adds a
per-band offset to the pump register by band quarter (-1, -1, 0 and -1,
``doc/logic.rst``), so that Icp times the oscillator gain stays within the
bandwidth rows over the corners and over the temperature hold. The loop and
model benches use the band's code. The ``pfdcp`` bench measures the reference
spur and the pump current at code 16; the project rows ``pump_current_low``
and ``pump_current_high`` hold the current within 200 to 300 uA over vctrl
0.35 to 0.85 V, the range in which the model's bandwidth rows hold at typ.

Pushing figures for integrators
-------------------------------

K is the frequency pushing of the oscillator with vcobuf, presc and outbuf
attached, taken on vcobuf's output under 10 mV peak of 10 MHz ripple
(``vcobuf.k_mhz_per_v``). The output buffer's delay pushing
(``vcobuf.outbuf_pushing_ps_per_v``) and the feedback path's (the DTC's
``dtc.pushing_ps_per_mv``, the worst of codes 0, 1024 and 2047, and the
divider's, presc, cml2cmos and counter together, which the model bench
measures at its corner) do not enter the ``supply_spur`` row. The model adds
them to the supply spur of every
path (``model.supply_spur_all_dbc``, a stretch row) and to the jitter, with
100 nV per root hertz assumed on the shared rail. Their figures at each corner
are in the table of figures for integrators below, written by the same
generator from the same run as the results.

Static phase error and area
---------------------------

The static phase error before trim is ``pfdcp.static_phase_ps``, the offset of
the locked phase at the detector. The bbpd trim takes it out in the locked
loop. The area (``model.area_mm2``) is an estimate from device sizes: MOS W L
times 10, cap_cmim times 1.3, rppd times 1.5, the kit's standard cells from
their LEF, a 230 um square for the coil, and the loop filter. Of the blocks,
only the DTC is drawn, and its area as drawn stands beside the estimate in the
table of figures for integrators.

Power
-----

``loop.power_mw`` is the supply power of the analog blocks of the locked loop
at each corner, from the all-transistor run, with the logic acting through
``d_cosim``. The oscillator's own share is ``vco.power_mw``, and vcobuf's and
outbuf's are ``vcobuf.vcobuf_power_mw`` and ``vcobuf.outbuf_power_mw``; the
figures for integrators give the rest of the analog blocks as the loop's power
less those three. The logic's power comes from the routed layout, timed by the
flow at the slow and fast Liberty corners with OpenSTA's default activity
(``flow.power_slow_mw``, ``flow.power_fast_mw``). It is far over the plan's
2 mW for the logic (review finding F1). The ``power`` row (50 mW at typ) judges
the analog blocks' figure. The logic is not timed at typ, so the sum at typ is
known to stay under 50 mW only if the logic takes under 37.7 mW there; at the
fast corners the two estimates add to 55.9 mW.

Results
-------

.. results: generated by doc/tables.tcl, do not edit

Figures from the sign-off run of commit 7aa9198 (``make check`` in CI),
written by ``doc/tables.tcl``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure (each corner or sample)
     - Status
     - Source
     - Bench
   * - ``range_low``
     - at most 3.75 GHz
     - 3.695 at fast (typ 3.511, slow 3.352, fast 3.695)
     - met
     - schematic
     - vco
   * - ``range_high``
     - at least 3.9375 GHz
     - 4.018 at slow (typ 4.204, slow 4.018, fast 4.416)
     - met
     - schematic
     - vco
   * - ``band_overlap``
     - at least 1.0 MHz
     - 11.17 at slow (typ 16.75, slow 11.17, fast 23.53)
     - met
     - schematic
     - vco
   * - ``bandwidth_low``
     - at least 1.5 MHz
     - 1.707 at slow (typ 1.721, slow 1.707, fast 1.929)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``bandwidth_high``
     - at most 3.0 MHz
     - 2.691 at fast (typ 2.605, slow 2.28, fast 2.691)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 59.86 at fast (typ 61.02, slow 61.78, fast 59.86)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional``
     - at most 2.0 ps
     - 1.811 at slow (typ 1.364, slow 1.811, fast 1.035)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_integer``
     - at most 2.0 ps
     - 1.81 at slow (typ 1.324, slow 1.81, fast 1.018)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_stretch``
     - at most 1.5 ps
     - 1.811 at slow (typ 1.364, slow 1.811, fast 1.035)
     - unmet (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``reference_spur``
     - at most -40 dBc
     - -89.21 at typ (typ -89.21, slow -90.52, fast -91.15)
     - met
     - schematic
     - pfdcp
   * - ``reference_spur_mismatch``
     - at most -40 dBc
     - -87.69 at typ sample 6 (typ sample 1 -92.72, typ sample 2 -95.36, typ sample 3 -92.75, typ sample 4 -88.71, typ sample 5 -92.34, typ sample 6 -87.69)
     - met
     - schematic
     - pfdcp
   * - ``fractional_spur``
     - at most -35 dBc
     - -57.01 at slow (typ -58.49, slow -57.01, fast -59.8)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``supply_spur``
     - at most -40 dBc
     - -51.71 at slow (typ -57.07, slow -51.71, fast -55.73)
     - met
     - schematic
     - vcobuf
   * - ``supply_spur_stretch``
     - at most -50 dBc
     - -51.71 at slow (typ -57.07, slow -51.71, fast -55.73)
     - met (stretch)
     - schematic
     - vcobuf
   * - ``supply_spur_all_paths``
     - at most -40 dBc
     - -41.91 at slow (typ -42.01, slow -41.91, fast -42.74)
     - met (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``channel_change_time``
     - at most 20 us
     - 15.42 at typ (typ 15.42, slow 15.42, fast 15.42)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``channel_change_error``
     - at most 1.0 ppm
     - 0.6052 at fast (typ 0.5317, slow 0.5493, fast 0.6052)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``power``
     - at most 50 mW
     - 12.33 at typ (typ 12.33)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``dtc_range``
     - at least 320 ps
     - 447.6 at fast (typ 534.1, slow 628.7, fast 447.6)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step``
     - at most 1.0 ps
     - 0.9657 at slow (typ 0.5083, slow 0.9657, fast 0.515)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step_mismatch``
     - at most 1.0 ps
     - 1.068 at typ sample 6 (typ sample 1 0.5447, typ sample 2 0.5641, typ sample 3 0.7292, typ sample 4 0.6339, typ sample 5 0.9543, typ sample 6 1.068)
     - unmet, open: 1.07 ps at typ sample 6 against 1.0 ps on the extracted DTC with the 160 uA reference and the cascode gate (0.55 to 1.07 ps over six samples, hand run of the dtc bench; 1.38 ps at sample 5 in the CI run of 73c9002); the largest steps sit at thermometer boundaries (768, 1024, 1280), where a two-unit group replaces XCu7 and the binary bits, not at bit 0 (1.4 to 2.2 LSB), and the cascode gate's code-to-code memory adds about 0.4 ps at 768; recorded so far: the binary dividers trimmed on the extracted layout, and the analysis of bit 0 (no change); no attempt on the array's boundaries yet
     - extracted layout
     - dtc
   * - ``lock_typical``
     - at most 5.0 ppm
     - 1.821 at typ (typ 1.821)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_typical_phase``
     - at most 50 ps
     - 16.13 at typ (typ 16.13)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock``
     - at most 5.0 ppm
     - 2.371 at fast (typ 1.821, slow 1.524, fast 2.371)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_phase``
     - at most 50 ps
     - 20.71 at slow (typ 16.13, slow 20.71, fast 11.9)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``model_agreement``
     - at most 20 %
     - 14.35 at typ (typ 14.35, slow 13.9, fast 14)
     - met
     - model against schematic, DTC extracted layout
     - loop
   * - ``static_phase_error``
     - reported
     - -9.17 at slow (typ -7.969, slow -9.17, fast -6.027)
     - reported
     - schematic
     - pfdcp
   * - ``area``
     - reported
     - 0.1837 at typ (typ 0.1837, slow 0.1837, fast 0.1837)
     - reported
     - model, DTC from its extracted layout
     - model
   * - ``logic_bench``
     - at most 0
     - 0 at typ (typ 0)
     - met
     - logic
     - logic
   * - ``logic_reset``
     - at most 0
     - 0 at typ (typ 0)
     - met
     - logic
     - logic
   * - ``logic_setup_slow``
     - at least 0 ns
     - 0.3671 at typ (typ 0.3671)
     - met
     - routed layout
     - flow
   * - ``logic_hold_slow``
     - at least 0 ns
     - 0.2731 at typ (typ 0.2731)
     - met
     - routed layout
     - flow
   * - ``logic_setup_fast``
     - at least 0 ns
     - 1.017 at typ (typ 1.017)
     - met
     - routed layout
     - flow
   * - ``logic_hold_fast``
     - at least 0 ns
     - 0.0913 at typ (typ 0.0913)
     - met
     - routed layout
     - flow
   * - ``logic_route``
     - at most 0
     - 0 at typ (typ 0)
     - met
     - routed layout
     - flow
   * - ``temperature_hold_vctrl_low``
     - at least 0.35 V
     - 0.4702 at typ (typ 0.4702, slow 0.5072, fast 0.6034)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_vctrl_high``
     - at most 0.85 V
     - 0.7202 at typ (typ 0.7202, slow 0.5214, fast 0.6507)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_bandwidth_low``
     - at least 1.5 MHz
     - 1.506 at typ (typ 1.506, slow 1.865, fast 1.579)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_bandwidth_high``
     - at most 3.0 MHz
     - 2.694 at typ (typ 2.694, slow 2.643, fast 2.257)
     - met
     - model on schematic tuning
     - temphold
   * - ``dtc_step_drawn``
     - at most 1.0 ps
     - 0.9657 at slow (typ 0.5083, slow 0.9657, fast 0.515)
     - met
     - extracted layout
     - dtc

CPU time of each bench run in that sign-off run, from the shell's
account of its children (one core):

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - CPU (s)
   * - dtc
     - fast
     - 242
   * - dtc
     - slow
     - 219
   * - dtc
     - typ
     - 232
   * - dtc
     - typ_sample_1
     - 229
   * - dtc
     - typ_sample_2
     - 233
   * - dtc
     - typ_sample_3
     - 234
   * - dtc
     - typ_sample_4
     - 239
   * - dtc
     - typ_sample_5
     - 242
   * - dtc
     - typ_sample_6
     - 241
   * - flow
     - typ
     - 2792
   * - logic
     - typ
     - 116
   * - loop
     - fast
     - 4645
   * - loop
     - slow
     - 3315
   * - loop
     - typ
     - 3196
   * - model
     - fast
     - 518
   * - model
     - slow
     - 444
   * - model
     - typ
     - 425
   * - pfdcp
     - fast
     - 79
   * - pfdcp
     - slow
     - 88
   * - pfdcp
     - typ
     - 70
   * - pfdcp
     - typ_sample_1
     - 69
   * - pfdcp
     - typ_sample_2
     - 86
   * - pfdcp
     - typ_sample_3
     - 62
   * - pfdcp
     - typ_sample_4
     - 82
   * - pfdcp
     - typ_sample_5
     - 64
   * - pfdcp
     - typ_sample_6
     - 82
   * - temphold
     - fast
     - 184
   * - temphold
     - slow
     - 174
   * - temphold
     - typ
     - 215
   * - vco
     - fast
     - 311
   * - vco
     - slow
     - 249
   * - vco
     - typ
     - 224
   * - vcobuf
     - fast
     - 178
   * - vcobuf
     - slow
     - 139
   * - vcobuf
     - typ
     - 137
   * - logic (fault band_search_half_target)
     - typ
     - 82
   * - dtc (fault dtc_unit_grounded)
     - fast
     - 281
   * - dtc (fault dtc_unit_grounded)
     - slow
     - 250
   * - dtc (fault dtc_unit_grounded)
     - typ
     - 265
   * - model (fault pump_mirror_half)
     - fast
     - 557
   * - model (fault pump_mirror_half)
     - slow
     - 489
   * - model (fault pump_mirror_half)
     - typ
     - 472
   * - dtc (drawn)
     - fast
     - 167
   * - dtc (drawn)
     - slow
     - 154
   * - dtc (drawn)
     - typ
     - 162
   * - all
     -
     - 22934 (382.2 min)

Figures for integrators at each corner, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - typ
     - slow
     - fast
     - Source
     - Bench
   * - Oscillator frequency pushing K, on vcobuf's output
     - MHz/V
     - 2.802
     - 5.197
     - 3.27
     - schematic
     - vcobuf
   * - Oscillator frequency pushing K, as the model takes it
     - MHz/V
     - 1.844
     - 1.825
     - 2.452
     - schematic
     - model
   * - Output buffer delay pushing
     - ps/V
     - 10.29
     - 9.74
     - 8.898
     - schematic
     - vcobuf
   * - Feedback path delay pushing (DTC, worst of codes 0, 1024, 2047)
     - ps/mV
     - 0.4268
     - 0.603
     - 0.3128
     - extracted layout
     - dtc
   * - Static phase error before trim
     - ps
     - -7.969
     - -9.17
     - -6.027
     - schematic
     - pfdcp
   * - Pump current at the band's code
     - uA
     - 247.4
     - 216
     - 285.6
     - schematic
     - model
   * - Power, whole locked loop (analog)
     - mW
     - 12.33
     - 10.3
     - 14.88
     - schematic, DTC extracted layout
     - loop
   * - Power, oscillator
     - mW
     - 2.769
     - 2.52
     - 3.097
     - schematic
     - vco
   * - Power, vcobuf
     - mW
     - 1.775
     - 1.455
     - 2.135
     - schematic
     - vcobuf
   * - Power, outbuf
     - mW
     - 2.794
     - 2.242
     - 3.353
     - schematic
     - vcobuf
   * - Power, other analog blocks (loop less the three above)
     - mW
     - 4.995
     - 4.084
     - 6.296
     - schematic, DTC extracted layout
     - loop, vco, vcobuf
   * - Active area estimate from device sizes
     - mm2
     - 0.1837
     - 0.1837
     - 0.1837
     - model
     - model
   * - DTC as drawn (signoff's area)
     - um2
     - 6733
     - 6733
     - 6733
     - extracted layout
     - dtc
   * - Power, logic, at the Liberty corners (default activity)
     - mW
     - -
     - 26.33
     - 40.97
     - routed layout
     - flow
   * - Logic: cells, and their area
     - count, um2
     - 8654, 1.301e+05
     - -
     - -
     - routed layout
     - flow
   * - Logic: die area
     - um2
     - 3.485e+05
     - -
     - -
     - routed layout
     - flow

Every figure that each bench printed at the three corners in the same run.

``dtc``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``delay0_ps``
     - 1228.9
     - 1527.9
     - 955.59
   * - ``delay_max_ps``
     - 1762.9
     - 2156.8
     - 1403.2
   * - ``inl_ps``
     - 0.52618
     - 1.0484
     - 0.54279
   * - ``load_shift_ps``
     - 9.4733
     - 12.39
     - 7.3139
   * - ``pushing_ps_per_mv``
     - 0.42678
     - 0.60303
     - 0.31276
   * - ``ramp_margin_v``
     - 0.16374
     - 0.1427
     - 0.16534
   * - ``ramp_wiring_ff``
     - 41.598
     - 41.598
     - 41.598
   * - ``range_ps``
     - 534.11
     - 628.72
     - 447.57
   * - ``step_max_ps``
     - 0.50826
     - 0.96569
     - 0.51498
   * - ``step_mean_ps``
     - 0.26092
     - 0.30714
     - 0.21865

``flow``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``cell_area_um2``
     - 130090.0
     - -
     - -
   * - ``cells``
     - 8654
     - -
     - -
   * - ``core_area_um2``
     - 306230.0
     - -
     - -
   * - ``die_area_um2``
     - 348510.0
     - -
     - -
   * - ``flow_cores``
     - 2
     - -
     - -
   * - ``flow_cpu_s``
     - 2792.3
     - -
     - -
   * - ``flow_wall_s``
     - 2246.4
     - -
     - -
   * - ``hold_slack_fast_ns``
     - 0.0913
     - -
     - -
   * - ``hold_slack_slow_ns``
     - 0.2731
     - -
     - -
   * - ``power_fast_mw``
     - 40.974
     - -
     - -
   * - ``power_slow_mw``
     - 26.326
     - -
     - -
   * - ``registers``
     - 971
     - -
     - -
   * - ``route_violations``
     - 0
     - -
     - -
   * - ``setup_slack_fast_ns``
     - 1.0167
     - -
     - -
   * - ``setup_slack_slow_ns``
     - 0.3671
     - -
     - -
   * - ``utilisation_pct``
     - 42.5
     - -
     - -

``logic``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``cases``
     - 16
     - -
     - -
   * - ``cpu_s``
     - 114.9
     - -
     - -
   * - ``failures``
     - 0
     - -
     - -
   * - ``reset_unknown``
     - 0
     - -
     - -

``loop``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``band``
     - 14
     - 22
     - 4
   * - ``bridge_delay_ps``
     - 117.3
     - 161.3
     - 83.402
   * - ``c1_move_mv``
     - 4.6384
     - 4.5489
     - 4.9842
   * - ``correction_ps``
     - 53.401
     - 50.626
     - 52.5
   * - ``count_errors``
     - 0
     - 0
     - 0
   * - ``cpu_fit_s``
     - 17.5
     - 19.26
     - 18.69
   * - ``cpu_settle_s``
     - 1406.7
     - 1703.7
     - 1310
   * - ``cpu_transistors_s``
     - 1627.4
     - 1421.7
     - 3166.3
   * - ``divider_delay_ps``
     - 476.61
     - 379.61
     - 358.75
   * - ``drift_ps_per_cycle``
     - 2.7542
     - 3.1712
     - 1.5357
   * - ``freq_error_before_ppm``
     - -1.8206
     - -1.5242
     - -2.3711
   * - ``freq_error_ppm``
     - 1.8206
     - 1.5242
     - 2.3711
   * - ``freq_error_signed_ppm``
     - -0.45191
     - -0.96208
     - 1.2765
   * - ``g_codes``
     - 1013.6
     - 860.86
     - 1209.3
   * - ``icp_a``
     - 0.00021936
     - 0.00022889
     - 0.00023475
   * - ``kvco_hz_per_v``
     - 87732000.0
     - 80938000.0
     - 96936000.0
   * - ``output_error_ppm``
     - -1.4892
     - -2.6858
     - -1.0052
   * - ``output_hz``
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
   * - ``phase_error_ps``
     - 16.126
     - 20.707
     - 11.897
   * - ``phase_error_signed_ps``
     - -15.914
     - -20.212
     - -11.437
   * - ``power_mw``
     - 12.333
     - 10.3
     - 14.881
   * - ``refbuf_delay_ps``
     - 171.38
     - 228.58
     - 132.27
   * - ``settle_end_us``
     - 2.332
     - 2.78
     - 1.948
   * - ``settle_points``
     - 81247
     - 92261
     - 69491
   * - ``step_error_pct``
     - 14.35
     - 13.9
     - 14
   * - ``varactor_ff``
     - 22.997
     - 23.55
     - 22.828
   * - ``vctrl_move_mv``
     - 47.169
     - 68.341
     - 31.444
   * - ``vctrl_v``
     - 0.59026
     - 0.63007
     - 0.56105

``model``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``area_mm2``
     - 0.18371
     - 0.18371
     - 0.18371
   * - ``bw_max_mhz``
     - 2.6053
     - 2.2796
     - 2.691
   * - ``bw_min_mhz``
     - 1.7207
     - 1.7074
     - 1.9285
   * - ``c1_pf``
     - 35.986
     - 39.588
     - 32.388
   * - ``c2_pf``
     - 1.9156
     - 2.106
     - 1.7309
   * - ``cpu_s``
     - 424.6
     - 443.87
     - 517.86
   * - ``dtc_comparator_jitter_fs``
     - 1060.1
     - 1543.7
     - 744.07
   * - ``dtc_inl_ps``
     - 0.14243
     - 0.3109
     - 0.1923
   * - ``dtc_jitter_fs``
     - 2097.1
     - 2730.5
     - 1623.9
   * - ``dtc_pushing_ps_per_mv``
     - 0.44212
     - 0.61009
     - 0.30754
   * - ``dtc_step_ps``
     - 0.26086
     - 0.30706
     - 0.21861
   * - ``feedback_delay_ps``
     - 1219.6
     - 1516
     - 948.34
   * - ``frac_spur_dbc``
     - -58.494
     - -57.011
     - -59.802
   * - ``icp_step_ua``
     - 14.263
     - 12.496
     - 16.407
   * - ``icp_ua``
     - 247.41
     - 216.02
     - 285.58
   * - ``jitter_frac_ps``
     - 1.3641
     - 1.8106
     - 1.0348
   * - ``jitter_int_ps``
     - 1.3237
     - 1.8105
     - 1.0178
   * - ``kpush_mhz_per_v``
     - 1.8437
     - 1.825
     - 2.4515
   * - ``kvco_max_mhz_per_v``
     - 105.98
     - 91.312
     - 129.99
   * - ``kvco_min_mhz_per_v``
     - 83.677
     - 71.857
     - 96.088
   * - ``l1mhz_dbc``
     - -113.04
     - -111.14
     - -114.91
   * - ``lock_error_ppm``
     - 0.53166
     - 0.54925
     - 0.60523
   * - ``lock_time_us``
     - 15.424
     - 15.424
     - 15.424
   * - ``outbuf_pushing_ps_per_v``
     - 10.299
     - 9.5727
     - 9.0147
   * - ``pm_min_deg``
     - 61.015
     - 61.78
     - 59.863
   * - ``r1_kohm``
     - 12.001
     - 13.402
     - 10.704
   * - ``refbuf_delay_ps``
     - 170.75
     - 227.63
     - 131.63
   * - ``supply_spur_all_dbc``
     - -42.01
     - -41.906
     - -42.739
   * - ``tail_2f0_l1mhz_dbc``
     - -118.71
     - -117.32
     - -119.97
   * - ``tail_l1mhz_dbc``
     - -118.67
     - -121.39
     - -118.79
   * - ``tail_push_mhz_per_ma``
     - 2.769
     - 2.3102
     - 2.4977

``pfdcp``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``dummy_excursion_mv``
     - 172.07
     - 202.41
     - 193.1
   * - ``icp_dn_ua``
     - 247.96
     - 216.62
     - 285.98
   * - ``icp_mismatch_pct``
     - 0.47904
     - 0.55768
     - 0.39792
   * - ``icp_up_ua``
     - 246.89
     - 215.43
     - 285.23
   * - ``kvco_mhz_per_v``
     - 97.9
     - 85.925
     - 105.23
   * - ``mismatch_035_pct``
     - 0.58589
     - 0.13746
     - 1.6999
   * - ``mismatch_085_pct``
     - 0.01917
     - 0.31515
     - 0.74919
   * - ``ref_spur_dbc``
     - -89.213
     - -90.518
     - -91.154
   * - ``reset_pulse_ps``
     - 174.82
     - 228.89
     - 134.15
   * - ``static_phase_ps``
     - -7.9685
     - -9.1703
     - -6.0265

``temphold``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``bw_max_mhz``
     - 2.6939
     - 2.6428
     - 2.2567
   * - ``bw_min_mhz``
     - 1.5065
     - 1.8649
     - 1.5795
   * - ``drift_mhz_max``
     - 6.3041
     - 0.61382
     - 5.0451
   * - ``vctrl_max_v``
     - 0.72018
     - 0.52136
     - 0.65068
   * - ``vctrl_min_v``
     - 0.47021
     - 0.50718
     - 0.60341

``vco``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``ct_min_v``
     - 0.76394
     - 0.75214
     - 0.76312
   * - ``ct_v``
     - 0.81909
     - 0.79971
     - 0.82946
   * - ``f_high_ghz``
     - 4.2042
     - 4.018
     - 4.4155
   * - ``f_low_ghz``
     - 3.5107
     - 3.3521
     - 3.6947
   * - ``kvco_max_mhz_per_v``
     - 100.72
     - 89.391
     - 110.06
   * - ``kvco_min_mhz_per_v``
     - 60.066
     - 54.116
     - 64.43
   * - ``overlap_min_mhz``
     - 16.748
     - 11.172
     - 23.53
   * - ``power_mw``
     - 2.7688
     - 2.5198
     - 3.0972
   * - ``startup_ns``
     - 5.9187
     - 20.511
     - 3.4545
   * - ``step_max_mhz``
     - 26.779
     - 25.878
     - 27.536
   * - ``vbc_max_v``
     - 0.42374
     - 0.32808
     - 0.52043

``vcobuf``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``k_mhz_per_v``
     - 2.8019
     - 5.1967
     - 3.2698
   * - ``osc_frequency_ghz``
     - 3.8512
     - 3.8516
     - 3.8497
   * - ``outbuf_duty_pct``
     - 49.829
     - 52.8
     - 49.751
   * - ``outbuf_power_mw``
     - 2.7937
     - 2.2416
     - 3.3529
   * - ``outbuf_pushing_ps_per_v``
     - 10.288
     - 9.7399
     - 8.8985
   * - ``supply_spur_dbc``
     - -57.072
     - -51.706
     - -55.73
   * - ``vcobuf_power_mw``
     - 1.7753
     - 1.4549
     - 2.1351
   * - ``vcobuf_swing_v``
     - 0.38442
     - 0.30964
     - 0.43124

.. results: end
