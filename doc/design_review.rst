Design review
=============

The plan was reviewed before any design work, by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases through it and reported only faults they could show. A second reading of
the plan and the specification later added cases S1 to S5. The tables keep
each finding with the test or run that covers it.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - R1
     - The bandwidth was an approximation. Over the spreads of Icp R1, R1 C1,
       the oscillator gain and N, the crossover fell to 1.42 MHz while the
       closed-loop bandwidth rose to 3.88 MHz, and C1/C2 = 10 capped the phase
       margin at 56 degrees.
     - high
     - Bandwidth is the closed-loop -3 dB bandwidth of the jitter transfer.
       The filter is R1 = 12 kohm, C1 = 36 pF, C2 = 1.8 pF at Icp = 240 uA.
       ``bias`` takes Icp from a bandgap voltage across rppd so that Icp R1
       tracks.
     - Bench ``model`` at every corner: rows ``bandwidth_low``,
       ``bandwidth_high`` and ``phase_margin``; the loop calculation is tested
       on a closed-form type-II loop in ``tests/model/test_loop.py``. Each
       band's pump code (``doc/logic.rst``) keeps the spread inside the rows.
   * - R2
     - Counting fb edges resolved 120 MHz at W = 32 against a 23 MHz band
       step, so band search could pick a band that needs 1.34 V of vctrl.
     - high
     - ``fcount`` counts the prescaler output in a gated ripple counter, 7.8
       MHz a count at W = 32, then the two nearest bands are counted at W = 64.
     - ``fcount`` was run at 2.3 GHz at the slow corner by hand (design
       notes). Band search runs in every cold start and channel change of the
       logic bench, and its case ``model_agreement`` checks that the RTL and
       the model's mirror choose the same band.
   * - R3
     - Lock qualification by sign changes gave false loss of lock every few
       microseconds and never qualified a noiseless integer channel.
     - high
     - Frequency lock from ``fcount`` windows, phase lock from the running mean
       of the bbpd sign with the trim active, loss only on a count error or a
       sign mean above 0.9 over 1024 cycles.
     - Logic bench cases ``noise_half`` and ``noise_budget`` (no false loss in
       1 ms) and ``cold_start_integer`` (a noiseless integer channel locks).
   * - R4
     - A capacitor-loaded CMOS stage slows 2.0 to 2.4 times from fast to slow,
       so a 10-bit DTC with 360 ps at fast has a mean step of 0.88 ps at slow.
     - medium
     - 11 bits, 4 thermometer MSBs and 7 binary LSBs, driver current from the
       bias. The DTC is enabled only after the loop settles.
     - ``dtc`` bench at typ, slow and fast, and six mismatch samples at typ:
       rows ``dtc_range``, ``dtc_step``, ``dtc_step_mismatch`` (0.45 ps at
       slow, 0.80 ps in the worst sample). The crossings run is not done yet
       (key ``crossings``).
   * - R5
     - Measuring K at clk_out counted the output buffer's delay pushing, which
       alone gives -35.6 dBc at typical and -30.5 dBc at slow.
     - high
     - K is the frequency pushing of the oscillator with its loads, taken on
       vcobuf's output. ``outbuf`` keeps CML gain up to its last CMOS stage.
     - ``vcobuf`` bench at every corner prints ``k_mhz_per_v`` and
       ``outbuf_pushing_ps_per_v`` separately: row ``supply_spur``. The model
       adds outbuf's pushing to the stretch row ``supply_spur_all_paths`` and
       to the jitter.
   * - R6
     - About 1.5 ns more CMOS delay in the fb path than in the ref path moves
       2.1 ps/mV at slow, a -35 to -32 dBc spur that no row saw.
     - medium
     - The DTC driver runs from a bias current, with 1 ps/mV for the whole
       feedback path.
     - ``dtc`` bench prints ``pushing_ps_per_mv`` at every corner, and the
       model bench passes it to the stretch row ``supply_spur_all_paths`` and
       the jitter.
   * - R7
     - bbpd_q settles inside the capture window of the fb-domain flops, so the
       sign lands in cycle k or k-1, and LMS moves g the wrong way for
       mid-range fractions.
     - medium
     - bbpd_q is captured by the next fb edge and paired with the residue of
       the judged edge through a one-cycle delay.
     - Logic bench case ``detector_delay`` (bbpd_q 0.05 to 4 ns after fb, g
       converging within 0.4 % of one period at N.f 30.5).
   * - R8
     - The benches added up to 55 minutes a corner and the 2 us loop run had
       no margin under 30 minutes.
     - medium
     - A corner whose transistor loop would pass 30 minutes uses the two-run
       form. Faults aim at short benches.
     - The loop bench prints the CPU time of its runs (``cpu_settle_s``,
       ``cpu_transistors_s``). The datasheet records them at typ, with the
       estimate of 7 to 9 CPU hours for a single 2 us transistor run that
       made every corner use the two-run form.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - S1
     - With S = 1 the prescaler divides by 3, so on channel 31.0 ``fcount``
       reads 480 over 32 cycles where band search expects 496. The search
       settles about 125 MHz high, and a locked loop is flagged as lost.
     - high
     - Band search holds S at 0. A lock window compares ``fcount`` with the
       sum of the P values programmed over the window, not with W N.f / 2.
       The rule is written in the logic's description (``doc/logic.rst``).
     - Logic bench case ``s1_counting``: 31.0 locks with every window
       expecting 960, not the 992 of W N.f / 2, and holds lock for 100 us.
   * - S2
     - After the one-time trim, 0.55 ps of drift (or the pump's static phase
       moving with temperature) lifts the sign mean above 0.9 and drops a
       healthy lock.
     - medium
     - The trim keeps tracking slowly while locked, and phase loss is
       reported only when the trim sits at a rail.
     - Logic bench cases ``trim_drift`` (5 ps over 100 us, lock held) and
       ``phase_rail`` (the trim rails and loss is flagged).
   * - S3
     - On a near-integer fraction the residue keeps one side of 1/2 for
       hundreds of microseconds and LMS walks g away by hundreds of codes.
     - high
     - g is calibrated at start-up on a mid-range fraction; where the residue
       pattern lies inside the loop bandwidth, g is updated only from the
       sign's change across an accumulator wrap.
     - Logic bench case ``near_integer_lms``: 30 + 1/65536 for 600 us, g
       within 1.8 % of its calibrated value, lock held.
   * - S4
     - The band is chosen cold and the chip warms with the band held. The tank
       common mode follows VBE down by about 0.19 V, so vctrl must fall below
       0.35 V.
     - medium
     - The varactors are AC-coupled with their gates biased from the bias
       block's current, so the tuning no longer follows the tank's VBE (A1).
     - Bench ``temphold`` at typ, slow and fast (A1).
   * - S5
     - A channel change that needs two register writes passes through an
       intermediate channel: written in either fixed order, one of the two
       writes forms an accepted word, and the loop locks there.
     - medium
     - Integer and fraction go to shadow registers; the pair is range-checked
       and applied once on a commit write.
     - Logic bench cases ``channel_changes`` (both write orders, channel and
       lock checked between the writes) and ``refused_pair``.

