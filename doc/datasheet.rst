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

How the closed loop is run
--------------------------

The whole transistor loop costs 13 to 16 s of CPU a nanosecond here, so a
single 2 us transistor run would take 7 to 9 CPU hours a corner. The loop
bench therefore uses two runs at every corner, side by side:

* The settling run has a behavioural oscillator and dividers, fitted at the
  run's own corner (tuning around the operating point, the divider's delay
  traced in the transistor run, the refbuf delay and the varactor follower's
  load on vctrl from short fit runs). refbuf, pfd, bbpd, cp, lpf and bias are
  transistors, the dtc its extracted layout, and the modulator acts through
  ``d_cosim``. It starts with
  fb 0.8 ns behind ref on N.f = 30.25 and runs until both of its last two
  32-cycle windows are within 2.5 ppm and 25 ps, tested every eight
  reference cycles from 1.5 us, or 4 us. ``freq_error_ppm``
  and ``phase_error_ps`` are the larger of the two windows. The ref and fb
  edge counts must be equal over its second half, and the held ratio must
  average N.f.
* The ten-cycle run has every block on transistors (``blocks/pll.spice``).
  The pump stays off for 38 ns while the oscillator settles, then ref is
  placed just ahead of fb's next edge and the run resumes for ten reference
  cycles. Its twin keeps the pump off from the same time point. The run must
  count 2P + S oscillator periods in every div cycle, and must move fb toward
  ref, vctrl and C1's node the right way against its twin. ``power_mw`` comes
  from this run.

The model runs the settling run's start with the operating point of that run,
and ``step_error_pct`` is the largest difference between the two phase-error
responses as a share of the initial step (row ``model_agreement``).

Drawn DTC
---------

The DTC is 113.3 by 59.4 um as drawn; signoff reads its area as 6733 um2 (``dtc.area_um2``) in the hand runs of its configuration since its larger ramp reference. The fifteen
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
per-band offset to the pump register (``doc/logic.rst``), so that Icp times the
oscillator gain stays within the bandwidth rows over the process corners. The
loop and model benches use the band's code. The ``pfdcp`` bench measures the
reference spur at code 16.

Pushing figures for integrators
-------------------------------

K is the frequency pushing of the oscillator with vcobuf, presc and outbuf
attached, taken on vcobuf's output under 10 mV peak of 10 MHz ripple
(``vcobuf.k_mhz_per_v``). The output buffer's delay pushing
(``vcobuf.outbuf_pushing_ps_per_v``) and the feedback path's
(``dtc.pushing_ps_per_mv``, the worst of codes 0, 1024 and 2047) do not enter
the ``supply_spur`` row. The model adds all three to the supply spur of every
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
2 mW for the logic (review finding F1), and the analog blocks and the logic
together stay under the 50 mW of the ``power`` row, which judges the analog
blocks' figure.

Results
-------

.. results: generated by doc/tables.tcl, do not edit

