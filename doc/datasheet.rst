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
  ``d_cosim``. It starts with fb 0.8 ns behind ref on N.f = 30.25, and ref
  starts so that the first div edge comes at 0.3 of the divider's first
  count: an edge within the first eighth is taken by ``d_osc`` at the
  operating point, which would start div high and the DTC's ramp
  discharged. The settling test (both of the last two 32-cycle windows
  within 2.5 ppm and 25 ps, tested every eight reference cycles from 1.5 us,
  at most 4 us) only decides where the judged window starts: the run goes on
  for a fresh window of at least 32 reference cycles from the first ref edge
  after the test has passed, and 16 more at a time, up to 96, while the
  estimate's standard error is over 0.5 ppm. ``freq_error_ppm`` is the least-squares slope of the
  behavioural oscillator's own phase at the window's ref edges, printed with
  its standard error (``freq_error_se_ppm``), and ``phase_error_ps`` is the
  largest |fb - ref| over the same window. The ref and fb edge counts must be
  equal over the run's second half, and the held ratio must average N.f.
  Once locked, the 32-cycle frequency of the loop wanders by several ppm, so
  the test passes anywhere from about 2 to 3.6 us at typ, and the run's
  length and CPU time change by about a quarter with small changes of the
  design or the solver's steps.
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

The DTC is 111.1 by 52.9 um as drawn (``dtc.area_um2`` 5875 um2 by signoff).
The ramp is a constant current of 400 uA (2.5 times ibias_dtc) from a long
device, XMS, whose gate sits behind a PMOS-in-triode resistor and a 20 by
20 um MOS capacitor, so that the bias block's noise and the diode's stop at the
filter. The comparator is a wide PMOS with a resistive load, an NMOS in triode
with its gate on vdd; a current-source load held the swing of its output on a
filtered gate and made each delay follow the codes before. Code10 to code7
drive a true thermometer of fifteen equal units of 128 LSB through a static
decoder, each unit on its own sg13g2_nor2_1, and code6 to code0 drive the
binary bits, bit 6 a half unit and bits 5 to 0 capacitive dividers.

Every unit is two halves of 1.68 um, and the halves of a unit, with bit 6,
sit point-symmetric about the centre of an eight-by-eight array of half units
at a 3.1 um pitch. The ring and five inner places are 33 dummy halves whose
top plates are the ramp and bottom plates vss, part of the fixed load with
XCF. The binary bits sit beside the array, bit 0 in the lowest row so that no
other lane runs under its divider node. The ramp's TopMetal1 covers the array
and a vss sheet of metal5 lies between it and the plate tracks; the filter
node ``mirror`` runs between vss and vdd shields, since the filter holds any
charge coupled into it for longer than a code sweep.

The binary dividers were trimmed on the extracted netlist (bit 5's s and p
caps 1.765 and 1.77 um, the g caps of bits 4 to 0 1.16, 1.72, 3.27, 5.01 and
7.29 um), and the schematic takes the drawn sizes, so the schematic alone has
larger steps (bit 5 about 2.3 LSB heavy, bits 0 to 3 light); it is kept as
the LVS reference. The filter and load resistors are MOS in triode, because
Magic writes no rppd that LVS recognises, and no MIM is under 1.15 um.

The present figures at each corner are in the results below and in the
``dtc`` bench's table.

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
(``vcobuf.k_mhz_per_v``) with the band, tank-code, pump-code and enable inputs
held quiet. K and the supply-spur figures hold only for such quiet inputs:
with those inputs on the rippled supply, as the logic drives them, the pushing
is larger. The output buffer's delay pushing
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