Review of the revised plan
--------------------------

After the first loop the plan was revised (measured tuning, the temperature
requirement, the pump's amplifiers, the CML tails, the two-run form at every
corner, the run-time budget) and read again by a reviewer who had no part in
the revision. Each finding was checked by following its numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - A1
     - Band search leaves the operating point up to half a band step plus one final count from 0.60 V, so the temperature drift has little room, and a varactor bias that moves with the tank's VBE also moves the gain (down to 33 MHz/V, bandwidth 0.85 MHz).
     - high
     - The varactors are AC-coupled and their gates biased from the bias block's current in two taps 0.2 V apart, so the tuning no longer follows the tank's VBE and the gain stays near 100 MHz/V over 0.45 to 0.75 V. The final band count is over W = 256 (1 MHz a count).
     - Bench ``temphold`` (band chosen at one end of -40 to 105 C, held at the other) at typ, slow and fast: project rows ``temperature_hold_vctrl_low``, ``temperature_hold_vctrl_high``, ``temperature_hold_bandwidth_low``, ``temperature_hold_bandwidth_high``. Logic bench cases of band search.
   * - A2
     - AC-coupled bases under a top-fed tank would put two current sources in series, and the collector junction of the conducting device still peaks near the whole swing.
     - high
     - The bases are driven through a capacitive divider of about 0.7 and biased from the centre tap through 3 kohm, so the PMOS source alone sets the tank's DC point.
     - Bench ``vco`` prints ``vbc_max_v`` and ``ct_v`` at every corner; one run at tt, 1.14 V, -40 C gave 0.382 V and 0.868 V.
   * - A3
     - Lock detection missed a loop 4 to 8 MHz off: under the count threshold, with the sign mean near zero and the trim away from its rails.
     - high
     - Loss of lock on any cycle slip: each 64-cycle window must hold exactly 64 fb edges, counted in the fb domain and returned by handshake.
     - Logic bench cases ``offset_5mhz`` (loss flagged by the count error), ``offset_3mhz`` and ``offset_2mhz`` (flagged by the slip rule).
   * - A4
     - The settling run's frequency check passed by construction (the held P and S give N.f), accepted a steady ramp in the window before, and a run that never settled passed by ending.
     - medium
     - The output frequency is read from the behavioural oscillator's own frequency node, the ref and fb edge counts must be equal over the run's second half, both of the last two 32-cycle windows are judged, and the run ends at 4 us with its figures as they stand.
     - Bench ``loop`` at every corner: rows ``lock``, ``lock_phase``, ``lock_typical``, ``lock_typical_phase``; a run with up and dn swapped at the pump (below, L8).
   * - A5
     - Ten transistor cycles cost 17 to 21 CPU minutes a corner, twice that with a pump-off twin, so the first loop's own figures already gave 268 to 280 CPU minutes before samples and faults.
     - medium
     - Each bench records its CPU time, the loop bench runs its runs side by side, and its twin shares every time point up to the pump's enable.
     - ``doc/datasheet.rst`` lists every bench run's CPU time from the CI run that made the tables.

Review of the first loop
------------------------

