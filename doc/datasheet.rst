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
finding F2). The keepers of the binary dividers take their gates from div, so
that each divider node has a DC path while div is low; with their gates on vdd
the nodes had none at ss and -40 C and the DTC no operating point. The bench
applies each code 2.5 ns after div, after the longest trip at cold (2.25 ns).
The present figures at each corner are in the results below and in the
``dtc`` bench's table.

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

Figures from the sign-off run of commit 2ca98d8 (``make check`` in CI),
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
     - 3.697 at hot (typ 3.511, slow 3.352, fast 3.695, cold 3.349, hot 3.697)
     - met
     - schematic
     - vco
   * - ``range_high``
     - at least 3.9375 GHz
     - 4.018 at slow (typ 4.204, slow 4.018, fast 4.415, cold 4.025, hot 4.406)
     - met
     - schematic
     - vco
   * - ``band_overlap``
     - at least 1.0 MHz
     - 11.17 at slow (typ 16.75, slow 11.17, fast 23.53, cold 16.84, hot 16.42)
     - met
     - schematic
     - vco
   * - ``bandwidth_low``
     - at least 1.5 MHz
     - 1.613 at slow (typ 1.83, slow 1.613, fast 2.184, cold 2.267, hot 1.719)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``bandwidth_high``
     - at most 3.0 MHz
     - 2.94 at cold (typ 2.454, slow 1.95, fast 2.879, cold 2.94, hot 1.988)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 59.12 at hot (typ 61.32, slow 61.96, fast 60.65, cold 60.27, hot 59.12)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional``
     - at most 2.0 ps
     - 2.814 at hot (typ 1.355, slow 1.776, fast 1.038, cold 1.606, hot 2.814)
     - unmet, open: 2.81 ps at hot against 2.0 ps (model bench at hot, extracted DTC, CI run of 89f551c): the DTC's random jitter is 4.3 ps rms per edge there against 2.1 ps at typ, and sets the integrated jitter; met at typ, slow, fast and cold (1.61 ps at cold); the DTC's noise redesign is the route, with no attempt at hot yet
     - model, DTC from its extracted layout
     - model
   * - ``jitter_integer``
     - at most 2.0 ps
     - 2.802 at hot (typ 1.314, slow 1.773, fast 1.026, cold 1.598, hot 2.802)
     - unmet, open: 2.80 ps at hot against 2.0 ps, as jitter_fractional (model bench at hot, CI run of 89f551c); no attempt at hot yet
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_stretch``
     - at most 1.5 ps
     - 2.814 at hot (typ 1.355, slow 1.776, fast 1.038, cold 1.606, hot 2.814)
     - unmet (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``reference_spur``
     - at most -40 dBc
     - -89.22 at typ (typ -89.22, slow -90.52, fast -91.15, cold -94.75, hot -89.43)
     - met
     - schematic
     - pfdcp
   * - ``reference_spur_mismatch``
     - at most -40 dBc
     - -87.69 at typ sample 6 (typ sample 1 -92.7, typ sample 2 -95.36, typ sample 3 -92.75, typ sample 4 -88.71, typ sample 5 -92.34, typ sample 6 -87.69)
     - met; no figure at slow, fast, cold, hot
     - schematic
     - pfdcp
   * - ``fractional_spur``
     - at most -35 dBc
     - -46.09 at hot (typ -58.57, slow -57.58, fast -60.27, cold -50.39, hot -46.09)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``supply_spur``
     - at most -40 dBc
     - -51.65 at slow (typ -57.04, slow -51.65, fast -55.71, cold -56.77, hot -54.28)
     - met
     - schematic
     - vcobuf
   * - ``supply_spur_stretch``
     - at most -50 dBc
     - -51.65 at slow (typ -57.04, slow -51.65, fast -55.71, cold -56.77, hot -54.28)
     - met (stretch)
     - schematic
     - vcobuf
   * - ``supply_spur_all_paths``
     - at most -40 dBc
     - -30.52 at cold (typ -36.49, slow -37, fast -36.35, cold -30.52, hot -38.54)
     - unmet (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``channel_change_time``
     - at most 20 us
     - 15.42 at typ (typ 15.42, slow 15.42, fast 15.42, cold 15.42, hot 15.42)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``channel_change_error``
     - at most 1.0 ppm
     - 1.729 at hot (typ 0.6449, slow 0.4699, fast 0.4333, cold 0.9384, hot 1.729)
     - unmet, open: 1.73 ppm at hot against 1.0 ppm (model bench at hot, CI run of 89f551c, the pump table by band quarter -1, -1, 0, -1); 1.60 ppm with the earlier table; 0.94 ppm at cold; the lock flag rises before the loop has settled at hot's 1.72 MHz least bandwidth and with the DTC's jitter there; no attempt at hot yet
     - model, DTC from its extracted layout
     - model
   * - ``power``
     - at most 50 mW
     - 13.32 at typ (typ 13.32)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``dtc_range``
     - at least 320 ps
     - 443 at hot (typ 534.3, slow 628.8, fast 447.7, cold 596.7, hot 443)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step``
     - at most 1.0 ps
     - 1.064 at slow (typ 0.923, slow 1.064, fast 0.5124, cold 0.7389, hot 0.541)
     - unmet, open: 1.064 ps at slow against 1.0 ps on the extracted DTC (dtc bench, signoff sim at slow): the bench now applies each code 2.5 ns after div, after the longest trip at cold (2.25 ns), and a code's delay depends on the code before, so the largest step moved from 0.869 ps at 767 to 768 (code at 2.2 ns) to codes 1952 and 2016; attempts recorded in the design notes: the binary dividers trimmed on the extracted layout, XC5p cut to 1.665 um (1.069 ps, at 767 to 768); the cascode gate's memory and the array's boundaries are the DTC redesign's work
     - extracted layout
     - dtc
   * - ``dtc_step_mismatch``
     - at most 1.0 ps
     - 1.229 at typ sample 6 (typ sample 1 0.7182, typ sample 2 0.5526, typ sample 3 0.7251, typ sample 4 0.6055, typ sample 5 0.8151, typ sample 6 1.229)
     - unmet, open: 1.229 ps at typ sample 6 against 1.0 ps on the extracted DTC (0.553 to 1.229 ps over six samples, dtc bench with the keepers gated by div and the code at 2.5 ns); the largest step sits at the boundary 767 to 768, where a two-unit group replaces XCu7 and the binary bits; attempts recorded: the binary dividers trimmed, the analysis of bit 0, XC5p cut to 1.665 um; the true thermometer and the stiffer cascode gate are the DTC redesign's work; no figure at slow, fast, cold, hot
     - extracted layout
     - dtc
   * - ``lock_typical``
     - at most 5.0 ppm
     - 0.6701 at typ (typ 0.6701)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_typical_phase``
     - at most 50 ps
     - 12.34 at typ (typ 12.34)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock``
     - at most 5.0 ppm
     - 0.7271 at fast (typ 0.6701, slow 0.6236, fast 0.7271, cold 0.6527)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_phase``
     - at most 50 ps
     - 19.93 at slow (typ 12.34, slow 19.93, fast 14.87, cold 16.39)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``model_agreement``
     - at most 20 %
     - 16.36 at cold (typ 14.26, slow 14.96, fast 12.93, cold 16.36)
     - met
     - model against schematic, DTC extracted layout
     - loop
   * - ``static_phase_error``
     - reported
     - -9.17 at slow (typ -7.969, slow -9.17, fast -6.027, cold -5.759, hot -8.791)
     - reported
     - schematic
     - pfdcp
   * - ``area``
     - reported
     - 0.1838 at typ (typ 0.1838, slow 0.1838, fast 0.1838, cold 0.1838, hot 0.1838)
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
     - 0.2274 at typ (typ 0.2274)
     - met
     - routed layout
     - flow
   * - ``logic_hold_slow``
     - at least 0 ns
     - 0.2359 at typ (typ 0.2359)
     - met
     - routed layout
     - flow
   * - ``logic_setup_fast``
     - at least 0 ns
     - 0.9036 at typ (typ 0.9036)
     - met
     - routed layout
     - flow
   * - ``logic_hold_fast``
     - at least 0 ns
     - 0.0854 at typ (typ 0.0854)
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
     - 0.4702 at typ (typ 0.4702, slow 0.5072, fast 0.6034, cold 0.5072, hot 0.5803)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_vctrl_high``
     - at most 0.85 V
     - 0.7202 at typ (typ 0.7202, slow 0.5214, fast 0.6507, cold 0.5214, hot 0.6301)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_bandwidth_low``
     - at least 1.5 MHz
     - 1.597 at typ (typ 1.597, slow 1.662, fast 1.773, cold 1.662, hot 1.752)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_bandwidth_high``
     - at most 3.0 MHz
     - 2.537 at typ (typ 2.537, slow 2.25, fast 2.403, cold 2.25, hot 2.386)
     - met
     - model on schematic tuning
     - temphold
   * - ``pump_current_low``
     - at least 200 uA
     - 203.2 at cold (typ 232, slow 206.1, fast 262.6, cold 203.2, hot 260.3)
     - met
     - schematic
     - pfdcp
   * - ``pump_current_high``
     - at most 300 uA
     - 291.7 at fast (typ 251, slow 218.6, fast 291.7, cold 214.5, hot 280.7)
     - met
     - schematic
     - pfdcp
   * - ``dtc_step_drawn``
     - at most 1.0 ps
     - 1.064 at slow (typ 0.923, slow 1.064, fast 0.5124, cold 0.7389, hot 0.541)
     - unmet, open: 1.064 ps at slow against 1.0 ps, the same extracted DTC and bench as dtc_step (signoff run of signoff/dtc.toml)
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
     - cold
     - 185
   * - dtc
     - fast
     - 184
   * - dtc
     - hot
     - 166
   * - dtc
     - slow
     - 168
   * - dtc
     - typ
     - 172
   * - dtc
     - typ_sample_1
     - 178
   * - dtc
     - typ_sample_2
     - 179
   * - dtc
     - typ_sample_3
     - 166
   * - dtc
     - typ_sample_4
     - 166
   * - dtc
     - typ_sample_5
     - 168
   * - dtc
     - typ_sample_6
     - 167
   * - flow
     - typ
     - 1496
   * - logic
     - typ
     - 78
   * - loop
     - cold
     - 1537
   * - loop
     - fast
     - 1667
   * - loop
     - slow
     - 1412
   * - loop
     - typ
     - 1500
   * - model
     - cold
     - 489
   * - model
     - fast
     - 521
   * - model
     - hot
     - 457
   * - model
     - slow
     - 479
   * - model
     - typ
     - 432
   * - pfdcp
     - cold
     - 51
   * - pfdcp
     - fast
     - 55
   * - pfdcp
     - hot
     - 48
   * - pfdcp
     - slow
     - 70
   * - pfdcp
     - typ
     - 59
   * - pfdcp
     - typ_sample_1
     - 50
   * - pfdcp
     - typ_sample_2
     - 70
   * - pfdcp
     - typ_sample_3
     - 56
   * - pfdcp
     - typ_sample_4
     - 73
   * - pfdcp
     - typ_sample_5
     - 57
   * - pfdcp
     - typ_sample_6
     - 58
   * - temphold
     - cold
     - 113
   * - temphold
     - fast
     - 116
   * - temphold
     - hot
     - 121
   * - temphold
     - slow
     - 113
   * - temphold
     - typ
     - 136
   * - vco
     - cold
     - 191
   * - vco
     - fast
     - 229
   * - vco
     - hot
     - 197
   * - vco
     - slow
     - 180
   * - vco
     - typ
     - 152
   * - vcobuf
     - cold
     - 106
   * - vcobuf
     - fast
     - 121
   * - vcobuf
     - hot
     - 98
   * - vcobuf
     - slow
     - 98
   * - vcobuf
     - typ
     - 95
   * - logic (fault band_search_half_target)
     - typ
     - 43
   * - dtc (fault dtc_unit_grounded)
     - fast
     - 155
   * - dtc (fault dtc_unit_grounded)
     - hot
     - 164
   * - dtc (fault dtc_unit_grounded)
     - slow
     - 149
   * - dtc (fault dtc_unit_grounded)
     - typ
     - 152
   * - pfdcp (fault pump_mirror_half)
     - cold
     - 65
   * - pfdcp (fault pump_mirror_half)
     - fast
     - 53
   * - pfdcp (fault pump_mirror_half)
     - hot
     - 54
   * - pfdcp (fault pump_mirror_half)
     - slow
     - 47
   * - pfdcp (fault pump_mirror_half)
     - typ
     - 42
   * - dtc (drawn)
     - cold
     - 126
   * - dtc (drawn)
     - fast
     - 123
   * - dtc (drawn)
     - hot
     - 112
   * - dtc (drawn)
     - slow
     - 121
   * - dtc (drawn)
     - typ
     - 122
   * - all
     -
     - 16210 (270.2 min)

Figures for integrators at each corner, from the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - typ
     - slow
     - fast
     - cold
     - hot
     - Source
     - Bench
   * - Oscillator frequency pushing K, on vcobuf's output
     - MHz/V
     - 2.813
     - 5.228
     - 3.279
     - 2.902
     - 3.862
     - schematic
     - vcobuf
   * - Oscillator frequency pushing K, as the model takes it
     - MHz/V
     - 1.845
     - 1.778
     - 2.434
     - 2.251
     - 3.111
     - schematic
     - model
   * - Output buffer delay pushing
     - ps/V
     - 10.28
     - 9.764
     - 8.847
     - 16.71
     - 9.065
     - schematic
     - vcobuf
   * - Feedback path delay pushing (DTC, worst of codes 0, 1024, 2047)
     - ps/mV
     - 0.4137
     - 0.5751
     - 0.3042
     - 0.9134
     - 0.3072
     - extracted layout
     - dtc
   * - Feedback path delay pushing (divider: presc, cml2cmos and counter)
     - ps/mV
     - -0.6561
     - -0.9095
     - -0.4468
     - -1.226
     - -0.5122
     - schematic
     - model
   * - Static phase error before trim
     - ps
     - -7.969
     - -9.17
     - -6.027
     - -5.759
     - -8.791
     - schematic
     - pfdcp
   * - Pump current at the band's code
     - uA
     - 247.4
     - 216
     - 285.6
     - 212
     - 276.3
     - schematic
     - model
   * - Power, whole locked loop (analog)
     - mW
     - 13.32
     - 10.96
     - 16.21
     - 10.15
     - -
     - schematic, DTC extracted layout
     - loop
   * - Power, oscillator
     - mW
     - 2.769
     - 2.52
     - 3.097
     - 2.028
     - 3.258
     - schematic
     - vco
   * - Power, vcobuf
     - mW
     - 1.775
     - 1.455
     - 2.135
     - 1.384
     - 1.856
     - schematic
     - vcobuf
   * - Power, outbuf
     - mW
     - 2.794
     - 2.242
     - 3.353
     - 2.214
     - 2.89
     - schematic
     - vcobuf
   * - Power, other analog blocks (loop less the three above)
     - mW
     - 5.984
     - 4.744
     - 7.628
     - 4.52
     - -
     - schematic, DTC extracted layout
     - loop, vco, vcobuf
   * - Active area estimate from device sizes
     - mm2
     - 0.1838
     - 0.1838
     - 0.1838
     - 0.1838
     - 0.1838
     - model
     - model
   * - DTC as drawn (signoff's area)
     - um2
     - 6733
     - 6733
     - 6733
     - 6733
     - 6733
     - extracted layout
     - dtc
   * - Power, logic, at the Liberty corners (default activity)
     - mW
     - -
     - 13.45
     - 20.9
     - -
     - -
     - routed layout
     - flow
   * - Logic: cells, and their area
     - count, um2
     - 8539, 1.294e+05
     - -
     - -
     - -
     - -
     - routed layout
     - flow
   * - Logic: die area
     - um2
     - 3.371e+05
     - -
     - -
     - -
     - -
     - routed layout
     - flow

Every figure that each bench printed at each corner in the same run (- where the bench did not run there).

``dtc``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``delay0_ps``
     - 1222.1
     - 1517.1
     - 951.44
     - 1651.5
     - 931.53
   * - ``delay_max_ps``
     - 1756.2
     - 2146
     - 1399
     - 2248.2
     - 1374.7
   * - ``inl_ps``
     - 0.78484
     - 0.91037
     - 0.49696
     - 0.89455
     - 0.79627
   * - ``load_shift_ps``
     - 9.3468
     - 12.367
     - 7.2312
     - 10.292
     - 9.4276
   * - ``pushing_ps_per_mv``
     - 0.41369
     - 0.57509
     - 0.30422
     - 0.91342
     - 0.30722
   * - ``ramp_margin_v``
     - 0.15453
     - 0.13163
     - 0.15782
     - 0.21155
     - 0.068921
   * - ``ramp_wiring_ff``
     - 41.629
     - 41.629
     - 41.629
     - 41.629
     - 41.629
   * - ``range_ps``
     - 534.33
     - 628.79
     - 447.74
     - 596.7
     - 443.02
   * - ``step_max_ps``
     - 0.923
     - 1.0636
     - 0.51242
     - 0.73893
     - 0.54099
   * - ``step_mean_ps``
     - 0.26103
     - 0.30718
     - 0.21873
     - 0.2915
     - 0.21643

``flow``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``cell_area_um2``
     - 129390.0
     - -
     - -
     - -
     - -
   * - ``cells``
     - 8539
     - -
     - -
     - -
     - -
   * - ``core_area_um2``
     - 294750.0
     - -
     - -
     - -
     - -
   * - ``die_area_um2``
     - 337130.0
     - -
     - -
     - -
     - -
   * - ``flow_cores``
     - 2
     - -
     - -
     - -
     - -
   * - ``flow_cpu_s``
     - 1495.5
     - -
     - -
     - -
     - -
   * - ``flow_wall_s``
     - 1056.7
     - -
     - -
     - -
     - -
   * - ``hold_slack_fast_ns``
     - 0.0854
     - -
     - -
     - -
     - -
   * - ``hold_slack_slow_ns``
     - 0.2359
     - -
     - -
     - -
     - -
   * - ``power_fast_mw``
     - 20.895
     - -
     - -
     - -
     - -
   * - ``power_slow_mw``
     - 13.448
     - -
     - -
     - -
     - -
   * - ``registers``
     - 971
     - -
     - -
     - -
     - -
   * - ``route_violations``
     - 0
     - -
     - -
     - -
     - -
   * - ``setup_slack_fast_ns``
     - 0.9036
     - -
     - -
     - -
     - -
   * - ``setup_slack_slow_ns``
     - 0.2274
     - -
     - -
     - -
     - -
   * - ``utilisation_pct``
     - 43.9
     - -
     - -
     - -
     - -

``logic``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``cases``
     - 16
     - -
     - -
     - -
     - -
   * - ``cpu_s``
     - 77.8
     - -
     - -
     - -
     - -
   * - ``failures``
     - 0
     - -
     - -
     - -
     - -
   * - ``reset_unknown``
     - 0
     - -
     - -
     - -
     - -

``loop``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``band``
     - 14
     - 22
     - 4
     - 22
     - -
   * - ``bridge_delay_ps``
     - 163.01
     - 225.58
     - 114.66
     - 212.71
     - -
   * - ``c1_move_mv``
     - 2.7191
     - 2.3577
     - 3.7592
     - 2.0986
     - -
   * - ``compared_error_ps``
     - 55.122
     - 53.479
     - 48.729
     - 57.889
     - -
   * - ``correction_ps``
     - 45.916
     - 39.649
     - 50.456
     - 51.112
     - -
   * - ``count_errors``
     - 0
     - 0
     - 0
     - 0
     - -
   * - ``cpu_compare_s``
     - 0.6
     - 0.72
     - 0.57
     - 0.64
     - -
   * - ``cpu_fit_s``
     - 47.65
     - 51.42
     - 56.6
     - 52.93
     - -
   * - ``cpu_settle_s``
     - 689.99
     - 655.51
     - 761.99
     - 640.71
     - -
   * - ``cpu_transistors_s``
     - 656.91
     - 587.33
     - 711.35
     - 724.47
     - -
   * - ``cpu_tuning_s``
     - 75.28
     - 83.96
     - 98.01
     - 92.46
     - -
   * - ``divider_delay_ps``
     - 467.58
     - 370.44
     - 351.96
     - 371.4
     - -
   * - ``drift_ps_per_cycle``
     - 0.068977
     - 0.03195
     - -0.034388
     - 0.025902
     - -
   * - ``freq_error_before_ppm``
     - -0.34061
     - 1.3275
     - -2.3
     - -2.2454
     - -
   * - ``freq_error_ppm``
     - 0.67014
     - 0.62361
     - 0.72711
     - 0.65269
     - -
   * - ``freq_error_se_ppm``
     - 0.1511
     - 0.027905
     - 0.43834
     - 0.37507
     - -
   * - ``freq_error_signed_ppm``
     - -0.67014
     - -0.62361
     - -0.72711
     - 0.65269
     - -
   * - ``g_codes``
     - 1013.8
     - 861
     - 1209.5
     - 907.7
     - -
   * - ``icp_a``
     - 0.0002339
     - 0.00021645
     - 0.00026853
     - 0.00021212
     - -
   * - ``judged_cycles``
     - 32
     - 32
     - 48
     - 32
     - -
   * - ``judged_from_us``
     - 2.6582
     - 2.9783
     - 2.9142
     - 2.5303
     - -
   * - ``kvco_hz_per_v``
     - 95393000.0
     - 83672000.0
     - 105740000.0
     - 118970000.0
     - -
   * - ``output_error_ppm``
     - -0.67014
     - -0.62361
     - -0.72711
     - 0.65269
     - -
   * - ``output_hz``
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - -
   * - ``phase_error_ps``
     - 12.342
     - 19.934
     - 14.874
     - 16.387
     - -
   * - ``phase_error_signed_ps``
     - -12.342
     - -19.934
     - -14.874
     - -16.387
     - -
   * - ``power_mw``
     - 13.322
     - 10.961
     - 16.214
     - 10.146
     - -
   * - ``refbuf_delay_ps``
     - 171.38
     - 228.58
     - 132.27
     - 224.21
     - -
   * - ``settle_end_us``
     - 2.92
     - 3.24
     - 3.304
     - 2.792
     - -
   * - ``settle_points``
     - 52418
     - 51598
     - 61036
     - 47128
     - -
   * - ``start_error_ps``
     - 40.253
     - 39.706
     - 40.399
     - 40.529
     - -
   * - ``start_ppm``
     - -8.6221
     - -3.9937
     - 4.2985
     - -3.2377
     - -
   * - ``step_error_pct``
     - 14.26
     - 14.96
     - 12.93
     - 16.36
     - -
   * - ``varactor_ff``
     - 22.987
     - 23.543
     - 22.807
     - 21.359
     - -
   * - ``vctrl_move_mv``
     - 19.445
     - 28.273
     - 11.967
     - 24.477
     - -
   * - ``vctrl_v``
     - 0.59722
     - 0.63589
     - 0.57263
     - 0.60759
     - -

``model``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``area_mm2``
     - 0.18382
     - 0.18382
     - 0.18382
     - 0.18382
     - 0.18382
   * - ``bw_max_mhz``
     - 2.4545
     - 1.9503
     - 2.8791
     - 2.9396
     - 1.9881
   * - ``bw_min_mhz``
     - 1.8296
     - 1.6132
     - 2.184
     - 2.2665
     - 1.7188
   * - ``c1_pf``
     - 35.986
     - 39.588
     - 32.388
     - 39.567
     - 32.405
   * - ``c2_pf``
     - 1.9156
     - 2.106
     - 1.7309
     - 2.114
     - 1.7391
   * - ``cpu_s``
     - 432.06
     - 478.94
     - 521.29
     - 489.04
     - 457.23
   * - ``divider_pushing_ps_per_mv``
     - -0.65614
     - -0.90945
     - -0.4468
     - -1.2258
     - -0.51219
   * - ``dtc_comparator_jitter_fs``
     - 1077.9
     - 1537.4
     - 747.65
     - 1128.3
     - 1255.8
   * - ``dtc_inl_ps``
     - 0.24234
     - 0.31014
     - 0.18001
     - 0.43901
     - 0.39175
   * - ``dtc_jitter_fs``
     - 2097.5
     - 2720.9
     - 1620
     - 2406.6
     - 4290.8
   * - ``dtc_pushing_ps_per_mv``
     - 0.39799
     - 0.58362
     - 0.31045
     - 0.92144
     - 0.30383
   * - ``dtc_step_ps``
     - 0.26081
     - 0.30717
     - 0.21869
     - 0.29149
     - 0.21644
   * - ``feedback_delay_ps``
     - 1213.1
     - 1505.2
     - 944.17
     - 1641.3
     - 922.3
   * - ``frac_spur_dbc``
     - -58.573
     - -57.579
     - -60.269
     - -50.386
     - -46.093
   * - ``icp_step_ua``
     - 14.263
     - 12.496
     - 16.407
     - 12.507
     - 15.71
   * - ``icp_ua``
     - 247.41
     - 216.02
     - 285.58
     - 212.05
     - 276.27
   * - ``jitter_frac_ps``
     - 1.3545
     - 1.7757
     - 1.0377
     - 1.6057
     - 2.8142
   * - ``jitter_int_ps``
     - 1.314
     - 1.7734
     - 1.0264
     - 1.5976
     - 2.8018
   * - ``kpush_mhz_per_v``
     - 1.8448
     - 1.7783
     - 2.4339
     - 2.2508
     - 3.1114
   * - ``kvco_max_mhz_per_v``
     - 105.98
     - 91.297
     - 130.22
     - 138.38
     - 90.938
   * - ``kvco_min_mhz_per_v``
     - 83.677
     - 71.857
     - 96.088
     - 102.94
     - 75.306
   * - ``l1mhz_dbc``
     - -113.04
     - -111.14
     - -114.91
     - -111.72
     - -113.74
   * - ``lock_error_ppm``
     - 0.64492
     - 0.46988
     - 0.4333
     - 0.93841
     - 1.7286
   * - ``lock_time_us``
     - 15.424
     - 15.424
     - 15.424
     - 15.424
     - 15.424
   * - ``outbuf_pushing_ps_per_v``
     - 10.286
     - 9.588
     - 9.0056
     - 16.652
     - 9.2795
   * - ``pm_min_deg``
     - 61.321
     - 61.964
     - 60.651
     - 60.266
     - 59.117
   * - ``r1_kohm``
     - 12.001
     - 13.402
     - 10.704
     - 13.074
     - 10.971
   * - ``refbuf_delay_ps``
     - 170.75
     - 227.63
     - 131.63
     - 223.08
     - 157.63
   * - ``supply_spur_all_dbc``
     - -36.494
     - -37.003
     - -36.351
     - -30.524
     - -38.536
   * - ``tail_2f0_l1mhz_dbc``
     - -118.71
     - -117.32
     - -119.97
     - -117.4
     - -119.22
   * - ``tail_l1mhz_dbc``
     - -118.67
     - -121.39
     - -118.79
     - -117.86
     - -122.18
   * - ``tail_push_mhz_per_ma``
     - 2.769
     - 2.3102
     - 2.4977
     - 3.7402
     - 1.6214

``pfdcp``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``dummy_excursion_mv``
     - 172.07
     - 202.41
     - 193.1
     - 156.39
     - 213.5
   * - ``icp_dn_ua``
     - 247.96
     - 216.62
     - 285.98
     - 212.84
     - 276.61
   * - ``icp_max_ua``
     - 250.99
     - 218.64
     - 291.69
     - 214.47
     - 280.69
   * - ``icp_min_ua``
     - 231.99
     - 206.06
     - 262.64
     - 203.18
     - 260.29
   * - ``icp_mismatch_pct``
     - 0.47904
     - 0.55768
     - 0.39792
     - 0.74569
     - 0.27165
   * - ``icp_up_ua``
     - 246.89
     - 215.43
     - 285.23
     - 211.26
     - 275.96
   * - ``kvco_mhz_per_v``
     - 97.856
     - 85.925
     - 105.23
     - 114.24
     - 81.606
   * - ``mismatch_035_pct``
     - 0.58589
     - 0.13746
     - 1.6999
     - 0.38766
     - 1.1825
   * - ``mismatch_085_pct``
     - 0.01917
     - 0.31515
     - 0.74919
     - 0.16615
     - 0.45148
   * - ``ref_spur_dbc``
     - -89.217
     - -90.518
     - -91.154
     - -94.753
     - -89.427
   * - ``reset_pulse_ps``
     - 174.82
     - 228.89
     - 134.15
     - 243.06
     - 140.98
   * - ``static_phase_ps``
     - -7.9685
     - -9.1703
     - -6.0265
     - -5.7593
     - -8.7908

``temphold``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``bw_max_mhz``
     - 2.5365
     - 2.2498
     - 2.4026
     - 2.2498
     - 2.386
   * - ``bw_min_mhz``
     - 1.5974
     - 1.6623
     - 1.7728
     - 1.6623
     - 1.7522
   * - ``drift_mhz_max``
     - 6.3041
     - 0.61382
     - 5.0451
     - 0.61382
     - 4.9011
   * - ``vctrl_max_v``
     - 0.72018
     - 0.52136
     - 0.65068
     - 0.52136
     - 0.63014
   * - ``vctrl_min_v``
     - 0.47021
     - 0.50718
     - 0.60341
     - 0.50718
     - 0.5803

``vco``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``ct_min_v``
     - 0.76393
     - 0.75214
     - 0.76313
     - 0.8549
     - 0.65929
   * - ``ct_v``
     - 0.81909
     - 0.79971
     - 0.82946
     - 0.89175
     - 0.72403
   * - ``f_high_ghz``
     - 4.2042
     - 4.018
     - 4.4154
     - 4.0251
     - 4.4056
   * - ``f_low_ghz``
     - 3.5107
     - 3.3521
     - 3.6947
     - 3.3494
     - 3.6971
   * - ``kvco_max_mhz_per_v``
     - 100.72
     - 89.391
     - 110.06
     - 121
     - 84.895
   * - ``kvco_min_mhz_per_v``
     - 60.066
     - 54.116
     - 64.43
     - 56.731
     - 57.02
   * - ``overlap_min_mhz``
     - 16.748
     - 11.172
     - 23.53
     - 16.844
     - 16.422
   * - ``power_mw``
     - 2.7688
     - 2.5198
     - 3.0972
     - 2.0278
     - 3.2583
   * - ``startup_ns``
     - 5.9187
     - 20.511
     - 3.4545
     - 10.987
     - 4.259
   * - ``step_max_mhz``
     - 26.694
     - 25.878
     - 27.545
     - 25.958
     - 27.273
   * - ``vbc_max_v``
     - 0.42323
     - 0.32809
     - 0.52063
     - 0.29056
     - 0.56644

``vcobuf``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - ``k_mhz_per_v``
     - 2.8128
     - 5.2279
     - 3.2792
     - 2.9018
     - 3.8622
   * - ``osc_frequency_ghz``
     - 3.8512
     - 3.8516
     - 3.8497
     - 3.8491
     - 3.8519
   * - ``outbuf_duty_pct``
     - 49.828
     - 52.795
     - 49.752
     - 52.118
     - 49.876
   * - ``outbuf_power_mw``
     - 2.7937
     - 2.2417
     - 3.353
     - 2.2137
     - 2.89
   * - ``outbuf_pushing_ps_per_v``
     - 10.276
     - 9.7637
     - 8.8467
     - 16.709
     - 9.0649
   * - ``supply_spur_dbc``
     - -57.038
     - -51.654
     - -55.705
     - -56.767
     - -54.284
   * - ``vcobuf_power_mw``
     - 1.7753
     - 1.4549
     - 2.1351
     - 1.3843
     - 1.856
   * - ``vcobuf_swing_v``
     - 0.38441
     - 0.30945
     - 0.43157
     - 0.34567
     - 0.3904

.. results: end