The tables below are from the sign-off run of 18bfd5f, before the DTC's
redesign; they are not yet written again from a complete run of the redesigned
DTC (the README's Sign-off section gives the figures of the CI run of 97e3556).

Bandwidth is the closed-loop -3 dB frequency of the jitter transfer, reference to output.

.. results: generated by doc/tables.tcl, do not edit

Figures from the sign-off run of commit 18bfd5f (``make check`` in CI),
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
     - 3.69 at fast (typ 3.509, slow 3.583, fast 3.69, cold 3.353, hot 3.69)
     - met
     - schematic
     - vco
   * - ``range_high``
     - at least 3.9375 GHz
     - 4.012 at slow (typ 4.2, slow 4.012, fast 4.394, cold 4.019, hot 4.402)
     - met
     - schematic
     - vco
   * - ``band_overlap``
     - at least 1.0 MHz
     - 11.18 at fast (typ 16.68, slow 12.94, fast 11.18, cold 13.93, hot 17.57)
     - met
     - schematic
     - vco
   * - ``bandwidth_low``
     - at least 1.5 MHz
     - 1.652 at cold (typ 1.671, slow 1.688, fast 1.887, cold 1.652, hot 1.746)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``bandwidth_high``
     - at most 3.0 MHz
     - 2.408 at typ (typ 2.408, slow 2.06, fast 2.353, cold 2.128, hot 2.191)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 59.27 at hot (typ 60.84, slow 62.07, fast 59.69, cold 61.8, hot 59.27)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional``
     - at most 2.0 ps
     - 2.857 at hot (typ 1.345, slow 1.796, fast 1.007, cold 1.505, hot 2.857)
     - unmet, open: 2.86 ps at hot against 2.0 ps (model bench at hot, extracted DTC, CI run of 6971e5a; 2.81 ps in that of 89f551c): the DTC's random jitter sets the integrated jitter there; met at typ, slow, fast and cold (1.80 ps at slow, 1.50 ps at cold); the DTC's noise redesign is the route, with no attempt at hot yet
     - model, DTC from its extracted layout
     - model
   * - ``jitter_integer``
     - at most 2.0 ps
     - 2.857 at hot (typ 1.284, slow 1.792, fast 1.007, cold 1.503, hot 2.857)
     - unmet, open: 2.86 ps at hot against 2.0 ps, as jitter_fractional (model bench at hot, CI run of 6971e5a); no attempt at hot yet
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_stretch``
     - at most 1.5 ps
     - 2.857 at hot (typ 1.345, slow 1.796, fast 1.007, cold 1.505, hot 2.857)
     - unmet (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``reference_spur``
     - at most -40 dBc
     - -87.73 at hot (typ -94.84, slow -89.26, fast -89.79, cold -95.35, hot -87.73)
     - met
     - schematic
     - pfdcp
   * - ``reference_spur_mismatch``
     - at most -40 dBc
     - -88.91 at typ sample 6 (typ sample 1 -90.9, typ sample 2 -94.42, typ sample 3 -89.99, typ sample 4 -91.86, typ sample 5 -95.05, typ sample 6 -88.91)
     - met; no figure at slow, fast, cold, hot
     - schematic
     - pfdcp
   * - ``fractional_spur``
     - at most -35 dBc
     - -50.99 at cold (typ -58.68, slow -57.73, fast -61.2, cold -50.99, hot -51.12)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``supply_spur``
     - at most -40 dBc
     - -47.89 at slow (typ -55.22, slow -47.89, fast -53.39, cold -50.78, hot -51.16)
     - met
     - schematic
     - vcobuf
   * - ``supply_spur_stretch``
     - at most -50 dBc
     - -47.89 at slow (typ -55.22, slow -47.89, fast -53.39, cold -50.78, hot -51.16)
     - unmet (stretch)
     - schematic
     - vcobuf
   * - ``supply_spur_all_paths``
     - at most -40 dBc
     - -33.11 at cold (typ -36.2, slow -35.15, fast -37.89, cold -33.11, hot -37.46)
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
     - 2.051 at hot (typ 0.6384, slow 0.529, fast 0.6816, cold 0.858, hot 2.051)
     - unmet, open: 2.05 ppm at hot against 1.0 ppm (model bench at hot, CI run of 6971e5a, with the tank code by band; 1.73 ppm in that of 89f551c); 0.86 ppm at cold; the lock flag rises before the loop has settled at hot and with the DTC's jitter there; no attempt at hot yet
     - model, DTC from its extracted layout
     - model
   * - ``power``
     - at most 50 mW
     - 14.02 at typ (typ 14.02)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``dtc_range``
     - at least 320 ps
     - 443.2 at hot (typ 534.1, slow 628.8, fast 447.7, cold 596.6, hot 443.2)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step``
     - at most 1.0 ps
     - 1.016 at slow (typ 0.6664, slow 1.016, fast 0.5135, cold 0.9131, hot 0.5098)
     - unmet, open: 1.016 ps at slow against 1.0 ps on the extracted DTC (dtc bench at slow, CI run of 6971e5a; 1.064 ps in that of 89f551c): the bench now applies each code 2.5 ns after div, after the longest trip at cold (2.25 ns), and a code's delay depends on the code before, so the largest step moved from 0.869 ps at 767 to 768 (code at 2.2 ns) to codes 1952 and 2016; attempts recorded in the design notes: the binary dividers trimmed on the extracted layout, XC5p cut to 1.665 um (1.069 ps, at 767 to 768); the cascode gate's memory and the array's boundaries are the DTC redesign's work
     - extracted layout
     - dtc
   * - ``dtc_step_mismatch``
     - at most 1.0 ps
     - 0.8742 at typ sample 6 (typ sample 1 0.6641, typ sample 2 0.6058, typ sample 3 0.6464, typ sample 4 0.6079, typ sample 5 0.6025, typ sample 6 0.8742)
     - met; no figure at slow, fast, cold, hot
     - extracted layout
     - dtc
   * - ``lock_typical``
     - at most 5.0 ppm
     - 0.635 at typ (typ 0.635)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_typical_phase``
     - at most 50 ps
     - 10.98 at typ (typ 10.98)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock``
     - at most 5.0 ppm
     - 0.6806 at fast (typ 0.635, slow 0.5399, fast 0.6806, cold 0.008997)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_phase``
     - at most 50 ps
     - 21.45 at slow (typ 10.98, slow 21.45, fast 18.1, cold 15.37)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``model_agreement``
     - at most 20 %
     - 17.12 at cold (typ 13.5, slow 13.98, fast 13.07, cold 17.12)
     - met
     - model against schematic, DTC extracted layout
     - loop
   * - ``static_phase_error``
     - reported
     - -9.456 at slow (typ -6.242, slow -9.456, fast -6.654, cold -5.273, hot -9.238)
     - reported
     - schematic
     - pfdcp
   * - ``area``
     - reported
     - 0.184 at typ (typ 0.184, slow 0.184, fast 0.184, cold 0.184, hot 0.184)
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
     - 0.2536 at typ (typ 0.2536)
     - met
     - routed layout
     - flow
   * - ``logic_hold_slow``
     - at least 0 ns
     - 0.2507 at typ (typ 0.2507)
     - met
     - routed layout
     - flow
   * - ``logic_setup_fast``
     - at least 0 ns
     - 1.026 at typ (typ 1.026)
     - met
     - routed layout
     - flow
   * - ``logic_hold_fast``
     - at least 0 ns
     - 0.0949 at typ (typ 0.0949)
     - met
     - routed layout
     - flow
   * - ``logic_route``
     - at most 0
     - 0 at typ (typ 0)
     - met
     - routed layout
     - flow
   * - ``collector_junction_margin``
     - at least 0.3 V
     - 0.3317 at typ (typ 0.3317, slow 0.4711, fast 0.3654, cold 0.3607, hot 0.436)
     - met
     - schematic
     - vco
   * - ``temperature_hold_vctrl_low``
     - at least 0.35 V
     - 0.5057 at typ (typ 0.5057, slow 0.5252, fast 0.6625, cold 0.5252, hot 0.6545)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_vctrl_high``
     - at most 0.85 V
     - 0.7326 at typ (typ 0.7326, slow 0.5913, fast 0.6877, cold 0.5913, hot 0.6713)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_bandwidth_low``
     - at least 1.5 MHz
     - 1.614 at typ (typ 1.614, slow 1.663, fast 1.836, cold 1.663, hot 1.847)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_bandwidth_high``
     - at most 3.0 MHz
     - 2.29 at hot (typ 1.885, slow 1.884, fast 2.233, cold 1.884, hot 2.29)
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
     - 1.016 at slow (typ 0.6664, slow 1.016, fast 0.5135, cold 0.9131, hot 0.5098)
     - unmet, open: 1.016 ps at slow against 1.0 ps, the same extracted DTC and bench as dtc_step (signoff run of signoff/dtc.toml in the CI run of 6971e5a; 1.064 ps in that of 89f551c)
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
     - 195
   * - dtc
     - fast
     - 194
   * - dtc
     - hot
     - 179
   * - dtc
     - slow
     - 185
   * - dtc
     - typ
     - 181
   * - dtc
     - typ_sample_1
     - 187
   * - dtc
     - typ_sample_2
     - 198
   * - dtc
     - typ_sample_3
     - 197
   * - dtc
     - typ_sample_4
     - 197
   * - dtc
     - typ_sample_5
     - 196
   * - dtc
     - typ_sample_6
     - 201
   * - flow
     - typ
     - 1615
   * - logic
     - typ
     - 79
   * - loop
     - cold
     - 1846
   * - loop
     - fast
     - 1823
   * - loop
     - slow
     - 1458
   * - loop
     - typ
     - 1547
   * - model
     - cold
     - 451
   * - model
     - fast
     - 447
   * - model
     - hot
     - 408
   * - model
     - slow
     - 405
   * - model
     - typ
     - 392
   * - pfdcp
     - cold
     - 64
   * - pfdcp
     - fast
     - 57
   * - pfdcp
     - hot
     - 49
   * - pfdcp
     - slow
     - 56
   * - pfdcp
     - typ
     - 53
   * - pfdcp
     - typ_sample_1
     - 47
   * - pfdcp
     - typ_sample_2
     - 50
   * - pfdcp
     - typ_sample_3
     - 50
   * - pfdcp
     - typ_sample_4
     - 44
   * - pfdcp
     - typ_sample_5
     - 64
   * - pfdcp
     - typ_sample_6
     - 66
   * - temphold
     - cold
     - 123
   * - temphold
     - fast
     - 157
   * - temphold
     - hot
     - 126
   * - temphold
     - slow
     - 131
   * - temphold
     - typ
     - 127
   * - vco
     - cold
     - 192
   * - vco
     - fast
     - 250
   * - vco
     - hot
     - 189
   * - vco
     - slow
     - 183
   * - vco
     - typ
     - 168
   * - vcobuf
     - cold
     - 119
   * - vcobuf
     - fast
     - 133
   * - vcobuf
     - hot
     - 95
   * - vcobuf
     - slow
     - 99
   * - vcobuf
     - typ
     - 104
   * - logic (fault band_search_half_target)
     - typ
     - 51
   * - dtc (fault dtc_unit_grounded)
     - fast
     - 201
   * - dtc (fault dtc_unit_grounded)
     - hot
     - 180
   * - dtc (fault dtc_unit_grounded)
     - slow
     - 189
   * - dtc (fault dtc_unit_grounded)
     - typ
     - 190
   * - pfdcp (fault pump_mirror_half)
     - cold
     - 57
   * - pfdcp (fault pump_mirror_half)
     - fast
     - 67
   * - pfdcp (fault pump_mirror_half)
     - hot
     - 58
   * - pfdcp (fault pump_mirror_half)
     - slow
     - 53
   * - pfdcp (fault pump_mirror_half)
     - typ
     - 70
   * - dtc (drawn)
     - cold
     - 119
   * - dtc (drawn)
     - fast
     - 123
   * - dtc (drawn)
     - hot
     - 116
   * - dtc (drawn)
     - slow
     - 109
   * - dtc (drawn)
     - typ
     - 116
   * - all
     -
     - 17076 (284.6 min)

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
     - 3.468
     - 8.068
     - 4.279
     - 5.78
     - 5.533
     - schematic
     - vcobuf
   * - Oscillator frequency pushing K, as the model takes it
     - MHz/V
     - 2.926
     - 5.779
     - 2.861
     - 2.383
     - 4.167
     - schematic
     - model
   * - Output buffer delay pushing
     - ps/V
     - 9.93
     - 10.63
     - 8.87
     - 16.39
     - 9.84
     - schematic
     - vcobuf
   * - Feedback path delay pushing (DTC, worst of codes 0, 1024, 2047)
     - ps/mV
     - 0.4228
     - 0.5742
     - 0.3042
     - 0.9268
     - 0.3124
     - extracted layout
     - dtc
   * - Feedback path delay pushing (divider: presc, cml2cmos and counter)
     - ps/mV
     - -0.6559
     - -0.8991
     - -0.4477
     - -1.196
     - -0.5119
     - schematic
     - model
   * - Static phase error before trim
     - ps
     - -6.242
     - -9.456
     - -6.654
     - -5.273
     - -9.238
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
     - 14.02
     - 12.32
     - 15.93
     - 10.8
     - -
     - schematic, DTC extracted layout
     - loop
   * - Power, oscillator
     - mW
     - 3.956
     - 3.867
     - 4.073
     - 2.589
     - 5.061
     - schematic
     - vco
   * - Power, vcobuf
     - mW
     - 1.788
     - 1.46
     - 2.14
     - 1.387
     - 1.847
     - schematic
     - vcobuf
   * - Power, outbuf
     - mW
     - 2.798
     - 2.251
     - 3.354
     - 2.224
     - 2.887
     - schematic
     - vcobuf
   * - Power, other analog blocks (loop less the three above)
     - mW
     - 5.474
     - 4.74
     - 6.36
     - 4.596
     - -
     - schematic, DTC extracted layout
     - loop, vco, vcobuf
   * - Active area estimate from device sizes
     - mm2
     - 0.184
     - 0.184
     - 0.184
     - 0.184
     - 0.184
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
     - 21.81
     - 33.85
     - -
     - -
     - routed layout
     - flow
   * - Logic: cells, and their area
     - count, um2
     - 8646, 1.298e+05
     - -
     - -
     - -
     - -
     - routed layout
     - flow
   * - Logic: die area
     - um2
     - 3.479e+05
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
     - 1222
     - 1517
     - 951.37
     - 1651.4
     - 931.53
   * - ``delay_max_ps``
     - 1756
     - 2145.6
     - 1399
     - 2247.8
     - 1374.6
   * - ``inl_ps``
     - 0.62048
     - 0.74995
     - 0.50239
     - 0.973
     - 0.72824
   * - ``load_shift_ps``
     - 8.9442
     - 11.719
     - 7.1324
     - 9.9784
     - 9.3098
   * - ``pushing_ps_per_mv``
     - 0.42279
     - 0.57424
     - 0.30422
     - 0.92683
     - 0.31245
   * - ``ramp_margin_v``
     - 0.15456
     - 0.13163
     - 0.15782
     - 0.21156
     - 0.068868
   * - ``ramp_wiring_ff``
     - 41.629
     - 41.629
     - 41.629
     - 41.629
     - 41.629
   * - ``range_ps``
     - 534.12
     - 628.8
     - 447.74
     - 596.61
     - 443.18
   * - ``step_max_ps``
     - 0.66641
     - 1.0156
     - 0.51355
     - 0.91311
     - 0.50983
   * - ``step_mean_ps``
     - 0.26093
     - 0.30718
     - 0.21873
     - 0.29145
     - 0.2165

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
     - 129810.0
     - -
     - -
     - -
     - -
   * - ``cells``
     - 8646
     - -
     - -
     - -
     - -
   * - ``core_area_um2``
     - 305960.0
     - -
     - -
     - -
     - -
   * - ``die_area_um2``
     - 347860.0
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
     - 1614.6
     - -
     - -
     - -
     - -
   * - ``flow_wall_s``
     - 1133.9
     - -
     - -
     - -
     - -
   * - ``hold_slack_fast_ns``
     - 0.0949
     - -
     - -
     - -
     - -
   * - ``hold_slack_slow_ns``
     - 0.2507
     - -
     - -
     - -
     - -
   * - ``power_fast_mw``
     - 33.849
     - -
     - -
     - -
     - -
   * - ``power_slow_mw``
     - 21.805
     - -
     - -
     - -
     - -
   * - ``registers``
     - 976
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
     - 1.026
     - -
     - -
     - -
     - -
   * - ``setup_slack_slow_ns``
     - 0.2536
     - -
     - -
     - -
     - -
   * - ``utilisation_pct``
     - 42.4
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
     - 17
     - -
     - -
     - -
     - -
   * - ``cpu_s``
     - 78.4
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
     - 2.7152
     - 2.2447
     - 4.0613
     - 2.099
     - -
   * - ``compared_error_ps``
     - 55.501
     - 55.322
     - 49.43
     - 55.562
     - -
   * - ``correction_ps``
     - 45.496
     - 35.752
     - 51.818
     - 43.076
     - -
   * - ``count_errors``
     - 0
     - 0
     - 0
     - 0
     - -
   * - ``cpu_compare_s``
     - 0.76
     - 0.92
     - 0.82
     - 0.69
     - -
   * - ``cpu_fit_s``
     - 93.35
     - 92.18
     - 105.08
     - 106.36
     - -
   * - ``cpu_settle_s``
     - 670.1
     - 641.47
     - 725.75
     - 701.86
     - -
   * - ``cpu_transistors_s``
     - 669.42
     - 598.93
     - 823.22
     - 892.27
     - -
   * - ``cpu_tuning_s``
     - 79.47
     - 89.02
     - 121.88
     - 106.44
     - -
   * - ``divider_delay_ps``
     - 466.55
     - 364.68
     - 352.27
     - 368.21
     - -
   * - ``drift_ps_per_cycle``
     - 0.050971
     - -0.0046963
     - 0.042348
     - 0.062763
     - -
   * - ``dry_offset_ppm``
     - 1.3919
     - -5.802
     - 64.477
     - 72.054
     - -
   * - ``freq_error_before_ppm``
     - -0.81511
     - 1.5036
     - 0.58188
     - -0.83491
     - -
   * - ``freq_error_ppm``
     - 0.63497
     - 0.53989
     - 0.68061
     - 0.0089973
     - -
   * - ``freq_error_se_ppm``
     - 0.078585
     - 0.095496
     - 0.35011
     - 0.22141
     - -
   * - ``freq_error_signed_ppm``
     - -0.63497
     - -0.53989
     - 0.68061
     - -0.0089973
     - -
   * - ``g_codes``
     - 1013.7
     - 861.02
     - 1209.3
     - 906.93
     - -
   * - ``icp_a``
     - 0.00023439
     - 0.00021702
     - 0.00027172
     - 0.00021234
     - -
   * - ``judged_cycles``
     - 32
     - 32
     - 80
     - 32
     - -
   * - ``judged_from_us``
     - 2.6582
     - 2.7223
     - 2.4022
     - 2.6583
     - -
   * - ``kvco_hz_per_v``
     - 91988000.0
     - 79002000.0
     - 100680000.0
     - 97468000.0
     - -
   * - ``output_error_ppm``
     - -0.63497
     - -0.53989
     - 0.68061
     - -0.0089973
     - -
   * - ``output_hz``
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - -
   * - ``phase_error_ps``
     - 10.984
     - 21.449
     - 18.096
     - 15.366
     - -
   * - ``phase_error_signed_ps``
     - -10.984
     - -21.449
     - -18.096
     - -15.366
     - -
   * - ``power_mw``
     - 14.015
     - 12.319
     - 15.928
     - 10.795
     - -
   * - ``refbuf_delay_ps``
     - 171.38
     - 228.58
     - 132.27
     - 224.21
     - -
   * - ``settle_end_us``
     - 2.92
     - 2.984
     - 3.048
     - 2.92
     - -
   * - ``settle_points``
     - 52435
     - 47677
     - 56416
     - 49334
     - -
   * - ``start_error_ps``
     - 40.265
     - 39.682
     - 40.442
     - 40.114
     - -
   * - ``start_ppm``
     - -6.3714
     - 0.58704
     - -5.2935
     - -7.8453
     - -
   * - ``step_error_pct``
     - 13.5
     - 13.98
     - 13.07
     - 17.12
     - -
   * - ``varactor_ff``
     - 22.922
     - 23.348
     - 22.716
     - 21.292
     - -
   * - ``vctrl_move_mv``
     - 19.805
     - 30.445
     - 12.839
     - 25.543
     - -
   * - ``vctrl_run_v``
     - 0.61807
     - 0.69568
     - 0.63446
     - 0.63173
     - -
   * - ``vctrl_v``
     - 0.61812
     - 0.6954
     - 0.63689
     - 0.63452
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
     - 0.18405
     - 0.18405
     - 0.18405
     - 0.18405
     - 0.18405
   * - ``bw_max_mhz``
     - 2.4077
     - 2.0601
     - 2.3532
     - 2.1284
     - 2.1911
   * - ``bw_min_mhz``
     - 1.6709
     - 1.6876
     - 1.8865
     - 1.652
     - 1.7457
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
     - 392.17
     - 404.98
     - 447.16
     - 450.9
     - 408.41
   * - ``divider_pushing_ps_per_mv``
     - -0.65591
     - -0.89914
     - -0.44767
     - -1.1961
     - -0.51185
   * - ``dtc_comparator_jitter_fs``
     - 1063
     - 1541.2
     - 747.81
     - 1144.8
     - 1260.7
   * - ``dtc_inl_ps``
     - 0.26468
     - 0.3174
     - 0.16418
     - 0.458
     - 0.37828
   * - ``dtc_jitter_fs``
     - 2091.4
     - 2724.9
     - 1621.5
     - 2416.8
     - 4293.6
   * - ``dtc_pushing_ps_per_mv``
     - 0.41671
     - 0.58075
     - 0.31063
     - 0.90347
     - 0.30591
   * - ``dtc_step_ps``
     - 0.26075
     - 0.30711
     - 0.2187
     - 0.29155
     - 0.21644
   * - ``feedback_delay_ps``
     - 1213
     - 1505.2
     - 944.17
     - 1641.2
     - 922.28
   * - ``frac_spur_dbc``
     - -58.679
     - -57.735
     - -61.195
     - -50.988
     - -51.124
   * - ``icp_step_ua``
     - 14.263
     - 12.497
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
     - 1.3452
     - 1.7962
     - 1.0074
     - 1.5046
     - 2.8571
   * - ``jitter_int_ps``
     - 1.2837
     - 1.7921
     - 1.0072
     - 1.5029
     - 2.8566
   * - ``kpush_mhz_per_v``
     - 2.9256
     - 5.7795
     - 2.8606
     - 2.3834
     - 4.1666
   * - ``kvco_max_mhz_per_v``
     - 104.06
     - 99.898
     - 105.32
     - 103.83
     - 98.933
   * - ``kvco_min_mhz_per_v``
     - 71.803
     - 76.091
     - 83.085
     - 75.391
     - 77.23
   * - ``l1mhz_dbc``
     - -115.61
     - -111.08
     - -117.45
     - -116.76
     - -111.26
   * - ``lock_error_ppm``
     - 0.63843
     - 0.52902
     - 0.6816
     - 0.85796
     - 2.0515
   * - ``lock_time_us``
     - 15.424
     - 15.424
     - 15.424
     - 15.424
     - 15.424
   * - ``outbuf_pushing_ps_per_v``
     - 9.8767
     - 10.486
     - 8.918
     - 16.787
     - 9.9909
   * - ``pm_min_deg``
     - 60.843
     - 62.068
     - 59.689
     - 61.804
     - 59.267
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
     - -36.204
     - -35.151
     - -37.887
     - -33.113
     - -37.463
   * - ``tail_2f0_l1mhz_dbc``
     - -121.22
     - -117.06
     - -121.76
     - -121.56
     - -117.31
   * - ``tail_l1mhz_dbc``
     - -114.92
     - -118.03
     - -110.95
     - -111
     - -115.05
   * - ``tail_push_mhz_per_ma``
     - 1.9868
     - 1.719
     - 4.1106
     - 3.9704
     - 2.4933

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
     - 171.46
     - 202.4
     - 193.15
     - 156.39
     - 213.49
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
     - 83.052
     - 86.628
     - 101.33
     - 96.223
     - 89.738
   * - ``mismatch_035_pct``
     - 0.47288
     - 0.13977
     - 1.7041
     - 0.38611
     - 1.1847
   * - ``mismatch_085_pct``
     - 0.015951
     - 0.31408
     - 0.75059
     - 0.18483
     - 0.45147
   * - ``ref_spur_dbc``
     - -94.841
     - -89.26
     - -89.791
     - -95.354
     - -87.726
   * - ``reset_pulse_ps``
     - 178.5
     - 227.16
     - 132.43
     - 244.02
     - 139.82
   * - ``static_phase_ps``
     - -6.2417
     - -9.4561
     - -6.6537
     - -5.2734
     - -9.2381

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
     - 1.8851
     - 1.8841
     - 2.2334
     - 1.8841
     - 2.2896
   * - ``bw_min_mhz``
     - 1.6141
     - 1.6627
     - 1.8358
     - 1.6627
     - 1.8474
   * - ``drift_mhz_max``
     - 3.5608
     - 5.6421
     - 3.0305
     - 5.6421
     - 2.1398
   * - ``vctrl_max_v``
     - 0.73265
     - 0.59131
     - 0.68775
     - 0.59131
     - 0.67126
   * - ``vctrl_min_v``
     - 0.50572
     - 0.52518
     - 0.6625
     - 0.52518
     - 0.65453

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
     - 0.74465
     - 0.7901
     - 0.71602
     - 0.76555
     - 0.70186
   * - ``ct_v``
     - 0.81949
     - 0.82571
     - 0.77563
     - 0.86444
     - 0.75654
   * - ``f_high_ghz``
     - 4.2003
     - 4.0119
     - 4.3938
     - 4.0195
     - 4.4016
   * - ``f_low_ghz``
     - 3.5091
     - 3.5833
     - 3.6904
     - 3.3532
     - 3.69
   * - ``first_band``
     - 0
     - 14
     - 0
     - 0
     - 0
   * - ``kvco_max_mhz_per_v``
     - 93.095
     - 93.835
     - 101.51
     - 95.197
     - 96.694
   * - ``kvco_min_mhz_per_v``
     - 54.585
     - 56.306
     - 47.046
     - 51.469
     - 58.054
   * - ``overlap_min_mhz``
     - 16.68
     - 12.938
     - 11.184
     - 13.931
     - 17.574
   * - ``power_mw``
     - 3.9556
     - 3.8668
     - 4.0729
     - 2.5886
     - 5.0614
   * - ``startup_ns``
     - 3.6206
     - 9.0369
     - 2.4389
     - 4.611
     - 2.9444
   * - ``step_max_mhz``
     - 26.546
     - 25.987
     - 27.457
     - 25.916
     - 27.029
   * - ``vbc_margin_v``
     - 0.33169
     - 0.47113
     - 0.36541
     - 0.36068
     - 0.43598
   * - ``vbc_max_v``
     - 0.52059
     - 0.34295
     - 0.52448
     - 0.54864
     - 0.34649
   * - ``vbe_on_v``
     - 0.85228
     - 0.81407
     - 0.88989
     - 0.90932
     - 0.78247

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
     - 3.4682
     - 8.0679
     - 4.2787
     - 5.7803
     - 5.5334
   * - ``osc_frequency_ghz``
     - 3.8509
     - 3.8515
     - 3.852
     - 3.8505
     - 3.8521
   * - ``outbuf_duty_pct``
     - 49.714
     - 52.32
     - 49.725
     - 51.741
     - 49.915
   * - ``outbuf_power_mw``
     - 2.7978
     - 2.2512
     - 3.3544
     - 2.2236
     - 2.8873
   * - ``outbuf_pushing_ps_per_v``
     - 9.9296
     - 10.629
     - 8.8698
     - 16.387
     - 9.8398
   * - ``supply_spur_dbc``
     - -55.218
     - -47.885
     - -53.394
     - -50.782
     - -51.161
   * - ``vcobuf_power_mw``
     - 1.7876
     - 1.4603
     - 2.1404
     - 1.3874
     - 1.8469
   * - ``vcobuf_swing_v``
     - 0.42151
     - 0.33496
     - 0.44224
     - 0.39718
     - 0.35809

.. results: end