The first loop's netlists, benches, measurement code, open items and the logs
of a clean-clone CI run were read. Each finding below comes with the work that
built the logic, the model and the corners.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - L1
     - The vco bench stopped at typ and fast with "Timestep too small" in the tank's npn13G2, and one failing point voided the 160-point table.
     - high
     - The cause was the saturating pair (L2). A point whose transient stops, whose oscillator dies or whose measure fails is named by its band and vctrl and fails the bench after the table is written. The bench measures every band at both ends of the window and the inner points of the bands that the channels use.
     - ``tests/vco.test``; bench ``vco`` at typ, slow and fast: rows ``range_low``, ``range_high``, ``band_overlap``.
   * - L2
     - The direct-coupled pair forward-biased its collector junction by the whole differential swing (0.58 V at typ, 0.74 V at fast).
     - high
     - Capacitive base drive of about 0.7, bases biased from the centre tap, one current source (A2).
     - Bench ``vco``: ``vbc_max_v`` at every corner (0.382 V at tt, 1.14 V, -40 C).
   * - L3
     - The varactor follower shifted vctrl by about 0.5 V, not 0.32 V, and the varactors followed the tank's VBE: +8 MHz of drift with the band held, against about 10 MHz of room.
     - high
     - As A1. The follower's comment gives the measured shift (0.22 to 0.40 V).
     - Bench ``temphold`` at typ, slow and fast (A1).
   * - L4
     - The CML tails followed vdd one for one: at tt, 1.14 V, -40 C vcobuf's tail averaged 0.147 V (0.084 V at its dip) and outbuf's 0.119 V (0.078 V).
     - high
     - vcobuf and outbuf take their pair bases from a VBE-plus-0.24 V regulator inside each block. presc's latches have no tail device: each clock switch is its pair's current source. vcobuf and outbuf now keep 0.181 V and 0.179 V at the dip at tt, 1.14 V, -40 C. presc's latch that takes mod still dips to 0.094 V there, and cml2cmos's duty cycle is 38 to 41 %.
     - Design bench ``cml`` at typ, slow, fast and at tt and ss, 1.14 V, -40 C. The two misses at 1.14 V cold stand in ``signoff/pending`` (``cml-presc-tail-cold``, ``cml-c2c-duty-cold``).
   * - L5
     - The pump's replica amplifier and dummy follower had NMOS inputs at vctrl, starved at vctrl 0.35 V at ss, 1.14 V, -40 C, and the follower's 15 uA could not hold the dummy node against a lone source (0.78 V above vctrl).
     - high
     - Both amplifiers use a rail-to-rail input stage (NMOS and PMOS pairs summed by mirrors), and the follower has a class-A output that sinks 1.25 Icp and sources 2.25 Icp.
     - Bench ``pfdcp`` held-vctrl transients at 0.35 and 0.85 V (``mismatch_035_pct``, ``mismatch_085_pct``, ``dummy_excursion_mv``) at every corner, and one run at ss, 1.14 V, -40 C (lone-pulse mismatch 0.38 % and 0.19 %, dummy node within 156 mV).
   * - L6
     - K was 24.5 MHz/V at the fast corner (-38.2 dBc).
     - high
     - The path was the saturating pair (L2). The bench now demodulates K from the phase and starts its window 30 ns after the kick, because the cycle-frequency fit was noise-limited and the slow corner was still settling.
     - Bench ``vcobuf`` at every corner: rows ``supply_spur`` and ``supply_spur_stretch``.
   * - L7
     - Lock at slow missed (-13.8 ppm) because the settling run stopped at 2 us in the R1 C1 tail.
     - medium
     - The settling run goes on in steps until both of its last windows are settled, at most 4 us. ``freq_error_ppm`` is the larger magnitude of two least-squares slopes (A4).
     - Bench ``loop`` at every corner; ``tests/loop.test``.
   * - L8
     - The ten-cycle run did not start in lock: the oscillator slowed about 11 MHz as its tank and bias settled, and the correction verdict came from a straight line through periods that rose and fell.
     - medium
     - The pump stays off while the oscillator settles, then ref is placed just ahead of fb's next edge in the same run, and the correction is judged against a pump-off twin that shares every time point up to the enable, with a margin, together with vctrl and C1's node.
     - Bench ``loop`` at every corner; one run outside CI with up and dn swapped at the pump, which the bench failed (``doc/design-notes.rst``).
   * - L9
     - The settling run's behavioural oscillator had no divider delay, a constant 170 ps refbuf delay and no varactor load on vctrl.
     - medium
     - All three are fitted at the run's corner from short transistor runs.
     - Bench ``loop`` prints ``refbuf_delay_ps``, ``divider_delay_ps`` and ``varactor_ff`` at every corner.
   * - L10
     - The settling run took 1778 s for 2 us with trtol = 1, a 100 ps maximum step and 1 fs XSPICE delays.
     - medium
     - XSPICE delays of 1 ps, a 200 ps maximum step, only the measured nodes saved, and ``.option acct``. ngspice holds trtol at 1 in any deck with XSPICE devices, and forcing 7 moved edges by up to 57 ps, so it stays at 1. The new options differ from the old run by 4 ps in fb - ref, not the 0.1 ps hoped for, because the transistor edges are solved only to that accuracy.
     - The comparison of old and new options at typ (``doc/design-notes.rst``); each bench's CPU time in ``doc/datasheet.rst``.
   * - L11
     - ``blocks/pll.spice`` had no wire loads on the nets between blocks; the vco and vcobuf benches loaded presc with 10 fF; the dtc bench loaded fb with kit gates; vcobuf fell back silently to band 16.
     - medium
     - Estimated wire loads on ref, fb, up, upb, dn, dnb, vctrl, the oscillator and prescaler outputs and div; presc loaded by cml2cmos; fb loaded by the pfd and bbpd blocks; the fallback fails.
     - Benches ``loop``, ``vco``, ``vcobuf`` and ``dtc`` (``load_shift_ps`` checks that the blocks shift codes 0 and 2047 alike).
   * - L12
     - The both-orders tests had positive worsts only, so a lost abs() passed; ``spice::read_table``, a failed measure, the log scan and the loop's count were untested; the NaN test of ``spice::figure`` could never be true.
     - medium
     - Negative worsts in both orders; tests of the table reader, failed and missing measures, the log scan on saved logs, ``dtc::compose`` and the period count, each with garbled or missing input; NaN and infinite figures fail.
     - ``tclsh tests/run.tcl`` (``tests/measure.test``, ``tests/spice.test``, ``tests/dtc.test``).
   * - L13
     - Comments did not match the circuits: outbuf's "no crowbar current", the follower's 0.32 V, XMT's 0.45 V, the pump's "low-threshold" loads, the modulator's derivation, the DTC's supply insensitivity; the DTC ramp's margin over the comparator at code 0 was unchecked.
     - low
     - Each comment was corrected to what the runs show. The DTC's fixed load was raised from 350 to 505 fF, because the margin was 0.079 V at slow and 0.088 V at fast.
     - Bench ``dtc`` prints ``ramp_margin_v`` at every corner (at least 0.170 V).
   * - L14
     - The README's figures came from an older commit's run and hand runs.
     - medium
     - ``doc/tables.tcl`` writes the README's table and ``doc/datasheet.rst`` from one CI run's ``build/signoff/virga/`` results, naming its commit.
     - ``tests/tables.test``; the tables themselves.

Review of the logic, model and corners
--------------------------------------