Figures from the sign-off run of commit 73c9002 (``make check`` in CI),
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
     - 4.018 at slow (typ 4.204, slow 4.018, fast 4.415)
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
     - 1.707 at slow (typ 1.72, slow 1.707, fast 1.926)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``bandwidth_high``
     - at most 3.0 MHz
     - 2.691 at fast (typ 2.596, slow 2.279, fast 2.691)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 59.88 at fast (typ 61.04, slow 61.8, fast 59.88)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional``
     - at most 2.0 ps
     - 2.059 at slow (typ 1.561, slow 2.059, fast 1.139)
     - unmet, open: 2.06 ps at slow against 2.0 ps in the CI run of 73c9002 (1.56 typ, 1.14 fast), the DTC's edges taking most of it
     - model, DTC from its extracted layout
     - model
   * - ``jitter_integer``
     - at most 2.0 ps
     - 2.059 at slow (typ 1.503, slow 2.059, fast 1.114)
     - unmet, open: 2.06 ps at slow against 2.0 ps in the CI run of 73c9002 (1.50 typ, 1.11 fast), the DTC's edges taking most of it
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_stretch``
     - at most 1.5 ps
     - 2.059 at slow (typ 1.561, slow 2.059, fast 1.139)
     - unmet (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``reference_spur``
     - at most -40 dBc
     - -89.21 at typ (typ -89.21, slow -90.4, fast -91.52)
     - met
     - schematic
     - pfdcp
   * - ``reference_spur_mismatch``
     - at most -40 dBc
     - -87.7 at typ sample 6 (typ sample 1 -92.71, typ sample 2 -95.36, typ sample 3 -92.73, typ sample 4 -88.71, typ sample 5 -92.34, typ sample 6 -87.7)
     - met
     - schematic
     - pfdcp
   * - ``fractional_spur``
     - at most -35 dBc
     - -51.55 at typ (typ -51.55, slow -55.9, fast -51.94)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``supply_spur``
     - at most -40 dBc
     - -51.76 at slow (typ -57.12, slow -51.76, fast -55.68)
     - met
     - schematic
     - vcobuf
   * - ``supply_spur_stretch``
     - at most -50 dBc
     - -51.76 at slow (typ -57.12, slow -51.76, fast -55.68)
     - met (stretch)
     - schematic
     - vcobuf
   * - ``supply_spur_all_paths``
     - at most -40 dBc
     - -38.45 at slow (typ -38.47, slow -38.45, fast -39.21)
     - unmet (stretch)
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
     - 1.616 at fast (typ 1.176, slow 0.629, fast 1.616)
     - unmet, open: 1.18 ppm at typ and 1.62 ppm at fast against 1.0 ppm in the CI run of 73c9002 (0.63 at slow): with the DTC's measured jitter the LMS calibration ends off by a few tenths of a percent
     - model, DTC from its extracted layout
     - model
   * - ``power``
     - at most 50 mW
     - 12.15 at typ (typ 12.15)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``dtc_range``
     - at least 320 ps
     - 407.6 at fast (typ 501.7, slow 608.4, fast 407.6)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step``
     - at most 1.0 ps
     - 0.7049 at slow (typ 0.574, slow 0.7049, fast 0.4853)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step_mismatch``
     - at most 1.0 ps
     - 1.376 at typ sample 5 (typ sample 1 0.6856, typ sample 2 0.5647, typ sample 3 0.5942, typ sample 4 0.8001, typ sample 5 1.376, typ sample 6 0.6806)
     - unmet, open: 1.38 ps at typ sample 5 against 1.0 ps in the CI run of 73c9002 on the extracted DTC (0.56 to 1.38 ps over six samples; the nominal step is 0.57 ps, of which bit 0 alone is about 0.55 ps, review finding E2); the schematic before the layout read 0.84 ps at worst
     - extracted layout
     - dtc
   * - ``lock_typical``
     - at most 5.0 ppm
     - 1.183 at typ (typ 1.183)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_typical_phase``
     - at most 50 ps
     - 15.62 at typ (typ 15.62)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock``
     - at most 5.0 ppm
     - 1.183 at typ (typ 1.183, slow 0.6063, fast 0.382)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_phase``
     - at most 50 ps
     - 20.59 at slow (typ 15.62, slow 20.59, fast 12.95)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``model_agreement``
     - at most 20 %
     - 14.37 at slow (typ 14.23, slow 14.37, fast 14.19)
     - met
     - model against schematic, DTC extracted layout
     - loop
   * - ``static_phase_error``
     - reported
     - -9.286 at slow (typ -7.97, slow -9.286, fast -6.038)
     - reported
     - schematic
     - pfdcp
   * - ``area``
     - reported
     - 0.1772 at typ (typ 0.1772, slow 0.1772, fast 0.1772)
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
     - none
     - open: the OpenROAD flow of the logic is not built yet
     - -
     - flow
   * - ``logic_hold_slow``
     - at least 0 ns
     - none
     - open: the OpenROAD flow of the logic is not built yet
     - -
     - flow
   * - ``logic_setup_fast``
     - at least 0 ns
     - none
     - open: the OpenROAD flow of the logic is not built yet
     - -
     - flow
   * - ``logic_hold_fast``
     - at least 0 ns
     - none
     - open: the OpenROAD flow of the logic is not built yet
     - -
     - flow
   * - ``logic_route``
     - at most 0
     - none
     - open: the OpenROAD flow of the logic is not built yet
     - -
     - flow
   * - ``temperature_hold_vctrl_low``
     - at least 0.35 V
     - 0.4702 at typ (typ 0.4702, slow 0.5072, fast 0.6036)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_vctrl_high``
     - at most 0.85 V
     - 0.7205 at typ (typ 0.7205, slow 0.5214, fast 0.651)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_bandwidth_low``
     - at least 1.5 MHz
     - 1.638 at typ (typ 1.638, slow 1.781, fast 1.741)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_bandwidth_high``
     - at most 3.0 MHz
     - 2.523 at typ (typ 2.523, slow 2.459, fast 2.423)
     - met
     - model on schematic tuning
     - temphold
   * - ``dtc_step_drawn``
     - at most 1.0 ps
     - 0.7049 at slow (typ 0.574, slow 0.7049, fast 0.4853)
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
     - 136
   * - dtc
     - slow
     - 123
   * - dtc
     - typ
     - 131
   * - dtc
     - typ_sample_1
     - 129
   * - dtc
     - typ_sample_2
     - 128
   * - dtc
     - typ_sample_3
     - 131
   * - dtc
     - typ_sample_4
     - 134
   * - dtc
     - typ_sample_5
     - 135
   * - dtc
     - typ_sample_6
     - 134
   * - logic
     - typ
     - 55
   * - loop
     - fast
     - 2028
   * - loop
     - slow
     - 1629
   * - loop
     - typ
     - 1665
   * - model
     - fast
     - 290
   * - model
     - slow
     - 244
   * - model
     - typ
     - 232
   * - pfdcp
     - fast
     - 47
   * - pfdcp
     - slow
     - 52
   * - pfdcp
     - typ
     - 41
   * - pfdcp
     - typ_sample_1
     - 40
   * - pfdcp
     - typ_sample_2
     - 47
   * - pfdcp
     - typ_sample_3
     - 34
   * - pfdcp
     - typ_sample_4
     - 47
   * - pfdcp
     - typ_sample_5
     - 37
   * - pfdcp
     - typ_sample_6
     - 48
   * - temphold
     - fast
     - 91
   * - temphold
     - slow
     - 85
   * - temphold
     - typ
     - 110
   * - vco
     - fast
     - 177
   * - vco
     - slow
     - 144
   * - vco
     - typ
     - 128
   * - vcobuf
     - fast
     - 107
   * - vcobuf
     - slow
     - 85
   * - vcobuf
     - typ
     - 84
   * - logic (fault band_search_half_target)
     - typ
     - 46
   * - dtc (fault dtc_unit_grounded)
     - fast
     - 198
   * - dtc (fault dtc_unit_grounded)
     - slow
     - 158
   * - dtc (fault dtc_unit_grounded)
     - typ
     - 165
   * - model (fault pump_mirror_half)
     - fast
     - 446
   * - model (fault pump_mirror_half)
     - slow
     - 326
   * - model (fault pump_mirror_half)
     - typ
     - 315
   * - dtc (drawn)
     - fast
     - 94
   * - dtc (drawn)
     - slow
     - 88
   * - dtc (drawn)
     - typ
     - 93
   * - all
     -
     - 10656 (177.6 min)

Every figure that each bench printed at the three corners in the same run.

``dtc``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``delay0_ps``
     - 1177
     - 1496
     - 893.16
   * - ``delay_max_ps``
     - 1678.7
     - 2104.6
     - 1300.7
   * - ``inl_ps``
     - 0.66316
     - 0.75258
     - 0.5588
   * - ``load_shift_ps``
     - 9.0635
     - 11.83
     - 7.0112
   * - ``pushing_ps_per_mv``
     - 0.74337
     - 1.0115
     - 0.53743
   * - ``ramp_margin_v``
     - 0.15171
     - 0.13467
     - 0.15004
   * - ``ramp_wiring_ff``
     - 40.457
     - 40.457
     - 40.457
   * - ``range_ps``
     - 501.69
     - 608.38
     - 407.6
   * - ``step_max_ps``
     - 0.57399
     - 0.7049
     - 0.48526
   * - ``step_mean_ps``
     - 0.24508
     - 0.2972
     - 0.19912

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
     - 54.6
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
     - 117.33
     - 161.33
     - 83.431
   * - ``c1_move_mv``
     - 4.6674
     - 4.5606
     - 4.9869
   * - ``correction_ps``
     - 53.944
     - 50.816
     - 52.716
   * - ``count_errors``
     - 0
     - 0
     - 0
   * - ``cpu_fit_s``
     - 9.87
     - 10.8
     - 10.27
   * - ``cpu_settle_s``
     - 692.61
     - 826.89
     - 567.41
   * - ``cpu_transistors_s``
     - 877.2
     - 692.15
     - 1363.8
   * - ``divider_delay_ps``
     - 436.54
     - 324.16
     - 328.24
   * - ``drift_ps_per_cycle``
     - 2.7395
     - 3.223
     - 1.5971
   * - ``freq_error_before_ppm``
     - -1.1833
     - -0.0263
     - 0.28984
   * - ``freq_error_ppm``
     - 1.1833
     - 0.60632
     - 0.382
   * - ``freq_error_signed_ppm``
     - -1.1593
     - 0.60632
     - 0.382
   * - ``g_codes``
     - 1079.2
     - 889.96
     - 1328.2
   * - ``icp_a``
     - 0.00021937
     - 0.0002289
     - 0.00023476
   * - ``kvco_hz_per_v``
     - 87622000.0
     - 80938000.0
     - 96936000.0
   * - ``output_error_ppm``
     - -1.5531
     - 0.56713
     - -0.45038
   * - ``output_hz``
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
   * - ``phase_error_ps``
     - 15.616
     - 20.594
     - 12.945
   * - ``phase_error_signed_ps``
     - -15.616
     - -19.589
     - -12.745
   * - ``power_mw``
     - 12.148
     - 10.135
     - 14.666
   * - ``refbuf_delay_ps``
     - 171.38
     - 228.58
     - 132.27
   * - ``settle_end_us``
     - 2.46
     - 3.036
     - 2.012
   * - ``settle_points``
     - 84223
     - 100850.0
     - 70018
   * - ``step_error_pct``
     - 14.23
     - 14.37
     - 14.19
   * - ``varactor_ff``
     - 22.997
     - 23.55
     - 22.828
   * - ``vctrl_move_mv``
     - 47.41
     - 68.438
     - 31.455
   * - ``vctrl_v``
     - 0.59045
     - 0.63007
     - 0.56103

``model``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``area_mm2``
     - 0.17716
     - 0.17716
     - 0.17716
   * - ``bw_max_mhz``
     - 2.5963
     - 2.2794
     - 2.6914
   * - ``bw_min_mhz``
     - 1.72
     - 1.707
     - 1.9256
   * - ``c1_pf``
     - 35.986
     - 39.588
     - 32.388
   * - ``c2_pf``
     - 1.9156
     - 2.106
     - 1.7309
   * - ``cpu_s``
     - 232.43
     - 243.92
     - 289.85
   * - ``dtc_comparator_jitter_fs``
     - 1127.4
     - 1645.4
     - 782.24
   * - ``dtc_inl_ps``
     - 0.26755
     - 0.429
     - 0.18834
   * - ``dtc_jitter_fs``
     - 3237.9
     - 4127.5
     - 2410.4
   * - ``dtc_pushing_ps_per_mv``
     - 0.75297
     - 1.0176
     - 0.5352
   * - ``dtc_step_ps``
     - 0.24489
     - 0.29723
     - 0.19906
   * - ``feedback_delay_ps``
     - 1167.9
     - 1484.2
     - 886.05
   * - ``frac_spur_dbc``
     - -51.554
     - -55.899
     - -51.936
   * - ``icp_step_ua``
     - 14.264
     - 12.497
     - 16.408
   * - ``icp_ua``
     - 247.42
     - 216.03
     - 285.6
   * - ``jitter_frac_ps``
     - 1.5608
     - 2.0588
     - 1.1395
   * - ``jitter_int_ps``
     - 1.503
     - 2.0588
     - 1.1144
   * - ``kpush_mhz_per_v``
     - 1.8216
     - 1.7955
     - 2.4504
   * - ``kvco_max_mhz_per_v``
     - 105.7
     - 91.332
     - 130.11
   * - ``kvco_min_mhz_per_v``
     - 83.677
     - 71.856
     - 95.987
   * - ``l1mhz_dbc``
     - -113.04
     - -111.14
     - -114.91
   * - ``lock_error_ppm``
     - 1.1757
     - 0.62897
     - 1.6156
   * - ``lock_time_us``
     - 15.424
     - 15.424
     - 15.424
   * - ``outbuf_pushing_ps_per_v``
     - 10.684
     - 9.687
     - 9.6856
   * - ``pm_min_deg``
     - 61.036
     - 61.795
     - 59.884
   * - ``r1_kohm``
     - 12.001
     - 13.402
     - 10.704
   * - ``refbuf_delay_ps``
     - 170.75
     - 227.63
     - 131.63
   * - ``supply_spur_all_dbc``
     - -38.468
     - -38.446
     - -39.214
   * - ``tail_l1mhz_dbc``
     - -118.18
     - -120.46
     - -118.56
   * - ``tail_push_mhz_per_ma``
     - 2.7681
     - 2.3103
     - 2.4968

``pfdcp``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``dummy_excursion_mv``
     - 172.08
     - 202.41
     - 193.11
   * - ``icp_dn_ua``
     - 247.97
     - 216.62
     - 285.99
   * - ``icp_mismatch_pct``
     - 0.47904
     - 0.55768
     - 0.39792
   * - ``icp_up_ua``
     - 246.9
     - 215.44
     - 285.24
   * - ``kvco_mhz_per_v``
     - 97.901
     - 85.922
     - 105.23
   * - ``mismatch_035_pct``
     - 0.58645
     - 0.13941
     - 1.7003
   * - ``mismatch_085_pct``
     - 0.01997
     - 0.31506
     - 0.74952
   * - ``ref_spur_dbc``
     - -89.211
     - -90.398
     - -91.525
   * - ``reset_pulse_ps``
     - 174.82
     - 228.75
     - 133.99
   * - ``static_phase_ps``
     - -7.9698
     - -9.2865
     - -6.0384

``temphold``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``bw_max_mhz``
     - 2.5229
     - 2.459
     - 2.4233
   * - ``bw_min_mhz``
     - 1.6384
     - 1.7808
     - 1.7412
   * - ``drift_mhz_max``
     - 6.3059
     - 0.61382
     - 5.081
   * - ``vctrl_max_v``
     - 0.72047
     - 0.52136
     - 0.65099
   * - ``vctrl_min_v``
     - 0.47021
     - 0.50718
     - 0.60364

``vco``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``ct_min_v``
     - 0.76393
     - 0.75214
     - 0.76311
   * - ``ct_v``
     - 0.81909
     - 0.79971
     - 0.82945
   * - ``f_high_ghz``
     - 4.2041
     - 4.018
     - 4.4155
   * - ``f_low_ghz``
     - 3.5107
     - 3.3521
     - 3.6947
   * - ``kvco_max_mhz_per_v``
     - 100.75
     - 89.391
     - 110.06
   * - ``kvco_min_mhz_per_v``
     - 60.038
     - 54.116
     - 64.43
   * - ``overlap_min_mhz``
     - 16.751
     - 11.172
     - 23.534
   * - ``power_mw``
     - 2.769
     - 2.52
     - 3.0974
   * - ``startup_ns``
     - 5.9186
     - 20.511
     - 3.4545
   * - ``step_max_mhz``
     - 26.755
     - 25.878
     - 27.493
   * - ``vbc_max_v``
     - 0.42363
     - 0.3281
     - 0.52064

``vcobuf``

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - ``k_mhz_per_v``
     - 2.785
     - 5.1631
     - 3.2878
   * - ``osc_frequency_ghz``
     - 3.8512
     - 3.8516
     - 3.8497
   * - ``outbuf_duty_pct``
     - 49.83
     - 52.8
     - 49.752
   * - ``outbuf_power_mw``
     - 2.7939
     - 2.2417
     - 3.3532
   * - ``outbuf_pushing_ps_per_v``
     - 10.675
     - 9.8542
     - 9.5608
   * - ``supply_spur_dbc``
     - -57.124
     - -51.762
     - -55.682
   * - ``vcobuf_power_mw``
     - 1.7755
     - 1.455
     - 2.1354
   * - ``vcobuf_swing_v``
     - 0.38461
     - 0.30973
     - 0.43166

.. results: end
