Behavioural loop and logic co-simulation
========================================

The behavioural blocks stand in for the transistor blocks of the loop, with
the same ports as in ``blocks.rst``, so that you can swap them one at a time.
They are parameterised by the figures that the block benches measure. The
oscillator and the dividers are modelled together and cheaply, because the
settling run of the two-run form uses them with every other block on
transistors. The fb-domain modulator (``rtl/modulator.sv``) runs in Icarus
inside ngspice through ``d_cosim``.

The procs are in ``benches/lib/behavioural.tcl`` and
``benches/lib/logic.tcl``. Each block proc returns a ``.subckt`` text, and
the oscillator and modulator procs return instance lines.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Proc
     - Ports
     - Parameters (default)
     - Model
   * - ``behavioural::refbuf``
     - ``ref_in ref vdd vss``
     - edge 30p, input 30f
     - threshold at vdd/2, RC edge
   * - ``behavioural::pfd``
     - ``ref fb up upb dn dnb vdd vss``
     - reset_pulse 150p, edge 20p
     - latches set by 28 ps edge pulses, cleared together by a reset latch
   * - ``behavioural::cp``
     - ``up upb dn dnb ibias cp_en preset vpre vctrl vdd vss``
     - icp 240u, mismatch 0, output 0.1p
     - current steered by the levels of up and dn, 150 mV compliance at each
       rail, preset through 1 kohm
   * - ``behavioural::lpf``
     - ``vctrl vss``
     - r1 12k, c1 36p, c2 1.8p
     - ideal R1, C1, C2
   * - ``behavioural::dtc``
     - ``div code10 ... code0 ibias fb vdd vss``
     - delay0 300p, step 0.46p, edge 30p
     - a 1 V/ns ramp from div's threshold, fb set where it passes
       delay0 + step code, cleared with div
   * - ``behavioural::bias``
     - ``cp_code4 ... vco_code0 en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd vss``
     - vpre 0.6
     - the plan's currents from the codes, one unit NMOS for ibias_cml

The latches are integrators that set charges and clear empties, with no
positive feedback. A bistable latch has a spurious root once the time step
is a few of its time constants, and Newton finds it.

Oscillator and dividers
-----------------------

``behavioural::oscillator_divider_lines vctrl_node p_nodes s_nodes div_node
tuning_table initial_phase`` replaces vco, coil, vcobuf, presc, cml2cmos and
counter. An XSPICE ``d_osc`` integrates the frequency of the tuning table (a
list of ``{vctrl frequency}`` pairs of the band) and schedules its edges as
digital events, so no 3.8 GHz waveform is solved. A ``d_state`` counter
loads N = 2P + S from the p and s nodes at each div edge (N below 16 is
taken as 16) and keeps div high from count 16 down, about half the period.
div leaves through a ``dac_bridge`` and a kit ``sg13g2_inv_1``, as the real
counter's output would reach the DTC. initial_phase is the number of
oscillator periods before the first rising edge of div. The oscillator's
own edges are on the digital node ``osc_clk``, which ``eprvcd osc_clk >
file.vcd`` writes with femtosecond resolution.

