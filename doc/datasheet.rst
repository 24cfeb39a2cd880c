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
fast corners the two estimates add to 56.2 mW (CI run of 5a0176b).

Results
-------

Bandwidth is the closed-loop -3 dB frequency of the jitter transfer, reference to output.

.. results: generated by doc/tables.tcl, do not edit

Figures from the sign-off run of commit 5a0176b (``make check`` in CI),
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
     - 3.685 at hot (typ 3.504, slow 3.584, fast 3.679, cold 3.347, hot 3.685)
     - met
     - schematic
     - vco
   * - ``range_high``
     - at least 3.9375 GHz
     - 4.019 at slow (typ 4.204, slow 4.019, fast 4.395, cold 4.025, hot 4.403)
     - met
     - schematic
     - vco
   * - ``band_overlap``
     - at least 1.0 MHz
     - 17.13 at slow (typ 21.81, slow 17.13, fast 29.32, cold 20.7, hot 23.91)
     - met
     - schematic
     - vco
   * - ``bandwidth_low``
     - at least 1.5 MHz
     - 1.768 at slow (typ 2.001, slow 1.768, fast 2.204, cold 1.971, hot 1.91)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``bandwidth_high``
     - at most 3.0 MHz
     - 2.513 at fast (typ 2.373, slow 2.007, fast 2.513, cold 2.294, hot 2.111)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``phase_margin``
     - at least 50 deg
     - 60.04 at hot (typ 61.59, slow 62.12, fast 60.62, cold 61.63, hot 60.04)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional``
     - at most 2.0 ps
     - 0.6655 at cold (typ 0.5287, slow 0.6554, fast 0.4289, cold 0.6655, hot 0.4986)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_integer``
     - at most 2.0 ps
     - 0.6641 at cold (typ 0.5282, slow 0.6546, fast 0.427, cold 0.6641, hot 0.498)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_stretch``
     - at most 1.5 ps
     - 0.6655 at cold (typ 0.5287, slow 0.6554, fast 0.4289, cold 0.6655, hot 0.4986)
     - met (stretch)
     - model, DTC from its extracted layout
     - model
   * - ``reference_spur``
     - at most -40 dBc
     - -86.85 at hot (typ -92.58, slow -89.38, fast -92.04, cold -96.54, hot -86.85)
     - met
     - schematic
     - pfdcp
   * - ``reference_spur_mismatch``
     - at most -40 dBc
     - -88.69 at typ sample 3 (typ sample 1 -93.78, typ sample 2 -91.78, typ sample 3 -88.69, typ sample 4 -90.98, typ sample 5 -93.64, typ sample 6 -91.3)
     - met; no figure at slow, fast, cold, hot
     - schematic
     - pfdcp
   * - ``fractional_spur``
     - at most -35 dBc
     - -45.93 at slow (typ -53.61, slow -45.93, fast -52.61, cold -53.25, hot -52.38)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``supply_spur``
     - at most -40 dBc
     - -45.42 at slow (typ -52.55, slow -45.42, fast -56.9, cold -52.72, hot -51.34)
     - met
     - schematic
     - vcobuf
   * - ``supply_spur_stretch``
     - at most -50 dBc
     - -45.42 at slow (typ -52.55, slow -45.42, fast -56.9, cold -52.72, hot -51.34)
     - unmet (stretch)
     - schematic
     - vcobuf
   * - ``supply_spur_all_paths``
     - at most -40 dBc
     - -36.01 at cold (typ -38.79, slow -37.55, fast -38.75, cold -36.01, hot -39.5)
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
     - 0.7868 at hot (typ 0.3213, slow 0.6353, fast 0.5642, cold 0.4655, hot 0.7868)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``power``
     - at most 50 mW
     - 14.65 at typ (typ 14.65)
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
     - 0.3795 at typ (typ 0.3795)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_typical_phase``
     - at most 50 ps
     - 13.8 at typ (typ 13.8)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock``
     - at most 5.0 ppm
     - 1.408 at slow (typ 0.3795, slow 1.408, fast 1.296, cold 0.06984)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``lock_phase``
     - at most 50 ps
     - 22.13 at slow (typ 13.8, slow 22.13, fast 12.54, cold 17.78)
     - met
     - schematic, DTC extracted layout
     - loop
   * - ``model_agreement``
     - at most 20 %
     - 14.5 at cold (typ 13.13, slow 12.89, fast 12.25, cold 14.5)
     - met
     - model against schematic, DTC extracted layout
     - loop
   * - ``static_phase_error``
     - reported
     - -9.52 at hot (typ -6.27, slow -8.696, fast -5.332, cold -5.375, hot -9.52)
     - reported
     - schematic
     - pfdcp
   * - ``area``
     - reported
     - 0.1967 at typ (typ 0.1967, slow 0.1967, fast 0.1967, cold 0.1967, hot 0.1967)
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
     - 0.3447 at typ (typ 0.3447, slow 0.4792, fast 0.3904, cold 0.383, hot 0.4458)
     - met
     - schematic
     - vco
   * - ``temperature_hold_vctrl_low``
     - at least 0.35 V
     - 0.4449 at slow (typ 0.4649, slow 0.4449, fast 0.466, cold 0.4468, hot 0.4775)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_vctrl_high``
     - at most 0.85 V
     - 0.7832 at slow (typ 0.7685, slow 0.7832, fast 0.7178, cold 0.7746, hot 0.7207)
     - met
     - schematic
     - temphold
   * - ``temperature_hold_bandwidth_low``
     - at least 1.5 MHz
     - 1.704 at slow (typ 1.758, slow 1.704, fast 1.896, cold 1.797, hot 1.909)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_bandwidth_high``
     - at most 3.0 MHz
     - 2.503 at hot (typ 2.495, slow 2.325, fast 2.501, cold 2.35, hot 2.503)
     - met
     - model on schematic tuning
     - temphold
   * - ``temperature_hold_phase_margin``
     - at least 50 deg
     - 60.01 at fast (typ 61.25, slow 61.58, fast 60.01, cold 61.67, hot 60.03)
     - met
     - schematic
     - temphold
   * - ``share_edge_vctrl_low``
     - at least 0.35 V
     - 0.4551 at cold (typ 0.4664, slow 0.4582, fast 0.4818, cold 0.4551, hot 0.4844)
     - met
     - schematic
     - temphold
   * - ``share_edge_vctrl_high``
     - at most 0.85 V
     - 0.745 at cold (typ 0.7315, slow 0.7413, fast 0.7143, cold 0.745, hot 0.7106)
     - met
     - schematic
     - temphold
   * - ``share_edge_bandwidth_low``
     - at least 1.5 MHz
     - 1.771 at slow (typ 1.812, slow 1.771, fast 1.896, cold 1.824, hot 1.909)
     - met
     - schematic
     - temphold
   * - ``share_edge_bandwidth_high``
     - at most 3.0 MHz
     - 2.501 at fast (typ 2.495, slow 2.269, fast 2.501, cold 2.317, hot 2.498)
     - met
     - schematic
     - temphold
   * - ``share_edge_phase_margin``
     - at least 50 deg
     - 60.01 at fast (typ 61.38, slow 61.66, fast 60.01, cold 61.73, hot 60.03)
     - met
     - schematic
     - temphold
   * - ``model_share_edge_bandwidth_low``
     - at least 1.5 MHz
     - 1.768 at slow (typ 2.001, slow 1.768, fast 2.212, cold 1.971, hot 1.951)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``model_share_edge_bandwidth_high``
     - at most 3.0 MHz
     - 2.416 at fast (typ 2.325, slow 1.99, fast 2.416, cold 2.271, hot 2.111)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``model_share_edge_phase_margin``
     - at least 50 deg
     - 60.19 at hot (typ 61.59, slow 62.14, fast 60.63, cold 61.66, hot 60.19)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``model_share_edge_vctrl_low``
     - at least 0.35 V
     - 0.4585 at slow (typ 0.4846, slow 0.4585, fast 0.5049, cold 0.4831, hot 0.4844)
     - met
     - model, DTC from its extracted layout
     - model
   * - ``model_share_edge_vctrl_high``
     - at most 0.85 V
     - 0.7411 at slow (typ 0.7198, slow 0.7411, fast 0.7017, cold 0.7143, hot 0.7108)
     - met
     - model, DTC from its extracted layout
     - model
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
     - unmet, open: 707 fs at typ, 880 at slow, 560 at fast, 855 at cold and 587 at hot against 500 fs (model bench, extracted redesigned DTC, CI runs of 97e3556, ecabbc8, 1910496 and 5a0176b, the ramp weighted over the codes in use): the ramp current's noise (XMS's own channel noise and its gate filter's kT/C) and the comparator's each take about half; attempts recorded in the design notes (DTC redesign for noise and matching): a filtered, degenerated ramp source at 400 uA, a wider comparator with a resistive load, a longer filter resistor, a larger filter capacitor and a narrower ramp device; the ramp is longest and slowest at slow and cold, where the bias current and the MIM capacitance move together
     - model, DTC from its extracted layout
     - model
   * - ``jitter_fractional_design``
     - at most 1.0 ps
     - 0.6655 at cold (typ 0.5287, slow 0.6554, fast 0.4289, cold 0.6655, hot 0.4986)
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
     - 303
   * - dtc
     - fast
     - 284
   * - dtc
     - hot
     - 262
   * - dtc
     - slow
     - 256
   * - dtc
     - typ
     - 272
   * - dtc
     - typ_sample_1
     - 202
   * - dtc
     - typ_sample_2
     - 200
   * - dtc
     - typ_sample_3
     - 201
   * - dtc
     - typ_sample_4
     - 201
   * - dtc
     - typ_sample_5
     - 198
   * - dtc
     - typ_sample_6
     - 197
   * - flow
     - typ
     - 1439
   * - logic
     - typ
     - 73
   * - loop
     - cold
     - 2003
   * - loop
     - fast
     - 1792
   * - loop
     - slow
     - 1552
   * - loop
     - typ
     - 1851
   * - model
     - cold
     - 957
   * - model
     - fast
     - 1098
   * - model
     - hot
     - 847
   * - model
     - slow
     - 868
   * - model
     - typ
     - 856
   * - pfdcp
     - cold
     - 96
   * - pfdcp
     - fast
     - 108
   * - pfdcp
     - hot
     - 87
   * - pfdcp
     - slow
     - 91
   * - pfdcp
     - typ
     - 89
   * - pfdcp
     - typ_sample_1
     - 85
   * - pfdcp
     - typ_sample_2
     - 90
   * - pfdcp
     - typ_sample_3
     - 91
   * - pfdcp
     - typ_sample_4
     - 65
   * - pfdcp
     - typ_sample_5
     - 84
   * - pfdcp
     - typ_sample_6
     - 86
   * - temphold
     - cold
     - 919
   * - temphold
     - fast
     - 1162
   * - temphold
     - hot
     - 1132
   * - temphold
     - slow
     - 945
   * - temphold
     - typ
     - 2136
   * - vco
     - cold
     - 208
   * - vco
     - fast
     - 251
   * - vco
     - hot
     - 179
   * - vco
     - slow
     - 193
   * - vco
     - typ
     - 162
   * - vcobuf
     - cold
     - 118
   * - vcobuf
     - fast
     - 126
   * - vcobuf
     - hot
     - 93
   * - vcobuf
     - slow
     - 92
   * - vcobuf
     - typ
     - 97
   * - logic (fault band_search_half_target)
     - typ
     - 71
   * - dtc (fault dtc_unit_grounded)
     - cold
     - 293
   * - dtc (fault dtc_unit_grounded)
     - fast
     - 269
   * - dtc (fault dtc_unit_grounded)
     - hot
     - 246
   * - dtc (fault dtc_unit_grounded)
     - slow
     - 247
   * - dtc (fault dtc_unit_grounded)
     - typ
     - 262
   * - pfdcp (fault pump_mirror_half)
     - cold
     - 85
   * - pfdcp (fault pump_mirror_half)
     - fast
     - 98
   * - pfdcp (fault pump_mirror_half)
     - hot
     - 79
   * - pfdcp (fault pump_mirror_half)
     - slow
     - 80
   * - pfdcp (fault pump_mirror_half)
     - typ
     - 79
   * - logic (fault ref_beat_rising)
     - typ
     - 87
   * - dtc (drawn)
     - cold
     - 228
   * - dtc (drawn)
     - fast
     - 214
   * - dtc (drawn)
     - hot
     - 198
   * - dtc (drawn)
     - slow
     - 200
   * - dtc (drawn)
     - typ
     - 212
   * - all
     -
     - 27645 (460.8 min)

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
     - 4.713
     - 10.72
     - 2.859
     - 4.622
     - 5.418
     - schematic
     - vcobuf
   * - Oscillator frequency pushing K, as the model takes it
     - MHz/V
     - 2.796
     - 5.948
     - 6.861
     - 1.912
     - 4.921
     - schematic
     - model
   * - Output buffer delay pushing
     - ps/V
     - 9.907
     - 10.54
     - 8.855
     - 16.67
     - 9.918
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
     - -0.656
     - -0.8997
     - -0.4475
     - -1.197
     - -0.5118
     - schematic
     - model
   * - Static phase error before trim
     - ps
     - -6.27
     - -8.696
     - -5.332
     - -5.375
     - -9.52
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
     - 14.65
     - 12.78
     - 16.87
     - 11.36
     - -
     - schematic, DTC extracted layout
     - loop
   * - Power, oscillator
     - mW
     - 3.952
     - 3.865
     - 4.067
     - 2.589
     - 5.061
     - schematic
     - vco
   * - Power, vcobuf
     - mW
     - 1.787
     - 1.459
     - 2.139
     - 1.388
     - 1.846
     - schematic
     - vcobuf
   * - Power, outbuf
     - mW
     - 2.798
     - 2.25
     - 3.354
     - 2.223
     - 2.887
     - schematic
     - vcobuf
   * - Power, other analog blocks (loop less the three above)
     - mW
     - 6.117
     - 5.204
     - 7.304
     - 5.163
     - -
     - schematic, DTC extracted layout
     - loop, vco, vcobuf
   * - Active area estimate from device sizes
     - mm2
     - 0.1967
     - 0.1967
     - 0.1967
     - 0.1967
     - 0.1967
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
     - 1439.2
     - -
     - -
     - -
     - -
   * - ``flow_wall_s``
     - 1160.8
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
     - 72.3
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
     - 2.7205
     - 2.3053
     - 4.2011
     - 2.1062
     - -
   * - ``compared_error_ps``
     - 55.405
     - 54.417
     - 49.618
     - 55.349
     - -
   * - ``correction_ps``
     - 43.919
     - 41.987
     - 50.343
     - 42.482
     - -
   * - ``count_errors``
     - 0
     - 0
     - 0
     - 0
     - -
   * - ``cpu_compare_s``
     - 0.59
     - 0.47
     - 0.47
     - 0.46
     - -
   * - ``cpu_fit_s``
     - 99.5
     - 97.36
     - 120.89
     - 134.06
     - -
   * - ``cpu_settle_s``
     - 986.6
     - 751.65
     - 681.31
     - 733.16
     - -
   * - ``cpu_transistors_s``
     - 648.8
     - 598.22
     - 873.31
     - 1023.8
     - -
   * - ``cpu_tuning_s``
     - 73.65
     - 75.28
     - 95.78
     - 90.26
     - -
   * - ``divider_delay_ps``
     - 471.83
     - 372.44
     - 355.92
     - 374.89
     - -
   * - ``drift_ps_per_cycle``
     - 0.026128
     - -0.02901
     - 0.12511
     - 0.093127
     - -
   * - ``dry_offset_ppm``
     - 51.749
     - -8.1725
     - 193.5
     - 247.88
     - -
   * - ``freq_error_before_ppm``
     - -0.75815
     - -0.55219
     - -2.401
     - -1.9597
     - -
   * - ``freq_error_ppm``
     - 0.37952
     - 1.4081
     - 1.2964
     - 0.069844
     - -
   * - ``freq_error_se_ppm``
     - 0.17543
     - 0.0412
     - 0.080873
     - 0.25924
     - -
   * - ``freq_error_signed_ppm``
     - 0.37952
     - -1.4081
     - -1.2964
     - 0.069844
     - -
   * - ``g_codes``
     - 1164.9
     - 1001.2
     - 1365.6
     - 1031.8
     - -
   * - ``icp_a``
     - 0.00023463
     - 0.00021676
     - 0.00027303
     - 0.00021221
     - -
   * - ``judged_cycles``
     - 32
     - 32
     - 32
     - 32
     - -
   * - ``judged_from_us``
     - 3.3633
     - 2.8514
     - 2.211
     - 2.2757
     - -
   * - ``kvco_hz_per_v``
     - 93330000.0
     - 89823000.0
     - 96609000.0
     - 106130000.0
     - -
   * - ``output_error_ppm``
     - 0.37952
     - -1.4081
     - -1.2964
     - 0.069844
     - -
   * - ``output_hz``
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - 3781200000.0
     - -
   * - ``phase_error_ps``
     - 13.804
     - 22.126
     - 12.536
     - 17.78
     - -
   * - ``phase_error_signed_ps``
     - -13.804
     - -22.126
     - -12.536
     - -17.78
     - -
   * - ``power_mw``
     - 14.654
     - 12.778
     - 16.865
     - 11.363
     - -
   * - ``refbuf_delay_ps``
     - 171.38
     - 228.58
     - 132.27
     - 224.21
     - -
   * - ``settle_end_us``
     - 3.624
     - 3.112
     - 2.472
     - 2.536
     - -
   * - ``settle_points``
     - 64803
     - 49252
     - 46054
     - 41969
     - -
   * - ``start_error_ps``
     - 40.886
     - 39.957
     - 40.531
     - 40.233
     - -
   * - ``start_ppm``
     - -3.2659
     - 3.6262
     - -15.639
     - -11.641
     - -
   * - ``step_error_pct``
     - 13.13
     - 12.89
     - 12.25
     - 14.5
     - -
   * - ``varactor_ff``
     - 22.911
     - 23.392
     - 22.66
     - 21.319
     - -
   * - ``vctrl_move_mv``
     - 20.258
     - 28.527
     - 14.1
     - 25.788
     - -
   * - ``vctrl_run_v``
     - 0.62811
     - 0.66718
     - 0.67038
     - 0.60952
     - -
   * - ``vctrl_v``
     - 0.63021
     - 0.66684
     - 0.67801
     - 0.61835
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
     - 0.19671
     - 0.19671
     - 0.19671
     - 0.19671
     - 0.19671
   * - ``bw_max_mhz``
     - 2.3727
     - 2.0075
     - 2.5134
     - 2.2937
     - 2.1115
   * - ``bw_min_mhz``
     - 2.0011
     - 1.768
     - 2.204
     - 1.971
     - 1.9102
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
     - 2.1141
     - 1.7391
   * - ``cpu_s``
     - 855.67
     - 867.61
     - 1098.5
     - 956.58
     - 846.92
   * - ``divider_pushing_ps_per_mv``
     - -0.65599
     - -0.89968
     - -0.44747
     - -1.1973
     - -0.51178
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
   * - ``edge_bw_max_mhz``
     - 2.3248
     - 1.9899
     - 2.4156
     - 2.2706
     - 2.1115
   * - ``edge_bw_min_mhz``
     - 2.0011
     - 1.768
     - 2.2123
     - 1.971
     - 1.9513
   * - ``edge_pm_min_deg``
     - 61.587
     - 62.136
     - 60.635
     - 61.662
     - 60.189
   * - ``edge_vctrl_max_v``
     - 0.71977
     - 0.74112
     - 0.70173
     - 0.71431
     - 0.71082
   * - ``edge_vctrl_min_v``
     - 0.48462
     - 0.45848
     - 0.50494
     - 0.48314
     - 0.48439
   * - ``feedback_delay_ps``
     - 1284.2
     - 1472.5
     - 1081.3
     - 1730.3
     - 896.38
   * - ``frac_spur_dbc``
     - -53.606
     - -45.927
     - -52.611
     - -53.254
     - -52.38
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
     - 0.52866
     - 0.65541
     - 0.42892
     - 0.66549
     - 0.49856
   * - ``jitter_int_ps``
     - 0.52818
     - 0.65457
     - 0.42699
     - 0.66409
     - 0.49803
   * - ``kpush_mhz_per_v``
     - 2.7955
     - 5.9475
     - 6.8606
     - 1.9117
     - 4.9207
   * - ``kvco_max_mhz_per_v``
     - 104.21
     - 97.233
     - 114.04
     - 113.81
     - 96.235
   * - ``kvco_min_mhz_per_v``
     - 90.31
     - 83.776
     - 96.051
     - 98.183
     - 83.052
   * - ``l1mhz_dbc``
     - -115.59
     - -110.74
     - -116.88
     - -116.14
     - -110.97
   * - ``lock_error_ppm``
     - 0.32133
     - 0.63527
     - 0.56417
     - 0.4655
     - 0.78676
   * - ``lock_time_us``
     - 15.424
     - 15.424
     - 15.424
     - 15.424
     - 15.424
   * - ``outbuf_pushing_ps_per_v``
     - 10.126
     - 10.425
     - 9.1145
     - 16.631
     - 10.026
   * - ``pm_min_deg``
     - 61.587
     - 62.125
     - 60.618
     - 61.628
     - 60.037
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
     - -38.786
     - -37.554
     - -38.746
     - -36.008
     - -39.498
   * - ``tail_2f0_l1mhz_dbc``
     - -121.02
     - -116.76
     - -121.5
     - -121.28
     - -117.21
   * - ``tail_l1mhz_dbc``
     - -114.9
     - -117.16
     - -117.1
     - -119.41
     - -112.02
   * - ``tail_push_mhz_per_ma``
     - 1.9927
     - 1.9025
     - 2.0252
     - 1.509
     - 3.5372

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
     - 171.53
     - 202.44
     - 193.05
     - 156.37
     - 213.48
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
     - 105.68
     - 95.146
     - 116.19
     - 112.14
     - 96.436
   * - ``mismatch_035_pct``
     - 0.60662
     - 0.13332
     - 1.6974
     - 0.36642
     - 1.1884
   * - ``mismatch_085_pct``
     - 0.013353
     - 0.32121
     - 0.7418
     - 0.11725
     - 0.4528
   * - ``ref_spur_dbc``
     - -92.583
     - -89.383
     - -92.044
     - -96.539
     - -86.854
   * - ``reset_pulse_ps``
     - 177.66
     - 227.33
     - 134.26
     - 243.15
     - 138.08
   * - ``static_phase_ps``
     - -6.2696
     - -8.6958
     - -5.3321
     - -5.3751
     - -9.52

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
     - 2.4949
     - 2.3245
     - 2.5011
     - 2.3505
     - 2.5034
   * - ``bw_min_mhz``
     - 1.7585
     - 1.7035
     - 1.8957
     - 1.7974
     - 1.9091
   * - ``drift_mhz_max``
     - 4.9448
     - 6.1511
     - 4.4438
     - 5.1581
     - 3.5989
   * - ``pm_min_deg``
     - 61.248
     - 61.58
     - 60.009
     - 61.673
     - 60.033
   * - ``share_bw_max_mhz``
     - 2.4949
     - 2.2687
     - 2.5011
     - 2.3169
     - 2.4975
   * - ``share_bw_min_mhz``
     - 1.8117
     - 1.7706
     - 1.8957
     - 1.8242
     - 1.9091
   * - ``share_pm_min_deg``
     - 61.383
     - 61.665
     - 60.009
     - 61.726
     - 60.033
   * - ``share_vctrl_max_v``
     - 0.73151
     - 0.74125
     - 0.71427
     - 0.74504
     - 0.71062
   * - ``share_vctrl_min_v``
     - 0.46638
     - 0.45818
     - 0.48183
     - 0.45513
     - 0.48438
   * - ``vctrl_max_v``
     - 0.76851
     - 0.78324
     - 0.71784
     - 0.77457
     - 0.72067
   * - ``vctrl_min_v``
     - 0.46487
     - 0.44493
     - 0.466
     - 0.44677
     - 0.47752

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
     - 0.74926
     - 0.79234
     - 0.71535
     - 0.77382
     - 0.70418
   * - ``ct_v``
     - 0.82151
     - 0.82677
     - 0.78333
     - 0.86667
     - 0.75868
   * - ``f_high_ghz``
     - 4.2038
     - 4.0187
     - 4.3948
     - 4.0254
     - 4.4031
   * - ``f_low_ghz``
     - 3.5045
     - 3.5843
     - 3.6794
     - 3.3474
     - 3.6847
   * - ``first_band``
     - 0
     - 14
     - 0
     - 0
     - 0
   * - ``kvco_max_mhz_per_v``
     - 109.06
     - 100.64
     - 114.01
     - 117.58
     - 100.55
   * - ``kvco_min_mhz_per_v``
     - 82.078
     - 77.295
     - 78.622
     - 81.378
     - 81.193
   * - ``overlap_min_mhz``
     - 21.813
     - 17.131
     - 29.321
     - 20.7
     - 23.913
   * - ``power_mw``
     - 3.9524
     - 3.8653
     - 4.0672
     - 2.5892
     - 5.0614
   * - ``startup_ns``
     - 3.6263
     - 9.3085
     - 2.4477
     - 4.6272
     - 2.9474
   * - ``step_max_mhz``
     - 26.547
     - 26.044
     - 27.208
     - 25.934
     - 27.005
   * - ``vbc_margin_v``
     - 0.34467
     - 0.47925
     - 0.39041
     - 0.38304
     - 0.44576
   * - ``vbc_max_v``
     - 0.50761
     - 0.33482
     - 0.49948
     - 0.52628
     - 0.33672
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
     - 4.7133
     - 10.722
     - 2.859
     - 4.6217
     - 5.4178
   * - ``osc_frequency_ghz``
     - 3.8511
     - 3.8517
     - 3.8524
     - 3.8506
     - 3.8525
   * - ``outbuf_duty_pct``
     - 49.723
     - 52.401
     - 49.732
     - 51.761
     - 49.921
   * - ``outbuf_power_mw``
     - 2.7976
     - 2.2495
     - 3.3544
     - 2.2232
     - 2.8872
   * - ``outbuf_pushing_ps_per_v``
     - 9.907
     - 10.536
     - 8.8555
     - 16.668
     - 9.9179
   * - ``supply_spur_dbc``
     - -52.554
     - -45.415
     - -56.896
     - -52.725
     - -51.344
   * - ``vcobuf_power_mw``
     - 1.7868
     - 1.4592
     - 2.1391
     - 1.3877
     - 1.8458
   * - ``vcobuf_swing_v``
     - 0.41962
     - 0.33035
     - 0.43984
     - 0.39492
     - 0.35333

.. results: end
