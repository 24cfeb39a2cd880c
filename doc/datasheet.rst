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
  the operating point of seven channels from N.f = 30.0 to 31.5 and of the
  channels at the top and bottom of every band's share, each tuning point read
  12 ns after the tank is kicked, when the varactor gates have settled, pump current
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
bandwidth rows over the corners and over the temperature hold (next section). The loop and
model benches use the band's code. The ``pfdcp`` bench measures the reference
spur and the pump current at code 16; the project rows ``pump_current_low``
and ``pump_current_high`` hold the current within 200 to 300 uA over vctrl
0.35 to 0.85 V, the range in which the model's bandwidth rows hold at typ.

Temperature hold
----------------

Band search chooses the band once, at vctrl 0.60 V, and the logic searches
again only when lock is lost. The channel at the edge of a band's share (half a
final count beyond the midpoint of two neighbouring bands at 0.60 V) locks
about 0.15 V from the search point, and a band chosen at one end of -40 to
105 C and held while the die reaches the other moves the lock point a further
4 to 7 MHz. The ``temphold`` bench covers exactly these cases: the range's ends
and the top and bottom of every band's share across the range, each locked in
its band at the temperature where it was chosen and held at the other end,
for tt, ss and ff (with typ, wcs and bcs passives) at 1.14 and 1.26 V. Its rows
hold vctrl within 0.35 to 0.85 V and the loop bandwidth within 1.5 to 3 MHz
with at least 50 deg of phase margin there. It does not cover a band chosen at
an intermediate temperature, the supply moving while a band is held, the
passive crossings (ss with bcs, ff with wcs), or the loop's own transient as
the die warms; the loop bench locks at the corner's temperature only.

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
known to stay under 50 mW only if the logic takes under 35.3 mW there; at the
fast corners the two estimates add to 56.2 mW (CI run of ecabbc8).

Results
-------

Bandwidth is the closed-loop -3 dB frequency of the jitter transfer, reference to output.

.. results: generated by doc/tables.tcl, do not edit