The landed logic, model and corners were read before their issue closed: the
temperature-hold bench, the loop bench's correction and count code, the loop
model's gain and margin, the oscillator's comments against its sizes, the wire
loads, and every deck of a clean-clone CI run at typ; and that CI run was
repeated from a folder whose name has capitals. The model bench's own
measurements were read again while the DTC was drawn. Each finding comes with
the work that drew the DTC.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - D1
     - CI failed from a clean clone in a folder with capitals: ngspice lowercases the path of the ``d_cosim`` model, so the loop bench found no modulator at any corner.
     - high
     - The deck names the vvp file relative to the project's root, and the deck fails with its reason if the path would still hold capitals.
     - The CI run of this issue's last commit, from a ``mktemp`` folder (bench ``loop`` at every corner).
   * - D2
     - The DTC's random jitter was taken from the plan (150 fs); measured on transistors it is 2.5 to 4.1 ps rms per edge, most of it the ramp mirror's copy of the bias noise.
     - high
     - The model bench measures it at every corner and the model uses its density of edge times. A filter on the mirror's gate made each delay depend on the code before (0.86 ps at fast) and longer mirror devices raised the jitter, so neither was kept. ``channel_change_error`` and the jitter rows follow from the model (see ``signoff/pending``).
     - Bench ``model`` at every corner: ``dtc_jitter_fs``, ``jitter_frac_ps``, ``lock_error_ppm``; ``doc/design-notes.rst``.
   * - D3
     - The oscillator's tail-source noise enters the tank in common mode, which the differential kicks do not weigh.
     - medium
     - The model bench measures the tail pushing and the tail's noise, and the model adds the source ``tail``. Since the issue of the flow it also weighs the tail's noise near twice the oscillator frequency through the second harmonic of the tail's sensitivity (source ``tail_2f0``, 0.078 ps of 1.563 ps of fractional jitter at typ); the common-mode half of the pair's steering is left out.
     - Bench ``model``: ``tail_push_mhz_per_ma``, ``tail_l1mhz_dbc``, ``tail_2f0_l1mhz_dbc`` at every corner; ``tests/model.test``.
   * - D4
     - The temperature-hold bench's bandwidth rows use a nominal Icp of 240 uA and the model's typical filter and feedback delay, not the corner's pump current at the band's code.
     - medium
     - Mended in the issue of the flow: the bench measures the pump at code 16 and its step, the filter and the DTC's delay at code 0 at each temperature held, and each bandwidth takes the pump at the logic's code for its band, as the model bench's rows do. At fast the least bandwidth reads 1.578 MHz (3.75 GHz in band 2, code 13, held at 105 C).
     - Bench ``temphold`` (``bw_min_mhz``, ``bw_max_mhz``); tests ``bandwidth-band-code`` and ``pump-results`` in ``tests/temphold.test``.
   * - D5
     - vbc_max is 0.424 V at typ and 0.521 V at fast, over the 0.4 V that the plan names at 1.14 V cold.
     - low
     - No change: the plan bounds it at 1.14 V, -40 C, where it is 0.382 V.
     - Bench ``vco``: ``vbc_max_v`` at every corner.
   * - D6
     - The pump's flicker sets the in-band floor near -103 dBc/Hz at 300 kHz, above the plan's -108 dBc/Hz budget.
     - low
     - Not mended: the DTC's measured jitter (D2) now outweighs it several times over in the fractional jitter.
     - Bench ``model``: phase noise by source (``doc/plots/phase_noise.png``).
   * - D7
     - ``tb/logic_tb.sv`` and ``tb/reset_test.sv`` repeat the same ``pll_logic`` instance with its port list.
     - low
     - Not mended in this issue.
     - Bench ``logic`` and the reset test.

Review of the drawn DTC
-----------------------

The layout script, the drawn DTC's extracted netlist, the DTC bench's changes
and the loop bench's runs with the drawn DTC were read before this issue
closed. Each finding below comes with the next work that builds something.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - E1
     - The DTC's schematic, trimmed for the layout's strays, misses the step row on its own (2.0, 2.4 and 1.7 ps at typ, slow and fast), so it is no longer a design view, only the LVS reference.
     - medium
     - Open: the extraction's strays on the divider nodes and plates should enter the schematic as estimated loads.
     - Hand runs of the ``dtc`` bench on ``blocks/dtc.spice`` (datasheet, Drawn DTC).
   * - E2
     - Bit 0 of the drawn DTC weighs about 2.3 LSB, the floor of its strays, so every odd code steps by about 0.55 ps at typ.
     - medium
     - No change, after analysis in the issue of the flow: bit 0 weighs 1.4 LSB at typ and 1.7 to 2.2 LSB over the six samples, and the mismatch row's worst steps sit at the thermometer boundaries (768, 1024, 1280), where a two-unit group replaces XCu7 and the binary bits, so a larger bit 0 (about 8 um more cell width) would leave the row where it is (``dtc_step_mismatch`` in ``signoff/pending``).
     - Bench ``dtc`` on the extracted layout (``step_max_ps``, six samples at typ).
   * - E3
     - With the drawn DTC the closed loop's divider miscounted (19 and 11 periods for 30): the DTC's 15.6 fF of wire on div loaded the counter's dynamic div output. Moving div's buffer beside XMP (5.4 fF) cured it; the cascode gate of XMT, taken out on an earlier suspicion, was not tried again.
     - high
     - Mended in the issue of the flow: div leaves the counter through a kit buf_8 and the load flip-flop takes the flip-flop's own output, and the cascode gate of XMT is back in schematic and layout. At slow div stays under 0.004 V low and above 1.134 V high (0.305 and 0.980 V before) and every div cycle counts.
     - Bench ``loop``: count of oscillator periods in every div cycle, at every corner.
   * - E4
     - The supply spur of every path stays near -39 dBc (stretch -40 dBc), set by the DTC's pushing (0.5 to 1 ps/mV), since the cascode gate is out (E3).
     - low
     - Mended with E3: the pushing at code 0 is 0.60, 0.43 and 0.31 ps/mV at slow, typ and fast, and the supply spur of every path -41.9, -42.0 and -42.7 dBc in hand runs of the model bench on the extracted DTC.
     - Bench ``model``: ``supply_spur_all_dbc``; bench ``dtc``: ``pushing_ps_per_mv``.
   * - E5
     - ``layout/dtc.tcl`` has grown to about 720 lines, with general procs that read device geometry back from the written cells.
     - low
     - Open: the procs could be cut to the cases the DTC uses.
     - ``make layout``; ``signoff run signoff/dtc.toml`` (DRC, LVS).
   * - E6
     - The drawn DTC leaves space unused right of the bias row and above the core (6371 um2 by signoff, 6733 um2 since the larger ramp reference).
     - low
     - Open: the filter capacitor and the bias row could move under the fixed load.
     - ``dtc.area_um2`` in the drawn DTC's configuration.
   * - E7
     - On the extracted DTC the ramp's margin over the comparator's trip at code 0 is 0.135 V at slow (0.150 and 0.152 V at fast and typ), under the 0.15 V the fixed load was sized for, and the pushing at code 0 at slow is 1.01 ps/mV against the plan's 1 ps/mV.
     - medium
     - Eased, not closed, by the cascode gate (E3): the margin at code 0 is 0.143, 0.164 and 0.165 V at slow, typ and fast, still under 0.15 V at slow, and the pushing 0.60 ps/mV at slow.
     - Bench ``dtc`` on the extracted layout: ``ramp_margin_v``, ``pushing_ps_per_mv`` at every corner.

