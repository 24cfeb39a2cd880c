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
  areas and estimated wire loads (benches ``vco``, ``vcobuf``, ``dtc``,
  ``pfdcp``, ``temphold`` and ``loop``).
* Model: the phase-domain model of ``model/``, whose parameters the ``model``
  bench measures on the same netlists at the same corner (tuning and gain at
  the operating point of seven channels from N.f = 30.0 to 31.5, pump current
  and noise, oscillator noise from the impulse sensitivity function and
  ``.noise``, the DTC's transfer and pushing, the supply pushing K and the
  filter as built). Bandwidth, phase margin, jitter, spurs, channel change and
  area come from it. Jitter and phase noise are estimates from simulated
  sensitivities and device noise, because ngspice has no periodic noise
  analysis and its devices are silent in transient.
* Extracted layout: none yet. The DTC is the first block to be drawn.

How the closed loop is run
--------------------------

The whole transistor loop costs 13 to 16 s of CPU a nanosecond here, so a
single 2 us transistor run would take 7 to 9 CPU hours a corner. The loop
bench therefore uses two runs at every corner, side by side:

* The settling run has a behavioural oscillator and dividers, fitted at the
  run's own corner (tuning around the operating point, the divider's delay
  traced in the transistor run, the refbuf delay and the varactor follower's
  load on vctrl from short fit runs). refbuf, pfd, bbpd, cp, lpf, dtc and bias
  are transistors, and the modulator acts through ``d_cosim``. It starts with
  fb 0.8 ns behind ref on N.f = 30.25 and runs until both of its last two
  32-cycle windows are within 2.5 ppm and 25 ps, or 4 us. ``freq_error_ppm``
  and ``phase_error_ps`` are the larger of the two windows. The ref and fb
  edge counts must be equal over its second half, and the held ratio must
  average N.f.
* The ten-cycle run has every block on transistors (``blocks/pll.spice``).
  The pump stays off for 44 ns while the oscillator settles, then ref is
  placed just ahead of fb's next edge and the run resumes for ten reference
  cycles. Its twin keeps the pump off from the same time point. The run must
  count 2P + S oscillator periods in every div cycle, and must move fb toward
  ref, vctrl and C1's node the right way against its twin. ``power_mw`` comes
  from this run.

The model runs the settling run's start with the operating point of that run,
and ``step_error_pct`` is the largest difference between the two phase-error
responses as a share of the initial step (row ``model_agreement``).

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
are in the bench tables below.

Static phase error and area
---------------------------

The static phase error before trim is ``pfdcp.static_phase_ps``, the offset of
the locked phase at the detector. The bbpd trim takes it out in the locked
loop. The area (``model.area_mm2``) is an estimate from device sizes: MOS W L
times 10, cap_cmim times 1.3, rppd times 1.5, the kit's standard cells from
their LEF, a 230 um square for the coil, and the loop filter. No block is
drawn yet.

Power
-----

``loop.power_mw`` is the supply power of the whole locked loop at typ, from the
all-transistor run. The oscillator's own share is ``vco.power_mw``, and
vcobuf's and outbuf's are ``vcobuf.vcobuf_power_mw`` and
``vcobuf.outbuf_power_mw``. The logic is not included, because it is not
synthesised yet.

Results
-------

.. results: generated by doc/tables.tcl, do not edit
.. results: end