Options are ``-prefix``, ``-vdd``, ``-vss``, ``-delay`` (oscillator edge to
div inside the dividers), ``-edge`` (the bridge's ramp) and ``-cells 0``,
which drops the kit inverter where only a behavioural DTC is attached. The
counter's state table is written to ``build/behavioural/divider.state``.

``d_osc`` adds f(vctrl) times each analog step to its phase and places a
time point at every oscillator edge, so steps never exceed half a period
(132 ps). Against the exact phase under a 50 mV, 20 MHz ripple on vctrl
(4.75 MHz of deviation), the edges are within 0.05 ps at a 5 ps maximum
step, 0.03 ps at 50 ps and 0.15 ps at 200 ps (``benches/behavioural/oscillator.tcl``).
A 0.15 ps error at the window's ends is 0.6 ppm over 32 reference cycles, so
the oscillator sets no limit on the maximum step of the settling run. The
limits come from the solver instead:

* ngspice's default reltol of 1e-3 solves vctrl to about 0.6 mV, which is
  57 kHz. The loop's phase then wanders by about 1 ps and the frequency
  over 32 cycles by about 4 ppm. Use reltol=1e-4 where 1 ppm must be shown.
* ngspice lowers trtol to 1 in any deck with XSPICE devices, whatever the
  deck sets. Do not raise it with ``.option xtrtol``: at 7 the settling run
  of the loop bench had half the time points, but its transistor edges moved
  by up to 57 ps against a run at 1.
* Edge timing in the behavioural blocks needs trtol=1. With the default of
  7 the solver steps across the DTC's crossing by up to 7 ps.

Oscillator at the divider's rate
--------------------------------

``behavioural::divided_oscillator_lines`` takes the same arguments and
stands in for the same blocks, but its ``d_osc`` runs at f(vctrl) / N, one
cycle a count, so it places time points only at div's edges. Each bit of P
and S is held in a ``d_dff`` at the rising edge of the oscillator's own div,
and the ratio N = 2P + S of the count in progress is on the node
``osc_ratio``. The node ``osc_frequency`` carries f(vctrl) in GHz, so the
mean of it over a window is the oscillator's own phase advance over that
window, whatever the dividers do. The settling run of the loop bench uses
this form.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-delay``
     - 20p
     - oscillator edge to div at vdd/2, through presc, cml2cmos and counter;
       the bridge and kit inverter take 16 ps of it
   * - ``-least``
     - 1p
     - delay of every other XSPICE model of the oscillator
   * - ``-first_ratio``
     - 30
     - N of the first count, the modulator's ratio out of reset

Keep every XSPICE delay at 1 ps or more. A delay of 1 fs makes each event
set breakpoints 1 fs apart, and each one restarts the analog step from its
smallest value.

Settling run of the loop bench
------------------------------

The loop bench (``benches/loop.tcl``) fits the settling run's stand-ins to
the transistor blocks at its corner before it starts the run. Every other
block of the run is on transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured by
   * - tuning of the band in use
     - five points of the vco bench's deck, 0.35 to 0.85 V
   * - refbuf delay
     - ``loop_fit_delay``: refbuf from 50 ohm with 100 ps edges, loaded by
       pfd and bbpd
   * - divider delay
     - ``loop_fit_delay``: a sine of the oscillator's swing drives vcobuf,
       presc, cml2cmos and counter, and each div edge is traced back through
       pre_clk and the prescaler to the tank's crossing that set it
   * - varactor follower's load on vctrl
     - ``loop_fit_ac``: AC current into the oscillator's vctrl at 1 MHz
   * - pump current, R1, C1, C2
     - ``loop_fit_ac``: DC current with up or dn asserted into vctrl held at
       the operating point; the filter's admittance at 10 kHz and 100 MHz

The oscillator starts at the vctrl that the tuning gives for N.f = 30.25,
and fb's first edge trails ref's by 0.8 ns at the PFD. ngspice runs the deck
in pipe mode. From 1.5 us on, it stops every 0.25 us, the bench reads the
saved waveforms and resumes the run unless the loop has settled. The run
has settled when both windows of 32 reference cycles at its end are within
2.5 ppm and 25 ps. At 4 us it ends whatever the figures are, and they stand
as measured.

The lock figures come from the phase error fb - ref at each reference edge.

* The frequency error of a window is the least-squares slope of its phase
  error, in ppm of the reference period, negative when fb is slow.
  ``freq_error_ppm`` is the larger magnitude of the last window and the one
  before it, and ``freq_error_signed_ppm`` the last window's with its sign.
* ``phase_error_ps`` is the largest magnitude over the same two windows.
* The run fails if the counts of ref and fb edges over its second half
  differ, or if the ratio held at the edges of the last window does not
  average N.f.
* ``output_hz`` is the mean of ``osc_frequency`` over the last window, and
  ``output_error_ppm`` its error against N.f times 125 MHz.

The bench writes ``settle_phase.txt`` (cycle, time of the ref edge, fb - ref)
and ``settle_params.txt`` (the operating point and the fits) into its run
folder for the model's step response. ``feedback_delay_s`` there is the
divider delay plus the DTC's delay at code 0.

Modulator in d_cosim
--------------------

``logic::build`` compiles the modulator and the wrapper
``rtl/cosim/modulator_cosim.sv`` into ``build/cosim`` under the project
root, and only when a source is newer::

    iverilog -g2012 -Wall -P modulator_cosim.invert=1 \
        -o build/cosim/modulator_cosim.vvp rtl/modulator.sv rtl/cosim/modulator_cosim.sv

Run ``tclsh benches/lib/logic.tcl build`` to do it by hand. The model card
is::

    .model mod_cosim d_cosim simulation="ivlng" sim_args=["/path/build/cosim/modulator_cosim.vvp"] delay=100p

The Icarus shim passes each Verilog port as one 32-bit word, so the 40 input
bits are two ports, control[8:0] (fb, rst_n, dtc_en, integer_part[5:0]) and
words[30:0] (frac[15:0], g[14:0]). The shim takes the inputs first in
declaration order, each MSB first, so the ``d_cosim`` input vector is those
40 nodes in that order. The output vector is levels[17:0], that is p[4:0],
s[1:0] and code[10:0], inverted by the wrapper because each bit leaves
through a ``dac_bridge`` and a kit inverter. A second build with
``invert=0`` (``modulator_cosim_direct.vvp``) drives the bridges directly. A
``dac_bridge`` with out_low above out_high makes wrong edges, so the
inversion is never done there.

``logic::modulator_lines fb_node p_nodes s_nodes code_nodes integer frac g
dtc_en`` returns the whole hookup: fb through a kit ``sg13g2_buf_2`` and an
``adc_bridge`` into the logic, the constant inputs from ``d_pullup`` and
``d_pulldown``, and each output through a ``dac_bridge`` (50 ps edges) and
a kit ``sg13g2_inv_1``. g is given in codes per oscillator period and
rounded to 1/16 code. rst_n is released at 1 ns unless you pass ``-reset``
with an analog node. The logic's clock-to-output is ``-delay`` (100p).
Every bridge and digital model has its delays set; they default to 1 ns.

Only one Icarus ``d_cosim`` can run in a deck. A second instance stops with
"This VVP simulation has already run and can not be reused" and ngspice
crashes, so every module that the loop co-simulates must go into the one
wrapper. This is also why the dividers are an XSPICE ``d_state`` and not
Verilog.

At DC the ``d_cosim`` outputs are 0, so through the wrapper's inversion and
the kit inverters p, s and code start at all ones (P = 31, S = 3, code 2047)
and reach the reset values (P = 15, S = 0, code 0) about 0.2 ns into the
run. Start the first div edge later than that.

At fb edge k the modulator registers P and S for the count that starts at
div edge k+1, and the code for div edge k+1, which is the residue of the add
made at fb edge k-1 (the comment in ``rtl/modulator.sv`` derives it). The
outputs change about 150 ps after fb's rising edge, while div is high.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Prints
   * - ``behavioural/modulator``
     - modulator_sequence_errors, over 12 fb cycles at N.f = 30.25 and g = 900
   * - ``behavioural/oscillator``
     - osc_phase_error_ps and divider_count_errors at three maximum steps
   * - ``behavioural/loop``
     - freq_error_ppm, phase_error_ps and cpu_time_s, with the DTC acting and
       with dtc_en low (suffix _no_dtc)

Run one with ``tclsh benches/run.tcl typ behavioural/loop FOLDER``. To feed
in the blocks' measured figures, set ``::loop::options`` (a dict of any of
the keys in ``loop::defaults``: tuning, icp, r1, c1, c2, reset_pulse,
dtc_delay0, dtc_step, g, stop, maxstep, reltol, cells and more) before the
bench is sourced. The loop runs on N.f = 30.25 from vctrl preset to the
channel, with fb 0.8 ns behind ref at the start, for 2 us. freq_error_ppm
counts oscillator cycles over exactly the last 32 reference periods, and
phase_error_ps is the largest |fb - ref| at the PFD's inputs over them.
One run takes about 2 minutes of CPU with reltol=1e-4 and no kit cells,
and about five times as long with ``cells 1`` (kit cells on fb, div and the
18 logic outputs).

From the 0.8 ns start, the loop with these figures is still settling at
2 us: the frequency over 32 cycles is 2.7 ppm off there and within 1 ppm
from 2.5 us on. Give a settling run that must show 1 ppm at least 2.5 us.