Figures from the sign-off run of commit ecabbc8 (``make check`` in CI),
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
     - 1.653 at cold (typ 1.672, slow 1.687, fast 1.889, cold 1.653, hot 1.745)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``bandwidth_high``
     - at most 3.0 MHz
     - 2.41 at typ (typ 2.41, slow 2.059, fast 2.357, cold 2.13, hot 2.191)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 59.28 at hot (typ 60.81, slow 62.08, fast 59.63, cold 61.77, hot 59.28)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional``
     - at most 2.0 ps
     - 0.6858 at cold (typ 0.53, slow 0.6507, fast 0.458, cold 0.6858, hot 0.4761)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_integer``
     - at most 2.0 ps
     - 0.6849 at cold (typ 0.5263, slow 0.6497, fast 0.4534, cold 0.6849, hot 0.4755)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_stretch``
     - at most 1.5 ps
     - 0.6858 at cold (typ 0.53, slow 0.6507, fast 0.458, cold 0.6858, hot 0.4761)
     - met (stretch)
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
     - -50.46 at slow (typ -55.63, slow -50.46, fast -53.38, cold -50.78, hot -54.23)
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
     - -36.55 at cold (typ -38.77, slow -37.44, fast -41.17, cold -36.55, hot -39.67)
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
     - 0.7031 at typ (typ 0.7031, slow 0.1811, fast 0.5108, cold 0.3486, hot 0.3662)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``power``
     - at most 50 mW
     - 14.66 at typ (typ 14.66)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``dtc_range``
     - at least 320 ps
     - 375.4 at hot (typ 464.7, slow 540.6, fast 396.4, cold 524.7, hot 375.4)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step``
     - at most 1.0 ps
     - 0.4231 at slow (typ 0.3117, slow 0.4231, fast 0.2987, cold 0.3247, hot 0.3004)
     - met
     - extracted layout
     - dtc
   * - ``dtc_step_mismatch``
     - at most 1.0 ps
     - 0.558 at typ sample 5 (typ sample 1 0.3975, typ sample 2 0.3038, typ sample 3 0.4683, typ sample 4 0.4837, typ sample 5 0.558, typ sample 6 0.3766)
     - met; no figure at slow, fast, cold, hot
     - extracted layout
     - dtc
   * - ``lock_typical``
     - at most 5.0 ppm
     - 0.536 at typ (typ 0.536)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_typical_phase``
     - at most 50 ps
     - 16.17 at typ (typ 16.17)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock``
     - at most 5.0 ppm
     - 9.686 at slow (typ 0.536, slow 9.686, fast 0.5836, cold 1.152)
     - unmet, open: 9.69 ppm at slow against 5 ppm (loop bench, CI run of ecabbc8, and signoff sim of d017da4, build/lc-slow1: judged window 2.979 to 3.235 us, standard error 0.48 ppm, after a change of the four-cycle fb - ref pattern at 3.06 us); the same deck with a 100 ps largest step reads 1.52 ppm, so the figure follows the solver's step pattern (see loop-options-check); 0.54 ppm at typ, 0.58 at fast and 1.15 at cold in the CI run of ecabbc8; met at slow with the old start in the CI run of 97e3556; two attempts recorded (the 100 ps step on the slow deck; the whole bench at 100 ps, which met the row at typ, slow and fast, 1.52 ppm at slow, but stopped at cold with Timestep too small; design notes, Lock figure at slow caught a wander of the locked loop)
     - schematic, DTC extracted layout
     - loop
   * - ``lock_phase``
     - at most 50 ps
     - 24.7 at slow (typ 16.17, slow 24.7, fast 12.79, cold 20.22)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``model_agreement``
     - at most 20 %
     - 14.36 at cold (typ 12.92, slow 13.36, fast 12.53, cold 14.36)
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
     - 0.1898 at typ (typ 0.1898, slow 0.1898, fast 0.1898, cold 0.1898, hot 0.1898)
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
     - 0.3903 at typ (typ 0.3903)
     - met
     - routed layout
     - flow
   * - ``logic_hold_slow``
     - at least 0 ns
     - 0.2378 at typ (typ 0.2378)
     - met
     - routed layout
     - flow
   * - ``logic_setup_fast``
     - at least 0 ns
     - 1.021 at typ (typ 1.021)
     - met
     - routed layout
     - flow
   * - ``logic_hold_fast``
     - at least 0 ns
     - 0.0993 at typ (typ 0.0993)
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
     - 1.614 at typ (typ 1.614, slow 1.664, fast 1.836, cold 1.664, hot 1.847)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_bandwidth_high``
     - at most 3.0 MHz
     - 2.292 at hot (typ 1.885, slow 1.883, fast 2.237, cold 1.883, hot 2.292)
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
   * - ``dtc_jitter``
     - at most 500 fs
     - 879.7 at slow (typ 707.4, slow 879.7, fast 559.8, cold 854.7, hot 587.1)
     - unmet, open: 707 fs at typ, 880 at slow, 560 at fast, 855 at cold and 587 at hot against 500 fs (model bench, extracted redesigned DTC, CI runs of 97e3556 and ecabbc8, the ramp weighted over the codes in use): the ramp current's noise (XMS's own channel noise and its gate filter's kT/C) and the comparator's each take about half; attempts recorded in the design notes (DTC redesign for noise and matching): a filtered, degenerated ramp source at 400 uA, a wider comparator with a resistive load, a longer filter resistor, a larger filter capacitor and a narrower ramp device; the ramp is longest and slowest at slow and cold, where the bias current and the MIM capacitance move together
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_design``
     - at most 1.0 ps
     - 0.6858 at cold (typ 0.53, slow 0.6507, fast 0.458, cold 0.6858, hot 0.4761)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``dtc_step_drawn``
     - at most 1.0 ps
     - 0.4231 at slow (typ 0.3117, slow 0.4231, fast 0.2987, cold 0.3247, hot 0.3076)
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
     - cold
     - 298
   * - dtc
     - fast
     - 277
   * - dtc
     - hot
     - 252
   * - dtc
     - slow
     - 251
   * - dtc
     - typ
     - 266
   * - dtc
     - typ_sample_1
     - 196
   * - dtc
     - typ_sample_2
     - 195
   * - dtc
     - typ_sample_3
     - 195
   * - dtc
     - typ_sample_4
     - 197
   * - dtc
     - typ_sample_5
     - 191
   * - dtc
     - typ_sample_6
     - 192
   * - flow
     - typ
     - 1405
   * - logic
     - typ
     - 72
   * - loop
     - cold
     - 1992
   * - loop
     - fast
     - 1612
   * - loop
     - slow
     - 1544
   * - loop
     - typ
     - 1810
   * - model
     - cold
     - 494
   * - model
     - fast
     - 501
   * - model
     - hot
     - 448
   * - model
     - slow
     - 462
   * - model
     - typ
     - 447
   * - pfdcp
     - cold
     - 57
   * - pfdcp
     - fast
     - 50
   * - pfdcp
     - hot
     - 43
   * - pfdcp
     - slow
     - 47
   * - pfdcp
     - typ
     - 45
   * - pfdcp
     - typ_sample_1
     - 41
   * - pfdcp
     - typ_sample_2
     - 43
   * - pfdcp
     - typ_sample_3
     - 44
   * - pfdcp
     - typ_sample_4
     - 36
   * - pfdcp
     - typ_sample_5
     - 50
   * - pfdcp
     - typ_sample_6
     - 53
   * - temphold
     - cold
     - 112
   * - temphold
     - fast
     - 137
   * - temphold
     - hot
     - 114
   * - temphold
     - slow
     - 110
   * - temphold
     - typ
     - 111
   * - vco
     - cold
     - 167
   * - vco
     - fast
     - 219
   * - vco
     - hot
     - 164
   * - vco
     - slow
     - 159
   * - vco
     - typ
     - 143
   * - vcobuf
     - cold
     - 100
   * - vcobuf
     - fast
     - 106
   * - vcobuf
     - hot
     - 82
   * - vcobuf
     - slow
     - 82
   * - vcobuf
     - typ
     - 85
   * - logic (fault band_search_half_target)
     - typ
     - 74
   * - dtc (fault dtc_unit_grounded)
     - cold
     - 290
   * - dtc (fault dtc_unit_grounded)
     - fast
     - 267
   * - dtc (fault dtc_unit_grounded)
     - hot
     - 250
   * - dtc (fault dtc_unit_grounded)
     - slow
     - 256
   * - dtc (fault dtc_unit_grounded)
     - typ
     - 272
   * - pfdcp (fault pump_mirror_half)
     - cold
     - 47
   * - pfdcp (fault pump_mirror_half)
     - fast
     - 53
   * - pfdcp (fault pump_mirror_half)
     - hot
     - 43
   * - pfdcp (fault pump_mirror_half)
     - slow
     - 42
   * - pfdcp (fault pump_mirror_half)
     - typ
     - 55
   * - logic (fault ref_beat_rising)
     - typ
     - 90
   * - dtc (drawn)
     - cold
     - 200
   * - dtc (drawn)
     - fast
     - 187
   * - dtc (drawn)
     - hot
     - 173
   * - dtc (drawn)
     - slow
     - 175
   * - dtc (drawn)
     - typ
     - 187
   * - all
     -
     - 18358 (306.0 min)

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
     - 0.2723
     - 0.2737
     - 0.3129
     - 0.2978
     - 0.2464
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
     - 14.66
     - 12.78
     - 16.87
     - 11.36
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
     - 6.118
     - 5.199
     - 7.298
     - 5.16
     - -
     - schematic, DTC extracted layout
     - loop, vco, vcobuf
   * - Active area estimate from device sizes
     - mm2
     - 0.1898
     - 0.1898
     - 0.1898
     - 0.1898
     - 0.1898
     - model
     - model
   * - DTC as drawn (signoff's area)
     - um2
     - 5875
     - 5875
     - 5875
     - 5875
     - 5875
     - extracted layout
     - dtc
   * - Power, logic, at the Liberty corners (default activity)
     - mW
     - -
     - 25.24
     - 39.29
     - -
     - -
     - routed layout
     - flow
   * - Logic: cells, and their area
     - count, um2
     - 8832, 1.328e+05
     - -
     - -
     - -
     - -
     - routed layout
     - flow
   * - Logic: die area
     - um2
     - 3.557e+05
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
     - 1293.3
     - 1484
     - 1088.5
     - 1740.3
     - 905.34
   * - ``delay_max_ps``
     - 1758
     - 2024.7
     - 1484.8
     - 2265.1
     - 1280.8
   * - ``inl_ps``
     - 0.26182
     - 0.39921
     - 0.29164
     - 0.23161
     - 0.16447
   * - ``load_shift_ps``
     - 9.0829
     - 11.472
     - 7.1624
     - 9.9659
     - 8.9842
   * - ``memory_ps``
     - 0.043423
     - 0.11297
     - 0.039574
     - 0.11441
     - 0.10394
   * - ``pushing_ps_per_mv``
     - 0.27227
     - 0.27374
     - 0.31294
     - 0.29776
     - 0.24637
   * - ``ramp_margin_v``
     - 0.25335
     - 0.18538
     - 0.29686
     - 0.29705
     - 0.1327
   * - ``ramp_wiring_ff``
     - 82.767
     - 82.767
     - 82.767
     - 82.767
     - 82.767
   * - ``range_ps``
     - 464.73
     - 540.63
     - 396.39
     - 524.73
     - 375.45
   * - ``step_max_ps``
     - 0.31169
     - 0.42306
     - 0.29873
     - 0.32467
     - 0.3004
   * - ``step_mean_ps``
     - 0.22703
     - 0.26411
     - 0.19365
     - 0.25634
     - 0.18341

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
     - 132800.0
     - -
     - -
     - -
     - -
   * - ``cells``
     - 8832
     - -
     - -
     - -
     - -
   * - ``core_area_um2``
     - 313640.0
     - -
     - -
     - -
     - -
   * - ``die_area_um2``
     - 355660.0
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
     - 1404.7
     - -
     - -
     - -
     - -
   * - ``flow_wall_s``
     - 950.4
     - -
     - -
     - -
     - -
   * - ``hold_slack_fast_ns``
     - 0.0993
     - -
     - -
     - -
     - -
   * - ``hold_slack_slow_ns``
     - 0.2378
     - -
     - -
     - -
     - -
   * - ``power_fast_mw``
     - 39.292
     - -
     - -
     - -
     - -
   * - ``power_slow_mw``
     - 25.24
     - -
     - -
     - -
     - -
   * - ``registers``
     - 999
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
     - 1.0207
     - -
     - -
     - -
     - -
   * - ``setup_slack_slow_ns``
     - 0.3903
     - -
     - -
     - -
     - -
   * - ``utilisation_pct``
     - 42.3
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
     - 20
     - -
     - -
     - -
     - -
   * - ``cpu_s``
     - 71.4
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
     - 203.76
     - 281.95
     - 143.01
     - 265.7
     - -
   * - ``c1_move_mv``
     - 2.7214
     - 2.2376
     - 4.0652
     - 2.092
     - -
   * - ``compared_error_ps``
     - 55.509
     - 55.062
     - 48.998
     - 54.712
     - -
   * - ``correction_ps``
     - 45.137
     - 35.286
     - 51.108
     - 41.932
     - -
   * - ``count_errors``
     - 0
     - 0
     - 0
     - 0
     - -
   * - ``cpu_compare_s``
     - 0.49
     - 0.5
     - 0.54
     - 0.51
     - -
   * - ``cpu_fit_s``
     - 95.38
     - 92.85
     - 109.08
     - 120.21
     - -
   * - ``cpu_settle_s``
     - 977.98
     - 767.18
     - 627.38
     - 864.84
     - -
   * - ``cpu_transistors_s``
     - 625.54
     - 581.23
     - 767.76
     - 895.16
     - -
   * - ``cpu_tuning_s``
     - 65.75
     - 72.1
     - 89.59
     - 84.14
     - -
   * - ``divider_delay_ps``
     - 471.76
     - 371.8
     - 356.01
     - 374.85
     - -
   * - ``drift_ps_per_cycle``
     - 0.04821
     - -0.0057042
     - 0.041456
     - 0.11606
     - -
   * - ``dry_offset_ppm``
     - 1.0616
     - -5.9431
     - 64.071
     - 79.76
     - -
   * - ``freq_error_before_ppm``
     - 1.7418
     - 0.23286
     - -0.64035
     - 2.1282
     - -
   * - ``freq_error_ppm``
     - 0.53598
     - 9.6856
     - 0.58361
     - 1.1521
     - -
   * - ``freq_error_se_ppm``
     - 0.33121
     - 0.48384
     - 0.23179
     - 0.46863
     - -
   * - ``freq_error_signed_ppm``
     - 0.53598
     - -9.6856
     - -0.58361
     - 1.1521
     - -
   * - ``g_codes``
     - 1164.9
     - 1001.2
     - 1365.6
     - 1031.8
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
     - 32
     - 32
     - -
   * - ``judged_from_us``
     - 3.5553
     - 2.9794
     - 2.083
     - 2.7237
     - -
   * - ``kvco_hz_per_v``
     - 91988000.0
     - 79002000.0
     - 100680000.0
     - 97468000.0
     - -
   * - ``output_error_ppm``
     - 0.53598
     - -9.6856
     - -0.58361
     - 1.1521
     - -
   * - ``output_hz``
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - -
   * - ``phase_error_ps``
     - 16.168
     - 24.702
     - 12.791
     - 20.224
     - -
   * - ``phase_error_signed_ps``
     - -16.168
     - -24.702
     - -12.791
     - -20.224
     - -
   * - ``power_mw``
     - 14.659
     - 12.778
     - 16.866
     - 11.36
     - -
   * - ``refbuf_delay_ps``
     - 171.38
     - 228.58
     - 132.27
     - 224.21
     - -
   * - ``settle_end_us``
     - 3.816
     - 3.24
     - 2.344
     - 2.984
     - -
   * - ``settle_points``
     - 67963
     - 51585
     - 43665
     - 49331
     - -
   * - ``start_error_ps``
     - 40.845
     - 40.01
     - 40.296
     - 40.171
     - -
   * - ``start_ppm``
     - -6.0262
     - 0.71303
     - -5.1819
     - -14.507
     - -
   * - ``step_error_pct``
     - 12.92
     - 13.36
     - 12.53
     - 14.36
     - -
   * - ``varactor_ff``
     - 22.922
     - 23.348
     - 22.716
     - 21.292
     - -
   * - ``vctrl_move_mv``
     - 19.894
     - 30.437
     - 12.902
     - 25.711
     - -
   * - ``vctrl_run_v``
     - 0.61808
     - 0.69568
     - 0.63448
     - 0.63143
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
     - 0.18978
     - 0.18978
     - 0.18978
     - 0.18978
     - 0.18978
   * - ``bw_max_mhz``
     - 2.4098
     - 2.0595
     - 2.3569
     - 2.1304
     - 2.1905
   * - ``bw_min_mhz``
     - 1.6718
     - 1.6871
     - 1.8887
     - 1.6532
     - 1.7454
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
     - 447.31
     - 462.46
     - 500.95
     - 494.48
     - 447.92
   * - ``divider_pushing_ps_per_mv``
     - -0.65591
     - -0.89914
     - -0.44767
     - -1.1961
     - -0.51185
   * - ``dtc_comparator_jitter_fs``
     - 446.09
     - 614.16
     - 313.37
     - 511.6
     - 408.12
   * - ``dtc_inl_ps``
     - 0.29078
     - 0.40229
     - 0.28682
     - 0.47251
     - 0.2591
   * - ``dtc_jitter_fs``
     - 707.38
     - 879.67
     - 559.81
     - 854.7
     - 587.11
   * - ``dtc_pushing_ps_per_mv``
     - 0.081926
     - 0.12309
     - 0.008879
     - 0.096152
     - 0.057515
   * - ``dtc_step_ps``
     - 0.22697
     - 0.26406
     - 0.19358
     - 0.25625
     - 0.18341
   * - ``feedback_delay_ps``
     - 1284.2
     - 1472.5
     - 1081.3
     - 1730.3
     - 896.38
   * - ``frac_spur_dbc``
     - -55.628
     - -50.464
     - -53.379
     - -50.781
     - -54.235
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
     - 0.52996
     - 0.65072
     - 0.45795
     - 0.68578
     - 0.47609
   * - ``jitter_int_ps``
     - 0.52626
     - 0.64966
     - 0.45342
     - 0.68492
     - 0.47555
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
     - 0.70314
     - 0.1811
     - 0.51075
     - 0.34856
     - 0.36621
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
     - 60.815
     - 62.083
     - 59.628
     - 61.77
     - 59.278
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
     - -38.769
     - -37.439
     - -41.17
     - -36.548
     - -39.672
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
     - 1.885
     - 1.8835
     - 2.2367
     - 1.8835
     - 2.2922
   * - ``bw_min_mhz``
     - 1.614
     - 1.6639
     - 1.8359
     - 1.6639
     - 1.847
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