Review of the flow, the crossings and the DTC's repairs
-------------------------------------------------------

The flow's reports and constraints, the crossing page, the model bench's
figures on the merged design at every corner, and the notes of the DTC's,
prescaler's and calibration's changes were read before this issue closed.
Each finding below comes with the next work that builds something.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - F1
     - The routed logic takes 13.4 mW at the slow Liberty corner and 20.8 mW at the fast one with OpenSTA's default activity on the RTL before the start-up calibration's mean, and 26.3 and 41.0 mW after it (combinational power from 2.0 to 12.4 mW at slow), against the plan's 2 mW for the logic. The default activity toggles every input and register, so the estimate is high for logic that calibrates only at start-up, but no workload activity was read in.
     - medium
     - Open: read the logic bench's activity into the power report, hold the calibration's adder still outside its state, and gate the clocks of the band search, trim and calibration registers. The power row (50 mW at typ) judges the analog blocks (12.3 mW at typ in the CI run of 7aa9198). The logic is not timed at typ; the sum stays under 50 mW there only if the logic takes under 37.7 mW, and at the fast corners it would not (14.9 plus 41.0 mW).
     - Bench ``flow``: ``power_slow_mw``, ``power_fast_mw``; datasheet, figures for integrators.
   * - F2
     - With the cascode gate the delay of a DTC code depends on the code before by up to 0.2 ps, so the bench's composition error at slow is 0.415 ps (its check is 0.5 ps) and the largest step at slow 0.966 ps against the 1.0 ps row, at the boundary 767 to 768.
     - medium
     - Open: the tail jumps when XMD takes the current at the trip; a wider XMT or a tail held by XMD's own cascode would shorten it.
     - Bench ``dtc`` at slow on the extracted layout (``step_max_ps``).
   * - F3
     - The crossing corners were run before the DTC's larger reference, its cascode gate and the counter's buffer, so the page does not cover them, and the DTC found no operating point at ss, 1.14 V, -40 C.
     - medium
     - Open: run ``make crossings`` again on the present design.
     - ``doc/crossings.rst``; ``crossing-*`` rows of ``signoff/pending``.
   * - F4
     - The prescaler's reference from vdd - VBE meets the cold cases and mends the divider's stall at ss, 1.14 V, -40 C, but the loop bench then starts 105 ps from lock, because it places ref at a fixed 38 ns while the divider's start-up ends later.
     - medium
     - Mended with G3: the loop bench places ref from the fb edge after the fourth div edge, and the reference from vdd - VBE is in the design.
     - Bench ``loop`` at slow; ``cml-presc-tail-cold``, ``cml-c2c-duty-cold``, ``crossing-divider-slow-cold``.
   * - F5
     - Since the temperature hold takes the pump at the band's code, its least bandwidth is 1.506 MHz at typ and 1.579 MHz at fast against 1.5 MHz (CI run of 7aa9198; at fast 3.75 GHz sits in band 2, code 13, held at 105 C).
     - low
     - Mended: the pump table by band quarter (-1, -1, 0, -1) gives the temperature hold 1.597 to 2.537 MHz at typ and at least 5 % to spare at the five corners (temperature-hold bench, signoff sim at each corner).
     - Bench ``temphold`` at typ and fast (``bw_min_mhz``).
   * - F6
     - The DTC's longest delay at slow is 2157 ps against the 2.2 ns that the logic's timing allows it, and its INL at slow 1.05 ps against the plan's 0.8 ps.
     - low
     - No change: the flow's constraints keep their 6.5 ns on fb, and the INL enters the channel change error, which is met.
     - Bench ``dtc`` at slow (``delay_max_ps``, ``inl_ps``).
   * - F7
     - The start-up calibration's mean adds about 150 us, so the logic bench's cold start locks after 221 us instead of 72 us; no row bounds the cold start.
     - low
     - No change: the logic bench's cases bound it at 400 us.
     - Bench ``logic`` (case cold_start_fractional).
   * - F8
     - The bench decks of the model and pump benches hold their own stand-in for the DTC's bias input, which had to be resized by hand for the 160 uA reference.
     - low
     - Not mended: a stand-in shared with the DTC bench would follow the block.
     - Benches ``model`` and ``pfdcp``.
   * - F9
     - The divider bench judges division from 3 ns, before the prescaler's switch bias settles at slow, and refuses a first period that is not whole.
     - low
     - Mended: the divider bench drops the first div edge after the supply ramp and judges every later period.
     - Bench ``divider`` at slow (outside sign-off).

Review of the logic, model, DTC layout and flow
-----------------------------------------------

The netlists of the oscillator path, divider, pump, detector and DTC, the
loop, dtc, cml, divider and model benches with their logs from a clean-clone
CI run, the model's code, the RTL and its cocotb bench, the flow's synthesis
report, the crossing page and the open items were read for this review. It
also ran the model's loop gain and jitter integration on known answers, the
logic bench, the bias block and the DTC deck alone at ss, 1.14 V, -40 C, the
pump's DC balance at two corners and the PFD's reset over six corners. Two of
its cases became sign-off corners of the locked limits: ``cold`` (ss, 1.14 V,
-40 C, wcs) and ``hot`` (ff, 1.14 V, 105 C, bcs). G1 to G8 come with the work
on those corners, and the comments found not to match their circuits are
mended with G3 and G5; H1 to H4 come with the DTC's redesign and J1 to J4 with
the logic's.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - G1
     - The settling run stopped at the first check where both 32-cycle windows read at most 2.5 ppm and 25 ps and reported those same windows, so the lock row could fail only if nothing settled by 4 us.
     - high
     - Mended. The settling test only decides where the judged window starts; the run goes on for at least 32 fresh reference cycles (up to 96 while the standard error is over 0.5 ppm), and the frequency error is the slope of the behavioural oscillator's phase over that window, printed with its standard error.
     - Bench ``loop`` at typ, slow, fast and cold (``freq_error_ppm`` 0.67, 0.62, 0.73 and 0.65 ppm with standard errors of 0.03 to 0.44 ppm in the CI run of 2ca98d8; ``judged_from_us``); ``tests/loop.test``.
   * - G2
     - The ten-cycle transistor runs started 186 to 339 ppm off the channel, the pump was enabled 1 ns before the first compared edge, and every run printed a solver message that the log check ignored.
     - high
     - Mended. The tank starts from its settled swing, and its tuning points are taken from it with the loop's own solver settings; vctrl is held at its start until the pump is enabled; the run starts within 20 ppm (-8.6, -4.0, +4.3 and -3.2 ppm at typ, slow, fast and cold in the CI run of 2ca98d8) with the pump-off drift at most 0.2 ps a cycle (0.07 ps at most there); the pump is enabled at least 30 ns before the first compared edge; the solver message is accepted only where it is the stale note of the operating point's gmin stepping, and named.
     - Bench ``loop`` (``start_ppm``, ``drift_ps_per_cycle``, ``compared_error_ps``); design notes, Closed-loop bench cost and start.
   * - G3
     - At ss, 1.14 V, -40 C the divider chain stopped, since presc's output was positive 45 % of the time and cml2cmos's falling path was 45 ps slower than its rising one.
     - high
     - Mended. presc's reference hangs from vdd - VBE; cml2cmos's input pair and diodes are wider and XP3 weaker than XP4, which evens the two edges; the loop bench places ref from the fb edge after the divider's start-up. The divider counts every setting at the five corners. cml2cmos's duty cycle at cold is 55.8 % against 55 % (open item ``cml-c2c-duty-cold``).
     - Benches ``divider`` and ``cml`` (``crossings/virga.toml``) at the five corners; bench ``loop`` at cold. presc's mod switch comment gives the drop the cml bench reads at the clock crest (0.064 to 0.104 V).
   * - G4
     - The DTC deck had no operating point at ss, 1.14 V, -40 C.
     - high
     - Mended. The six divider nodes of the binary bits had only off keepers (17 fA at -40 C); the keepers' gates are now on div, in the schematic and the layout. The model's DTC noise deck, which holds div high, shunts every node by 1 Tohm for its operating point.
     - Bench ``dtc`` and ``signoff/dtc.toml`` at cold and hot; bench ``model`` at cold.
   * - G5
     - The tank current has no amplitude control and nothing in the RTL drives ``vco_code``; at ff, 1.14 V, 105 C the collector junction reads 0.567 V forward.
     - high
     - Mended: the logic drives ``vco_code`` by band (15 in bands 0 to 12, rising to 22 in bands 17 to 24, 21 above), since the corners that swing most use the low bands; the tank current is wholly PTAT, the varactor taps have a constant current of their own (``ibias_var``) and sit 0.05 V higher, and the coil carries TopMetal2's coefficient. The junction row (VBE(T) - 0.3 V over the bands in use) reads 0.332, 0.471, 0.361 and 0.436 V at typ, slow, cold and hot in the vco bench; the temperature hold meets its rows at typ and slow with the coefficient. A first table that gave the low bands the most current was taken out (fast margin 0.150 V).
     - Row ``collector_junction_margin`` (bench ``vco``, five corners); cocotb case ``tank_code``; tests/model/test_tank_code.py; design notes, Tank current by band.
   * - G6
     - The cml and divider benches drove vcobuf with 0.35 to 0.4 V a side from ideal sines.
     - medium
     - Mended. Both drive vcobuf with the least tank swing of the channels' bands, measured at the corner (0.269 V at cold to 0.434 V at hot, differential peak).
     - Benches ``cml`` and ``divider`` at the five corners.
   * - G7
     - The sign-off took 382 CPU minutes against 300, the loop bench 186 of them, the XSPICE elements forcing trtol to 1; with two more corners it would have passed 550.
     - medium
     - Mended: one transistor run with a pump-off pre-roll in place of the twin, xtrtol 5, a settled tank, the dtc bench's saved columns and stop, and the pump fault on the pump bench. The CI run of 2ca98d8 took 270 CPU minutes and 44 minutes of wall time at the five corners, samples and faults included; no bench took over 30 minutes of wall time (the loop about 20 a corner, the flow 18).
     - The datasheet's CPU table (CI run of 2ca98d8); design notes, Sign-off at five corners within the budget.
   * - G8
     - On a fresh clone ``make lock`` stopped at once, since the loop bench needs the drawn DTC.
     - medium
     - Mended. The ``lock`` target builds the layout first.
     - ``make lock`` on a fresh clone with an empty HOME.
   * - H1
     - The DTC's random jitter is 2.1 to 2.7 ps rms per edge at typ, slow and fast (4.3 ps at hot) against the plan's 150 fs, and sets the integrated jitter, which misses at hot (2.82 ps).
     - high
     - Partly mended. The ramp is 400 uA from a long device whose gate sits behind a PMOS-in-triode resistor and a 5 pF MOS capacitor, and the comparator is a wide PMOS with a resistive load; the ramp's noise is read 0.15 V above the trip (H4). In the CI run of 97e3556 the DTC's jitter reads 707, 880, 560, 855 and 587 fs at typ, slow, fast, cold and hot against 500 fs (open item ``dtc_jitter``), and ``jitter_frac_ps`` 0.53, 0.65, 0.46, 0.69 and 0.48 ps, under 1 ps at every corner (row ``jitter_fractional_design``).
     - Bench ``model`` (``dtc_jitter_fs``, ``jitter_frac_ps``); rows ``dtc_jitter``, ``jitter_fractional_design``; design notes, DTC redesign for noise and matching.
   * - H2
     - Each 256 boundary of the DTC swaps three units, the binary sum is 0.9 LSB heavy, XCu7 has no centroid partner, and a code's delay depends on the code before by up to 0.2 ps.
     - high
     - Mended. Fifteen equal units on a static decoder, each on its own nor2 driver, each of two halves point-symmetric about the array's centre; the binary dividers trimmed on the extracted netlist to about 127 LSB. The memory came from the comparator's biased load, whose filtered gate held the swing of sense; with a resistive load the composition error is 0.02 to 0.1 ps. The largest step on the drawn DTC reads 0.30 to 0.42 ps over the corners in the CI run of 97e3556 and 0.30 to 0.56 ps over the six mismatch samples at typ in a hand run; ``memory_ps`` reads 0.114 ps at cold, where a single read scatters by 0.05 to 0.1 ps, so no row holds it yet.
     - Bench ``dtc`` (``step_max_ps``, ``memory_ps``), rows ``dtc_step``, ``dtc_step_mismatch``, ``dtc_step_drawn``.
   * - H3
     - The model reads the DTC from five codes and its fraction sweep misses the words beside simple fractions.
     - medium
     - Mended. The model bench composes all 2048 delays from the codes the dtc bench's composition needs, in one transient, and the plant looks each code up and fails on a table that lacks one; the sweep adds the words 8 either side of k/m for m = 2, 3, 4, 5 and 8. On the old DTC at typ the worst spur went from -58.7 to -55.5 dBc with the table and to -52.2 dBc with the wider sweep, and the INL over all codes reads 0.673 ps against 0.265 ps from five.
     - Bench ``model`` (``frac_spur_dbc``, ``dtc_inl_ps``); ``tests/model`` (a table with a step every 128 codes reads -53.6 dBc beside 1/3 against -63.0 dBc for a straight one); ``tests/model.test``.
   * - H4
     - The pump's flicker is weighted by its on-fraction, not its square, and the ramp's noise by code 2047's ramp.
     - low
     - Mended. Each pump .noise is split into its devices' flicker generators and the rest, weighted by d^2 and d; the ramp's weighting is averaged over the ramps of codes 0 to one oscillator period over the step. The ramp current's noise is read 0.15 V above the trip with a noiseless holding resistor, since at the trip the comparator's output noise came back through its gate-drain capacitance and was counted twice (3.9 against 1.4 ps at hot).
     - ``tests/model.test`` (switched density, ramp weights, used spans); bench ``model``; design notes, DTC ramp noise read at the comparator's trip.
   * - J1
     - The logic has 971 flip-flops and 8,839 cells and reads 26.3 to 41.0 mW with default activity.
     - medium
     - Open: the logic's reduction and a workload's activity.
     - Bench ``flow``.
   * - J2
     - The settings word crosses to the fb domain as one multi-bit word through a two-flop synchroniser, on the edge that closes the loop.
     - medium
     - Open: a toggle handshake with its bench case.
     - Bench ``logic``.
   * - J3
     - An LMS failure is cleared only by reset.
     - low
     - Open: a CONTROL write that re-arms calibration.
     - Bench ``logic``.
   * - J4
     - ``near_integer_lms`` passes an LMS that never moves, ``detector_delay`` accepts 3 %, and the lock flag resolves about 1,000 ppm.
     - low
     - Open: tighter bounds and the model's settling margin per corner.
     - Bench ``logic``; bench ``model`` (``lock_error_ppm``).

Review of the tank current by band
----------------------------------

The oscillator, coil and bias netlists, ``rtl/tank_code.sv`` and its mirror,
the band search's reset, and the logs of the vco, vcobuf, temphold, model and
loop benches at the five corners (signoff sim on the code of this change) were
read for this review, with the vco bench at the two crossings. It also ran one
tuning point at three maximum steps and a short transistor deck at fast. The
loop bench's start offset at -40 C that this turned up is mended with the
work; K1 to K4 are open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - K1
     - Every transistor tank run carries the trapezoidal rule's warping, about 1170 ppm (4.4 MHz) under the step-free frequency at the 5 ps maximum step, so the tuning tables, the range rows and the band overlap read that low.
     - low
     - Open: the range rows keep 59 and 74 MHz of margin at fast and slow, which holds it; a step-free correction or a finer step for the tables would remove it.
     - Scratch runs of one tuning point at 5, 2.5 and 1 ps (design notes, Transistor runs 59 to 67 ppm off at -40 C).
   * - K2
     - The code by band stands in for the corner only while the capacitors' corner tracks the transistors' and the temperature. At ss with bcs capacitors at 105 C, which no corner or crossing has, the channels would land in bands 1 to 12 at code 15, where the slow corner's tank does not run with wcs capacitors; that case was not simulated.
     - high
     - Open: an amplitude detector that sets the code at start-up is the route that covers it; the crossings run ss with bcs only at -40 C.
     - None yet.
   * - K3
     - The band search counts a trial eight ref cycles after a change of ``vco_code``, while the tank current settles through a 0.3 us filter; the effect is an estimate from the filter, and the model's plant takes a new code at once.
     - medium
     - Open: a settling run across the table's steps, or a longer wait after a change of code.
     - None yet (the logic page, section Tank current code, gives the estimate).
   * - K4
     - The oscillator's supply pushing at slow rose from 5.2 to 8.1 MHz/V with the tank current that the coil's coefficient asks hot.
     - low
     - Open (stretch row ``supply_spur_stretch``, -47.9 dBc at slow): a longer tank source or a regulated oscillator supply.
     - Bench ``vcobuf`` at slow.

Review of the DTC's redesign
----------------------------

The redesigned DTC netlist and layout script, the extracted netlist's couplings
on the filter node, the dtc bench's new procs and their tests, the model bench's
DTC table and noise decks, and the logs of the dtc bench at cold and with six
mismatch samples, the model bench at the five corners and the settling deck at
cold (signoff sim on the code of this change, and the CI run of 97e3556) were
read for this review. M4 and M7 were mended with the repair of the reference
watchdog; the others stay open, each with its reason and route in its row.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - M1
     - The DTC's random jitter is still 561 to 878 fs per edge against 500 fs, half of it XMS's own channel noise and its gate filter's kT/C, half the comparator; the ramp current is least and the ramp longest at slow and cold, where the bias block's current and the MIM capacitance move the same way and the range reaches 525 ps against the 350 ps at hot that sets the capacitors.
     - medium
     - Open: a ramp current that tracks the MIM capacitance (or a trim of it) would shorten the ramp at slow and cold by about a third; a larger filter capacitor and a longer filter resistor gain about 10 % each.
     - Bench ``model`` (``dtc_jitter_fs``); open item ``dtc_jitter``.
   * - M2
     - ``memory_ps`` reads 0.114 ps at cold, but a single delay read scatters by 0.05 to 0.1 ps on the extracted DTC at trtol=0.05, so the figure cannot tell 0.1 ps from 0.2 ps, and no row holds it.
     - medium
     - Open: read each memory pair over several periods, or from a run at a finer tolerance, before a row holds it.
     - Bench ``dtc`` (``memory_ps``).
   * - M3
     - The filter resistor XRF is a PMOS in triode whose gate-source voltage is the diode's, about 0.55 to 0.65 V, near its threshold at ss and -40 C, where it reaches many megohms; no bench checks how long the ramp current takes to settle after the bias block is enabled.
     - medium
     - Open. A scratch deck of the bias block and the DTC's schematic (div held low, the bias enabled at 10 ns; not a project bench) read the filter node 0.13 V at 2 us against 0.533 V settled at cold, within 1 mV only after 67 us (35 us at typ), so the ramp device sits below its threshold through the band search and the first lock windows. Route: a filter resistor that stays in strong inversion, or a start-up path past it.
     - None in a bench yet (the scratch deck above).
   * - M4
     - The channel change error reads 1.47 ppm at fast against 1.0 ppm with the redesigned DTC's whole table, where it read 0.68 ppm with the old DTC's five codes; the lock flag rises while the loop still settles.
     - medium
     - Mended. The loop had settled about 480 cycles before the flag; the error came from the g carried to word 64512, 0.24 % short at fast. The logic carried the snapshot of 31.5, whose two residues let the LMS fit g to the DTC's delay at code g/2 alone, and gain_scale's constant 1/30.8 erred by up to 0.08 %. gain_scale now divides by N.f(new) exactly and scales every channel from the start-up calibration's mean. ``lock_error_ppm`` reads 0.703, 0.181, 0.511, 0.349 and 0.366 ppm at typ, slow, fast, cold and hot, ``lock_time_us`` 15.42 us. What remains is the DTC's INL traced at the wrap rate: over the 128 periods before the flag the 32-period error reaches 0.63 to 0.89 ppm by corner, so part of the margin rests on where the flag falls. A code offset past the DTC's first unit was tried and not kept (design notes).
     - Bench ``model`` at the five corners (``lock_error_ppm``, signoff sim runs lf-CORNER1); bench ``logic``, case ``channel_changes`` (the carried g against the mirror's); ``tests/model/test_gain_scale.py``.
   * - M5
     - The DTC's longest delay at cold is 2265 ps, past the 2.2 ns of review finding F6; the code is applied 2.5 ns after div in the benches, and the logic's constraint on fb (6.5 ns) still leaves the code's path room, but with 0.24 ns to spare at the bench's code time.
     - low
     - Open: move the code time or shorten the fixed part of the ramp at cold.
     - Bench ``dtc`` at cold (``delay_max_ps``).
   * - M6
     - The model's DTC table is composed without the dtc bench's fixed predecessor and settling correction, so a DTC with more code memory would read differently in the two benches.
     - low
     - Open: the model's run takes the dtc bench's sequence if the memory grows; today the composition agrees within 0.1 ps.
     - Bench ``model`` (``dtc_inl_ps``) against bench ``dtc`` (``inl_ps``).
   * - M7
     - In the settling run at cold fb sits at 1.14 V from the operating point until div's first fall, so the first placed div edge gives no fb rise and the run stops on a ref edge with no fb edge; the lock rows and model agreement have no figure at cold. Starting ref a period later is refused by the behavioural divider's first count.
     - high
     - Mended. The behavioural divider's d_osc took its first edge at the operating point, because ref's start at 2 ns put that edge at 0.121 of the first count at cold, within the last quarter of d_osc's half period; div started high, the DTC's ramp discharged and fb high. ref now starts so that the edge comes at 0.3 of the count, the divider refuses one within the first eighth, and the settling deck's 1 Tohm shunt is taken out.
     - Bench ``loop`` at cold (signoff sim, build/lc-cold1: freq_error_ppm 1.15, phase_error_ps 20.2, step_error_pct 14.36); ``tests/loop.test`` (divider-first-eighth, settle-start-*); design notes, First div edge taken at the operating point.
   * - M8
     - The sign-off is over its 300 CPU minutes: the redesigned DTC's decoder and wiring cost about a fifth more a DTC period, and the loop's settling run (about 38 CPU minutes a corner), the dtc bench and the model bench all pay it.
     - medium
     - Open (``ci-cpu-budget``): the loop bench takes 1575 to 1960 CPU seconds a corner in signoff sim runs on the development machine against 1320. The transistor run is bound by its 5 ps step and the settling run waits on a test that the locked loop's wander passes late (2.0 to 3.6 us at typ on the same deck). The routes within the bench were measured and none taken: the glue, a longer step, xtrtol 7, C1 started low, a start nearer lock and a shorter judged window save little or move fb - ref by more than the solver's own 17 ps; leaving the bbpd out of the settling run saves 23 % but moves phase_error_ps by 4.5 ps and needs the owner's word. The thermometer decode in the logic remains.
     - Bench ``loop`` at the four corners (signoff sim of d017da4, build/lc-*1); design notes, Loop bench's CPU against the budget.

Findings after the DTC's redesign
---------------------------------

The logic bench's cases with fb placed at the plant's own phase about ref, and
the gain scaling of the channel-change repair with its model bench runs, were
read for these findings, and for N3 the model and temperature-hold benches'
choice of channels and their tuning points' settling.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - N1
     - The reference beat toggled on ref's rising edge, which the locked fb edge meets from either side; the watchdog tripped, so 30.5 and 31.5 never locked.
     - high
     - The beat toggles on ref's falling edge.
     - Bench ``logic``, aligned cases; fault ``ref_beat_rising``.
   * - N2
     - A new channel starts from the start-up calibration's g, so a drift of the DTC's gain with temperature since start-up reaches a near-integer channel until its wraps correct it; the old DTC's range moved 5 % between cold and slow in the CI run of 18bfd5f.
     - low
     - Open: carry the last window's g where its residues spread over the period, or scale the calibration's g by the drift that the LMS has seen since.
     - None yet.
   * - N3
     - No bench read a band share's edge, nor settled points; there the two-tap varactor gave 67 MHz/V and 1.41 MHz at slow.
     - high
     - Mended: three taps, edge rows at twelve crossings.
     - Benches ``temphold``, ``model``.
