Design notes
============

Each entry below is a design failure met while the circuits were built: what
went wrong, why, and how the design was changed. Figures name the run that
made them.

Bias core creeping out of a low-current state
---------------------------------------------
With equal R1 resistors on both bandgap branches, va and vb stay equal until the HBTs conduct, so the core amplifier saw only a fraction of a millivolt after the start-up kick released at va = 0.45 V and the core crept at 40 % of its current for several microseconds. R1A was made 5 % longer than R1B, so va leads vb by about 20 mV below the diode knee and the amplifier pulls the core up at once; R0 was retuned for a flat Icp times R1. Seen in bias, typ, supply ramp of 1 us (icp 12.8 uA instead of 30 uA at 3.9 us).

Bias mirror error from drain-voltage mismatch
---------------------------------------------
The first pump DAC was an NMOS DAC at vds 0.7 V copying a diode at 0.34 V, then a PMOS 1:1 mirror. Even at l=2u the weak-inversion NMOS output conductance gave 12 % of error that moved by 3.5 % from -40 C to 105 C. The pump DAC now copies the core PMOS directly (drains at 0.5 to 0.75 V against the core's 0.6 to 0.78 V), with PMOS switches driven through inverters; Icp times R1 then held within 0.4 % over corners. Seen in bias, typ, temperature sweep at code 16.

Bias core amplifier too weak for the PMOS gate load
---------------------------------------------------
With a 2.5 uA tail, the core amplifier slewed the 5 pF of PMOS mirror gates on vg at about 0.2 V/us while the core was still at 40 % current, so the outputs reached 95 % only 1.1 us after the end of a 1 us supply ramp. The tail was raised to 7 uA with the amplifier's PMOS load kept at the density of the core mirror, and the separate 1 pF cap on vg was removed because the gates alone set the dominant pole. The outputs now settle within 0.22 us of the ramp's end, and a 50 mV supply step recovers without ringing. Seen in bias, slow, supply ramp of 1 us.


Output inverter too weak on a CML swing
---------------------------------------
The first outbuf drove 100 fF from one sg13g2_inv_16 whose input was AC coupled from the CML stage, about 0.35 V peak to peak. At 3.85 GHz the output was a triangle from 0.2 to 0.85 V, because the NMOS at 0.76 V of gate drive fought a PMOS that was still partly on. Seen in vcobuf scratch (outbuf), typ, 3.85 GHz sine through vcobuf. The inverter was replaced by a push-pull pair whose gates are coupled separately and biased just above threshold (see below).

Output inverter biased from its own output moved with vdd
---------------------------------------------------------
With the inverter input self-biased by 30 kohm from clk_out, the 180 fF coupling cap carried the CML common mode, which follows vdd one to one, while the switching point follows it by half. Between vdd of 1.19 and 1.21 V the rising edge moved 115 ps/V and the duty cycle 1.2 %. Seen in vcobuf scratch (outbuf), typ. Biasing from a shorted replica inverter through 3 kohm removed that path, but the replica node then swung with the signal (0.52 to 0.69 V) until it got its own 200 fF cap.

CMOS chains from a CML swing were slow and pushed hard
------------------------------------------------------
Replica-biased chains (inv_4 then inv_16, inv_2 to inv_16, inv_4 to inv_16) fed with 0.3 V peak either never reached mid-supply at 3.85 GHz or gave 100 to 190 ps of delay, a duty cycle of 17 to 42 % and 40 to 95 ps/V of pushing, because the first inverter works as a slow linear amplifier. Seen in outbuf scratch with an ideal pulse source, typ, vdd 1.19 and 1.21 V. The output stage is now one NMOS and one PMOS with separate coupling caps, each biased by a diode (NMOS from vss, PMOS from vdd) so that neither drive depends on vdd: 15 ps/V and 50 % at typ.

Supply pushing read from a tone fit without a trend
---------------------------------------------------
The oscillator still drifts by a few hundred kilohertz after a 10 to 30 ns settle, and a fit of a sine, a cosine and a constant over one ripple period reads that drift as part of the tone: K came out 17.8 to 25.4 MHz/V depending on the start of the window. A straight line was added to the fit (vcobuf::tone_fit), after which K stays within 18.5 to 19.1 MHz/V for starts from 10 to 30 ns. Seen in the vcobuf bench, typ, with a stand-in prescaler.


Behavioural latch settled between its states
--------------------------------------------
The first behavioural PFD and DTC held their state in a bistable latch (a 4 ps integrator towards a steep function of its own output). With a 200 ps maximum step the trap-discretised latch has a third root between 0 and 1, and Newton reached it from the iterate of a rejected step: the DTC fired 90 ps early and the loop saw quantisation error as if the DTC were off. Seen in the behavioural loop, typ, maxstep 200p. Each latch is now an integrator that set charges and clear empties, with no positive feedback and a 1 Mohm leak for the operating point, so every step has one root.

dac_bridge with swapped levels made fast edges
----------------------------------------------
To save the kit inverters in the all-behavioural loop, dac_bridge was given out_low at vdd and out_high at 0. Its edges then took 16 ps from 10 to 90 % in place of the 40 ps of a 50 ps ramp, and div changed in 0.3 ps inside the loop. Seen in a dac_bridge scratch deck and the behavioural loop, typ. The inversion is now done in the digital domain (a modulator_cosim build with invert=0, and the divider's state table emitting div), and dac_bridge keeps out_low=0, out_high=vdd.

Behavioural DTC crossing depended on the time step
--------------------------------------------------
The behavioural DTC sets fb where a 1 V/ns ramp passes a threshold set by the code. With ngspice's default trtol of 7 the solver stepped across the crossing: code 2047 read 1247.7 ps at a 20 ps maximum step and 1181.7 ps at 200 ps, against 1240.5 ps. Seen in a dtc_behav scratch deck, typ. With trtol=1 every maximum step from 20 to 200 ps gives the ideal delay within 0.2 ps, so the behavioural loop runs with trtol=1.


Loop phase wandered with ngspice's default reltol
-------------------------------------------------
With reltol at its default of 1e-3, vctrl near 0.6 V is only solved to about 0.6 mV, which is 57 kHz of oscillator frequency, or 0.12 ps a reference cycle. The behavioural loop's phase error then wandered by about 1 ps after settling and the frequency over 32 reference cycles by about 4 ppm, with no pattern of the fraction in it. Seen in the behavioural loop, typ, 4 us. With reltol=1e-4 the error falls smoothly to 0.2 ps, the code rounding, and the frequency to 0.09 ppm, at 2.5 times the CPU time.


PFD reset loop of kit gates was too slow and spread too far
-----------------------------------------------------------
With kit nand2_1, nand3_1 and inv_1 cells in the reset loop and no added delay, the reset pulse was already 284 ps at typical, 400 ps at slow and 209 ps at fast, against 120 to 250 ps, because each loaded stage took 50 to 120 ps. Seen in a pfd scratch deck, all three corners. The reset NAND and the output NAND's reset pull-up are now hand-drawn and wide, the inverter in the loop is inv_2, and 3.5 um of rppd into the reset load adds about 50 ps that spreads only like the passives: 177, 229 and 133 ps at typical, slow and fast in the pfdcp bench.

Pump switch pairs opened both sides at once
-------------------------------------------
With up, upb, dn and dnb driven by plain inverters, each pair crossed near mid-supply, where both PMOS switches (sources near 0.8 V) and both NMOS switches (sources near 0.45 V) were almost off. The source nodes jumped to 0.95 and 0.22 V, the pulses peaked at 400 uA, and the locked phase sat 37 ps off. Seen in the pfdcp scratch transient, typ. The last stage of each output is now skewed (the PMOS pair's drivers fall fast, the NMOS pair's rise fast), so one switch of each pair is always on, and the locked phase moved to about -9 ps.

Replica loop of the pump oscillated
-----------------------------------
With its compensation capacitor from vbp to vdd, the replica loop rang with about 90 mV of error that did not decay after a 0.1 V step of vctrl, because both vbp and the replica node are high-impedance nodes with the whole loop gain between them. Seen in a cp step deck, all three corners. The capacitor now sits across the replica PMOS (vbp to the replica node) with 5 kohm of rppd in series to move the right-half-plane zero, and a 0.35 to 0.85 V step settles in about 25 ns.

Pump lost the replica at vctrl 0.85 V on the slow corner
--------------------------------------------------------
With 2 um by 1 um PMOS loads, the replica amplifier's diode sat at 0.54 V, below the source of its NMOS input at vctrl 0.85 V, so the amplifier lost control, and up ran to 377 uA against 240 uA for dn. Seen in a cp DC sweep, slow. The amplifier loads are now 6 um by 0.5 um and the inputs 8 um by 0.5 um, and the up source is wider (144 um), so the mismatch stays under 1.1 % from vctrl 0.2 to 0.9 V at 1.14 V.

Gate leakage of wide PMOS switches into vctrl
---------------------------------------------
The off PMOS switches leak from their gates at vdd into vctrl, about 19 pA per micron at 105 C, and 24 um of up switch with 8 um of preset PMOS drew 0.64 nA from vctrl at 0.35 V. Seen in a cp DC sweep, slow. The up switches are now 12 um and the preset PMOS 2 um (its NMOS carries the preset current), which gives at most 0.31 nA at the slow corner.

Detector started half set in the bench
--------------------------------------
Left to the operating point, the PFD's dn output started at 0.66 V, so the first cycle dumped a few femtocoulombs into the filter, and vctrl then relaxed through R1 for ten cycles. The charge per cycle crept by 1 fC and the ripple tone read 93 to 176 uV in place of 68 uV. Seen in the pfdcp bench, typ. The bench now sets both state cells idle with .ic (upn and dnn at vdd), after which every cycle from the first is periodic and five cycles a run are enough.


Band switches with their gates on vdd conducted on the swing
------------------------------------------------------------
The first bank held each switch gate at vdd and set its lower plates to the bit's level through 10 kohm, which needs no inverter. A high bit then left the switch at a gate-source voltage of zero, and the lower plates, swinging 0.3 V with the tank, turned it partly on at the bottom of each cycle, so the frequency moved -25 MHz/V with vdd. Seen in a vco scratch deck, typ, band 16, vdd 1.20 and 1.25 V. Each gate is now driven by an sg13g2_inv_1 from its bit, so an off switch has its gate at 0 V and its plates at vdd.

Varactor turned over below the control window
---------------------------------------------
With the gates of the NMOS varactors on the tank and their sources on vctrl, the capacitance turned over at vctrl near 0.3 V, because the tank's common mode is one VBE (0.7 V while it swings); above 0.6 V the band hardly tuned. Seen in a vco scratch deck, typ, band 16, vctrl 0 to 1 V. An NMOS follower from vctrl (drain on the centre tap, 30 kohm of rppd to vss) now feeds the varactor sources about 0.32 V below vctrl, which puts the turnover near 0.55 V and keeps the varactors off the loop filter.

Raising the tank common mode starved the current source
-------------------------------------------------------
The first attempt at moving the varactor turnover put 80 ohm under the pair's emitters, which lifts the tank to 1.0 V. The PMOS source then had 0.2 V of headroom and sat in triode, its current fell to 2.6 mA and the frequency moved -91 MHz/V with vdd. Seen in a vco scratch deck, typ, band 16, vdd 1.20 and 1.25 V. The emitters went back to vss and the follower above took over the shift.

Switch junctions on the bit level pushed the frequency
------------------------------------------------------
With 8 um of switch per unit cap, the junctions of the off switches, which sit at the bit's high level and so at vdd, moved band 31 by +7 MHz/V at typical. Seen in a vco scratch deck, typ, band 31, vdd 1.20 and 1.25 V. The switches are now 5 um a unit (Q near 20 for the MSB), but band 31 at the slow corner still moved +10.8 MHz/V, of which the bit levels gave +8 and the mirror's output conductance -4. The mirror L went from 1 to 2 um, which leaves -1 to +5 MHz/V over the bands that cover the range at all three corners (vco scratch decks with an ideal 100 uA bias).

First point of each oscillator session read 3 MHz low
-----------------------------------------------------
Every point of a vco session starts from a DC operating point with the tank kicked by .ic, and its common mode and kick are taken from the point before. The first point has only guesses, and it read 3.5 MHz under two repeats of itself, which spread by 0.3 MHz; a tuning fit across sessions then gave 167 MHz/V where the table shows 120. Seen in the vco library, typ, band 16. vco::frequencies now runs its first point twice and drops the first run, and vco::tune measures a band's three points in one session.

Switched loads on the DTC ramp kicked the bias mirror
-----------------------------------------------------
The first DTC discharged its ramp node through a 400 uA mirror switched in its drain, with loads switched to vss under floating plates. Each ramp start took the mirror drain from 0 to 0.27 V and each ramp end back to 0, which moved the mirror gate by up to 70 mV, so the current fell by tens of percent over the first nanosecond and code 0 read 222.5 ps or 219.2 ps depending on the codes before it. Seen in dtc scratch, typ. The current now never stops: a cascode feeds it from the precharge PMOS while div is low and a steering NMOS takes it after the edge.

Variable-slope DTC bent by its comparator
-----------------------------------------
With the loads switched onto the ramp node, the slope at the comparator changed five to one over the codes, and the inverter's crossing added 76 ps of delay that grew as the two-thirds power of the load: INL came out at 6 ps, and 1.8 ps even with 300 fF of fixed load. Seen in dtc scratch, typ. The DTC now keeps the ramp node's capacitance fixed and sets the code as a charge step (the plates of the unused elements fall by vdd when div rises), so the comparator sees one slope at every code; INL is 0.5 to 0.8 ps.

Plate step still moving when the ramp reached the comparator
------------------------------------------------------------
With 250 to 330 fF of fixed load, the step of code 0 left the ramp within 0.1 V of the comparator and the coarse drivers had not settled, so the lowest 700 codes came out compressed (31 to 37 ps a unit, INL 4 to 9 ps at slow). Seen in dtc scratch, slow and typ. The divd buffer became buf_4, the comparator got a current-source load, which lowers the point where it starts to move, and the fixed load is 350 fF.

Small DTC bits had no DC path or settled too slowly
---------------------------------------------------
Capacitive dividers for the bits below 64 LSB left their middle nodes without a DC path, and the operating point failed. Dividers of rppd in place of them settled in tens of nanoseconds, because a 1.2 mm rppd carries about 70 fF to the substrate, and bit 0 read a tenth of its weight. Seen in dtc scratch, typ. The dividers are capacitive again, each middle node held near vdd by an off PMOS.

Eight-finger switch weighed more than four two-finger ones
----------------------------------------------------------
In the switched-load DTC a group switch drawn as one device with ng=8 made its four units 1.4 % heavier than four single units with ng=2 switches, although widths and junction areas were in proportion; four ng=2 instances matched. Seen in dtc scratch, typ. Where units must match, repeat an ng=2 device rather than raising ng.

DTC delays lost in ngspice's step control
-----------------------------------------
With a 1 ns maximum step and the default trtol, ngspice stepped 60 to 250 ps across the edges of the PSP devices, and one code read 17 ps apart in two periods; a 2 ps maximum step needed 4000 points a period. Seen in dtc scratch, typ. trtol=0.1 with a 1 ns maximum step gives about 240 points a period and repeats a code within 0.05 ps; trtol=0.2 still left 0.2 ps of history in the results.

A transient of all 2048 DTC codes overran the bench budget
----------------------------------------------------------
At trtol=0.1 each div period costs about 1000 Newton iterations on the 170 MOS devices of the DTC, the bias block and the bench's drivers and loads, about 3 s, so the planned sweep of 2048 periods takes well over an hour. Seen in the dtc bench, typ. The bench now measures the ends of the 16 thermometer segments, the seven binary weights and eight checking codes (52 periods with the warm-up) and composes the other codes; DTC_SWEEP=full keeps the whole sweep for a make target.

DTC delay followed the length of the div-low phase
--------------------------------------------------
The comparator's current-source load hung on the mirror gate, and the short cascode let the mirror drain move when the ramp node was recharged, so the gate dipped 7 mV at every precharge and recovered with a 1 ns time constant. At slow the delay grew 5 to 8 ps when div stayed low 3 ns instead of 5 ns, which in the loop would follow the modulator's N. Seen in dtc scratch, slow and typ. The load's gate is now filtered (52 kohm of rppd, 600 fF), the mirror uses l=0.35u and the cascode 6 um by 0.35 um; the change is now within 0.03 ps, and the pushing at slow fell from 0.96 to 0.71 ps/mV.

trtol=0.1 was still too loose for the DTC at slow
-------------------------------------------------
At slow, one code still read 0.2 ps apart in different periods with trtol=0.1, the binary weights came out of single differences with that error, and the composed delays missed three checking codes by 0.5 to 0.8 ps. Seen in the dtc bench, slow. The bench now runs at trtol=0.05, which brings the spread to 0.03 ps for 25 % more time points, and it fits the seven weights to 16 measured delays; the checking codes now agree within 0.08 ps at every corner.


Sense amplifier in the BBPD sampled late
----------------------------------------
The first bbpd sampled fb with a StrongARM clocked by the delayed ref, first against fb's own inverted node and then against a shorted-inverter reference. Near balance both inputs sat close to threshold, so the pair integrated little current and the decision came 40 to 50 ps after the clock edge, with fb already high: fb edges 36 ps late still read as early. Seen in bbpd scratch, typ. The sampler is now an arbiter of two kit NAND2s whose inputs are held high by a21oi edge holds until both edges have left, followed by a master-slave flop on the falling edge of ref.

BBPD trim capacitors hung on the register's drive
-------------------------------------------------
With PMOS trim capacitors whose source and drain sat directly on the trim bits, driven through 3 kohm as from the logic's register, part of the switched charge never reached the capacitors: the ref side came out 11 ps faster than the fb side's rail-tied dummy and the step was 0.5 ps. Seen in the bbpd bench, typ. Local inverters now drive a bank of NMOS capacitors on the inverted bits, and the unit went to 0.5 by 0.13 um, which gives 1.50 ps a step.

BBPD dummy load unlike the trim bank
------------------------------------
A single 15-finger device in place of the bank's 8, 4, 2 and 1 fingers moved the code-16 decision by 3.5 ps, and a 0.5 um driver on the dummy's idle devices, against 1.4 um summed over the bank's, moved it by another 3.3 ps, because a weak driver lets its node follow rdn and hides part of the load. Seen in bbpd scratch with equal input edges, typ, slow and fast. The dummy now repeats the bank's devices and its drivers have the summed widths of the bits they stand for, which brings the sides within 0.5 ps at every corner.

BBPD output flop clocked from the ref buffers
---------------------------------------------
Clocking the output latches from the ref input buffers put 4 to 10 ps more delay on the ref side than on the fb side, whose buffers carried 2 fF wire loads as a dummy. Seen in bbpd scratch, typ and slow. The flop now has its own clock inverter on ref, repeated on fb.

BBPD centred on equal edges missed the PFD's balance point
----------------------------------------------------------
With the fb dummy at code 16 the detector flipped near zero offset for equal edges, but fb from the DTC's inv_2 has a 60 ps edge against 35 ps from refbuf, and that alone moved the code-16 decision to -13 ps, while the PFD balances its pulses with fb about 8 ps late. The trim would have sat near code 30. Seen in the bbpd bench and a pfd scratch deck, typ. The fb dummy now carries the load of code 3, so code 16 decides at +11.4 ps at typical, +14.4 ps at slow and +9.6 ps at fast.

First counter stage too slow at the slow corner
-----------------------------------------------
With 0.6 and 0.9 um devices in the first TSPC stage and count0's wire on its output, q0 reached only 0.2 V when low and 0.83 V when high inside the 180 ps high phase of a 2.3 GHz clock, and floated there. Seen in fcount scratch, slow, 2.3 GHz. The last two stacks of the stage were widened to 2 and 3 um, its data stack kept small, and count0 given its own two-inverter buffer.

Counter lost counts through coupling into a floating gate
---------------------------------------------------------
With the data device next to the output in each TSPC stack, the falling y pulled the floating x down by 0.6 V through the wide data device's gate-drain capacitance, so y discharged slowly and the first stage lost counts at 2.7 GHz. Seen in fcount scratch, slow, 2.7 GHz margin run (79 of 81). Every stack now has its clock device next to the output; the counter then counts exactly at 3.0 GHz at the slow corner. A NOR clock gate tried at the same time gave clk0 a 100 ps rising edge and 48 of 81 counts, so the gate stayed a nand2_2 and an inv_2.

Thermometer in two 2-bit segments failed the mismatch step
----------------------------------------------------------
With code10 and code9 switching three groups of four units and code8 and code7 three single units, each of the three group steps exchanged seven units, about 0.4 ps of mismatch at typical with 7 fF units, and one of three mismatch samples gave a step of 1.24 ps. Seen in the dtc bench, typ, statistical models with seeds 1 to 3. The thermometer now runs on code10 to code8 with seven groups of two units and a single unit on code7, which costs 28 more MOS devices in its drivers; six samples gave largest steps of 0.50 to 0.96 ps.


Prescaler clock switches stuck on
---------------------------------
The first latch drove its NMOS clock switches straight from the input at vdd - 0.25 V. The switch sources cannot rise above the HBT emitters at vdd - VBE, so at typical and fast both switches stayed on and the divider ran near its own oscillation (periods of 300 and 350 ps for 435 ps at 4.6 GHz). Seen in presc scratch, typ and fast. The clock is now AC coupled to the switches, biased from a diode replica at their current density.

cml2cmos lost edges after divide-by-3 cycles
--------------------------------------------
A capacitor-coupled inverter self-biased by a feedback resistor restored its threshold in about 0.1 ns, because the resistor is divided by the inverter gain, so after each 1/3-duty cycle of the prescaler two edges were lost and N came out 33 for 31. Seen in the chain scratch, typ. A replica bias with a 5 ns time constant kept the edges but left the following inverters offset; the converter is now a DC-coupled NMOS pair with a mirrored rail-to-rail node.

No operating point with HBT blocks and the TSPC counter
-------------------------------------------------------
ngspice stopped with "temperature limiting function received NaN" in an npn13G2 whenever the counter was powered together with any HBT block, with nodesets and .ic on the counter's floating nodes too; each part alone converges. Seen in the chain scratch and the divider bench, all corners. The divider bench powers presc, cml2cmos and counter from a supply ramp that starts after the operating point.

Counter decode sampled during a ripple
--------------------------------------
The div decode used state 6 and then state 5 as its boundary, but the ripple from 4 to 3 passes through 5 and 7, and at the slow corner it lasts most of a 2.3 GHz period, so the div flip-flop sampled a false state and div glitched. Seen in counter scratch, slow, P 16 S 0. The boundary is now state 8, which no ripple crosses falsely, and the load is detected from div, y2 and y0 alone.

Load pulse held for two periods at the slow corner
--------------------------------------------------
The load flip-flop's 0.5 um precharge device could not recharge the gates of its larger output stage within half a period, so load stayed high for a second period and the count came out P + 1. Seen in counter scratch, slow, 2.3 GHz. The precharge device is now 2 um, and 2 um in the div and mod flip-flops.

mod late for the first swallowed cycle
--------------------------------------
mod for the edge that ends the load was decoded from the forced S count, which settles only about 0.4 ns after the load starts at the slow corner, so S = 1 swallowed no cycle. Seen in counter scratch, typ and slow. The mod flip-flop reads s itself while the load is on.

Divider chain at the slow corner above 4.2 GHz
----------------------------------------------
At the slow corner with 4.6 GHz in, cml2cmos no longer swings its 80 fF clock load to the rails, and its 0.25 ns delay plus the counter's 0.17 ns to mod exceed the prescaler's window for mod (settled 0.36 ns after the output edge). Seen in the divider bench, slow, where div stops toggling. Not fixed: the chain counts correctly at 3.94 GHz at the slow corner, and the prescaler alone divides to 6.0 GHz there.

Whole loop found no operating point
-----------------------------------
With every block on one supply, ngspice found no operating point for the loop, although each block converged alone: the TSPC stages of the counter and the prescaler's mod input form a loop of dynamic nodes with no defined DC state. rshunt, nodesets and more gmin steps did not help. The divider blocks (presc, cml2cmos, counter, fcount) were given their own supply pin, vdd_div, which the benches bring up in the first half nanosecond after the operating point. Seen in the loop's ten-cycle run, typ.

Settling run too slow with an oscillator edge per time point
------------------------------------------------------------
The first settling run used d_osc at the oscillator frequency and a d_state counter, and cost 16 to 22 ms a time point with about 580 points a reference cycle, so 2 us took about 40 minutes. The oscillator and dividers were merged into one d_osc running at f(vctrl) / (2P + S), with the ratio held at each div edge, and the run moved to reltol 1e-3, which halved the points at the transistor blocks' edges. It now takes about 30 minutes of CPU at typ. Seen in the settling run with a behavioural DTC, typ, 100 ns and 2 us runs.

Correction check misled by the pump's start
-------------------------------------------
The ten-cycle run first judged the correction by the last phase error against the first and by vctrl's change. The pump's enable and the preset vctrl leave the oscillator about 350 ppm slow for the first cycles, so fb drifted later for seven cycles before the loop turned it, and vctrl carries R1's pulses. The check now takes the least-squares trend of fb's period over the ten cycles against the sign of the mean phase error. Seen in the loop bench, typ (fb late by 20 to 130 ps, period trend -2.6 ps a cycle).


Charge pump
-----------
These entries come from the rebuild of the pump's replica amplifier and dummy follower and from the held-vctrl runs added to the pfdcp bench.

Pump amplifiers starved at the low end of the control window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The replica amplifier and the dummy follower had NMOS inputs at vctrl. At ss, 1.14 V, -40 C their tails sat at 19 mV with vctrl at 0.35 V, and the follower's 15 uA could not hold the dummy node when a lone switch pair left it the other source's 240 uA. With dn alone on vctrl the dummy node sat 0.79 V above vctrl, and with up alone 0.36 V below it (cp step deck at ss, 1.14 V, -40 C, the case of review finding L5). In the held-vctrl runs of the pfdcp bench the lone pulses carried 173.6 uA up against 165.2 uA down at 0.35 V and 156.8 against 201.3 uA at 0.85 V (5.0 % and 24.9 %), with the dummy node 949 mV from vctrl. Both amplifiers now use cp_ota, a rail-to-rail input stage in which an NMOS pair and a PMOS pair (its n-well on its tail) are summed by mirrors. The NMOS tail keeps its current down to vctrl 0.45 V and the PMOS tail up to 0.55 V at ss, 1.14 V, -40 C. The follower drives a class-A output stage, a 1.25 Icp sink and a wide PMOS that sources up to 2.25 Icp. The same held runs now give 0.38 % and 0.19 %, with the dummy node within 156 mV. Seen in the pfdcp bench, ss, 1.14 V, -40 C, with the old and the new cp on the same decks.

First complementary follower could not turn its output stage off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first attempt at a rail-to-rail follower tied together the outputs of an NMOS-input and a PMOS-input five-transistor amplifier. Their output could only swing between the two tails, so at the fast corner with vctrl at 0.35 V the follower could not turn its PMOS output off, and the dummy node sat 55 mV above vctrl with dn alone on vctrl. At the slow corner with vctrl at 0.85 V it could not turn that PMOS fully on, and the dummy node sat 118 mV below vctrl with up alone. Seen in a cp DC sweep, fast and slow. The input pairs now reach the output only through mirrors (cp_ota), so the output swings to within 0.15 V of either rail, and the dummy node stays within 17 mV of vctrl in every DC case at every corner.

Follower slewed through a lone pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the first stage's 15 uA driving the output gate and the Miller capacitor (about 0.45 pF), the follower needed several nanoseconds to move its output gate, and the dummy node stayed 80 to 100 mV above vctrl for a whole 1.5 ns lone dn pulse. Seen in a held run of the pfdcp bench, ss, 1.14 V, -40 C, vctrl 0.85 V. The follower's output mirrors are now 1:4, so it slews at 60 uA, and the output PMOS is 160 um by 0.13 um, which swings the output from 0.25 to 2.25 Icp on about 0.1 V of gate.

Follower rang with a light Miller capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With two input stages in parallel and 0.15 pF and 260 ohm of compensation, the follower rang at the fast corner with a sustained 80 mV on the dummy node while dn was alone on vctrl, because the doubled input transconductance over the lighter capacitor left the loop too little phase margin. Seen in a cp step deck, fast. The compensation is now 0.3 pF with 2 kohm of rppd, which settles a 240 uA step within about 5 ns at every corner. A capacitor of 1 or 2 pF on the dummy node was tried to hold it through the first nanosecond, but it lowered the output pole and the follower oscillated at the fast corner, so none is fitted.

Detector reset timing read as pump mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first held-vctrl measure took the charge of a late-fb and an early-fb cycle less that of an aligned cycle. At ss, 1.14 V, -40 C and vctrl 0.85 V it read 3.6 % where the DC mismatch was 0.6 %. The detector resets 34 ps sooner after up when up arrives last (up pulse 211 ps against 245 ps in the aligned cycle), which adds a fixed 7 to 10 fC whatever the pulse length (runs of 1.5 and 3 ns gave the same excess). A second measure solved the three cycles for the two currents and one edge charge from the measured pulse widths, but at typ it moved from 0.14 % to 1.73 % when the locked phase moved by 0.8 ps, because the edges of the aligned cycle, 18 ps apart, interact. Seen in held runs of the pfdcp bench, ss, 1.14 V, -40 C, and typ. The bench now runs two late cycles (fb late by 1.5 and 3 ns) and two early ones, and takes each current from the difference of two cycles of the same kind, which share their edges.

Held vctrl step disturbed the replica loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With vctrl held through 50 ohm, a lone pulse stepped vctrl by 13 mV. The replica loop then slewed its own midpoint after it through the 0.6 pF compensation capacitor, and the up current rose from 229 to 246 uA over a 3 ns lone pulse at typ (290 uA against 263 uA DC at fast), so the lone-pulse mismatch read 3.5 % at typ and 11.8 % at fast. Seen in held runs of the pfdcp bench, typ and fast, vctrl 0.35 V. The hold is now 5 ohm (1.3 mV a pulse), which reads 1.7 % at fast. In lock vctrl moves by about 0.1 mV a cycle, so the effect does not reach the locked loop, but during acquisition, when C2 alone takes a lone pulse, the up current runs high for some nanoseconds.

Held runs raced on the kit cells file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The two held-vctrl decks were first started side by side. One mismatch sample at typ failed with "unknown subckt sg13g2_buf_2", because spice::start rewrites kit_cells.spice in the run folder for every deck, and the second start truncated the file while the first ngspice was still reading it. Seen in sample 5 of ``signoff sim signoff/virga.toml pfdcp --corner typ --samples 6``. The held decks now run one after the other.


Oscillator
----------
These entries come from the rebuild of the oscillator's base drive, current source and varactor bias, and from the vco, vcobuf and temphold benches.

Capacitive base drive too weak to oscillate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the bases driven through 80 fF against 180 fF to ground, the divider came to about 0.18 with the devices' own capacitance, and the oscillation died within 20 ns. The tank's loss is near 150 to 200 ohm differential, so the pair needs a drive near a half or more. The ground capacitor was cut to 40 fF, then to 30 fF against a 150 fF coupling cap. Seen in a hand-run vco deck, typ, band 0, vctrl 0.6 V.

Collector junction over 0.4 V in the top bands when cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 3.2 mA and a drive of about 0.6, band 31 at 0.85 V swung 0.70 V differential at tt, 1.14 V, -40 C, and the collector junction reached 0.555 V forward, though band 0 stayed at 0.30 V. The swing follows the tank's parallel loss, which grows about 2.6 times from band 0 to band 31, because the coil Q rises with frequency and the top bands have their switches off. The current was cut to 1.9 to 2.0 mA at -40 C. Seen in the vco bench at tt, 1.14 V, -40 C, where the signoff run vco-signoff-cold5 now reads 0.38 V (vbc_max_v).

Swing read high after the kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The vco bench first read the swing and the junction voltage over the whole point after 0.5 ns of settling. In band 31 cold it read 0.54 V of swing and 0.49 V at the junction, where a 20 ns run settles to 0.41 and 0.35 V. The kick of each point is scaled from the swing of the point before, so the overshoot carried on from point to point. Both are now read over the last two timed cycles, and only a point that runs passes its kick on. Seen in the vco bench, band 31, -40 C, against a 20 ns run.

Varactors followed the tank's VBE
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the varactor gates on the tank (DC one VBE) and their sources on the vctrl follower, the varactor bias fell by about 0.25 V from -40 to 105 C. At tt, 1.14 V, -40 C the tuning curve was flat below 0.6 V (17 to 36 MHz/V) and steep above it (109 to 191 MHz/V). The temperature-hold bench found that the 3.75 GHz band chosen at -40 C needed vctrl 0.24 V at -40 C itself, with a drift of +13 MHz at 0.59 V and bandwidths of 0.89 to 1.02 MHz at the held points. The varactors are now AC-coupled, with their gates biased from a copy of the bandgap bias current, so the turnover sits near 0.6 V at every temperature. Seen in the temphold bench, typ (run vco-th1-typ).

Narrow gain peak of a single varactor bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With one gate bias, the gain peaked near 110 MHz/V at 0.6 V and fell to 64 MHz/V at 0.76 V, where the 3.9375 GHz channel sat when held at 105 C with the band chosen at -40 C. The bandwidth there was 1.43 MHz against the 1.5 MHz limit. Each varactor was split into two halves biased 0.2 V apart, which widens the plateau of the gain. Seen in the temphold bench, typ (run vco-th2-typ).

No loop gain at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ss, 1.14 V, 105 C every point of the vco bench died away with a constant 1.7 mA. The pair's gm falls with temperature at constant current, and the band switches' resistance rises at ss and 105 C, so the lowest band, with every switch on, had a loop gain under one. With half of the bias current PTAT alone, band 0 still fell from 0.23 to 0.02 V over 24 ns (run vco-hp-slow). With the switches twice as wide as well, it held near 0.12 V (run vco-sw2-slow). The base drive then rose from about 0.65 to 0.7 and the current to 2.1 mA at 27 C, and band 0 at slow now settles near 0.15 to 0.17 V. Seen in the vco bench, slow (run vco-vco3-slow, which named each dead point).

Supply pushing read from cycle frequencies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The vcobuf bench's K came from a fit to each cycle's frequency. At 5 MHz/V the 10 mV ripple moves each cycle by 50 kHz, which is under the per-cycle timing noise of the simulation, and two runs of the same point at the fast corner read 6.43 and 4.34 MHz/V. K now comes from the phase (the edges' departure from a parabola, fitted together with the tone), which reads 6.13 and 6.12 MHz/V on the same two runs. Seen in the vcobuf bench, fast (runs vco-vcobuf-fast and vco-push-fast-all).

Oscillator supply pushing over the spur limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first cut the directly coupled pair saturated, and the supply pushing K was 24.5 MHz/V at fast, a supply spur of -38.2 dBc against the -40 dBc limit (review finding L6). The saturating pair was the path, and it was replaced by the capacitive base drive above. With that drive at 2.4 mA and DC-coupled varactors, fast read 6.43 MHz/V and -49.86 dBc from the cycle frequencies and 6.13 MHz/V and -50.3 dBc from the phase (run vco-vcobuf-fast). The final tank (AC-coupled varactors, 2.1 mA half PTAT, wider switches) with the window from 10 ns read 15.0 MHz/V and -42.5 dBc at typ, 9.11 MHz/V and -46.8 dBc at fast, and 30.3 MHz/V and -36.4 dBc at slow (runs vco-vcobuf2-typ, vco-vcobuf2-fast and vco-vcobuf2-slow). At slow, ripple on the oscillator's own supply alone read 28.6 MHz/V, quiet band-switch inverters 27.5 MHz/V, a quiet bias mirror, tail source and varactor bias 28.4 MHz/V, and no ripple anywhere 27.8 MHz/V (runs vco-push-slow-vco, vco-push-slow-inv, vco-push-slow-mir and vco-push-slow-none). The slow figure was therefore the oscillator's own settling, and the window now starts 30 ns after the kick. The bench then reads 5.16 MHz/V and -51.8 dBc at slow, 2.78 MHz/V and -57.1 dBc at typ, and 3.29 MHz/V and -55.7 dBc at fast (runs vco-vcobuf3-slow, vco-vcobuf3-typ and vco-vcobuf3-fast), which meets the limit and the -50 dBc stretch at all three corners. The settling floor at slow with no ripple is 2.8 MHz/V (run vco-push-slow-none30), so K at slow lies between about 2.4 and 8 MHz/V. Seen in the vcobuf bench, typ, slow and fast.

Temperature-hold solve failed at the joins of the curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Newton's method on the piecewise-parabolic tuning curve failed to converge where the pieces meet, and the solve stopped with "no vctrl reaches 3.9375e+09 Hz on the curve". The solve now bisects, and a test in tests/temphold.test covers the measured curve. Seen in the temphold bench, typ.


CML buffers and prescaler
-------------------------
These entries come from the bias of the CML tails in vcobuf, outbuf and presc, from cml2cmos, and from the cml design bench (benches/cml.tcl).

CML tails followed the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pair bases of vcobuf and outbuf sat at vdd - 0.15 V, 3 kohm times one 50 uA unit under vdd, so each tail dropped one for one with the supply (review finding L4). At tt, 1.14 V, -40 C the tail of vcobuf averaged 0.169 V with a dip to 0.083 V, and that of outbuf 0.119 V with a dip to 0.076 V. Each block now biases its bases from a shunt regulator, an npn13G2 whose base hangs one unit (50 uA) under vb through 4.8 kohm, fed from vdd by 850 ohm. vb is then VBE plus a bandgap voltage times a ratio of rppd and does not follow vdd. The pairs were made Nx=2 to lower VBE at 1.1 and 1.4 mA. Seen in the cml bench, tt, 1.14 V, -40 C, in a hand run with an added cold corner.

vcobuf tail dipped with the tank swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 30 fF into the pair the bases carried about 0.28 V of the tank, and the tail followed the base crest. The dip then sat 85 mV under the mean, and the conducting collector junction was forward-biased by more than 0.5 V at 1.14 V cold. The coupling cap is now 20 fF (about 0.17 V at each base). Seen in the cml bench, tt, 1.14 V, -40 C.

Prescaler tail had no headroom at 1.14 V cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The HBT emitters of a latch sit at vdd - VBE less half the swing while the data inputs cross, about 0.12 V at 1.14 V cold, and both the clock switch and the tail device had to fit under that. The tail (cs) dipped to 0.112 V, and with mod high the prescaler divided by 4 instead of 3. Seen in the cml bench, tt, 1.14 V, -40 C, first cut. The tail device was removed. Each clock switch is now the current source of its pair, with its gate biased from a diode replica fed by two units, so the switch drain (et, eh) is the tail. The divider now divides by 2 and 3 at every corner run.

Tail-less latches starved or stuck in class A
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 60 uA a switch at no clock the latches were too weak and divided by 3 with mod low at 1.14 V cold. At the slow corner the clock at the switch gates was only about 0.11 V, because the output of vcobuf is bandwidth limited at 4.6 GHz there, so both switches of a latch conducted almost equally and the hold pair kept the state. Seen in the cml bench, tt, 1.14 V, -40 C, and slow. vcobuf now runs 1.1 mA into 450 ohm (0.5 V swing with more bandwidth), and the switches idle at 150 uA.

NOR reference shifted too far
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Lifting the reference of the NOR latch to 0.28 of the swing under vdd raised its emitters at 1.14 V cold, but at the slow corner the latch then misread a high input (periods of 3 with mod low). Smaller shifts followed (see below). Seen in the cml bench, slow.

cml2cmos duty cycle with the smaller prescaler swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the output of the prescaler at about 0.3 V, the single mirror branch (node o) gave a duty cycle of 61 to 74 % at typ and at 1.14 V cold, because its falling edge passes one more mirror. A second, mirror-image branch with a cross-coupled inverter pair either inverted the clock or held its state. The converter now keeps only the mirror-image branch (node ob), with a tail of 0.45 mA and its first inverter at 1.1/2 um, which followed the duty cycle of the prescaler within 1 % at 1.14 V cold. Seen in the cml bench, typ and tt, 1.14 V, -40 C.

NOR reference shift against the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the reference a third of the swing under vdd, the prescaler divided correctly at the slow corner, but its output sat positive about 80 % of the time at 4.6 GHz, and cml2cmos stopped toggling there (63 % at 3.94 GHz). At 105 C the third of the swing left the reference pair conducting while input a was high, so the two outputs swung unequally. The reference now sits 0.4 of the swing under vdd (XRr3 42 kohm), which brought the converter at the slow corner to 50 and 53 % (47.7 and 46.8 % with the final gate resistors). A shift of 0.37 gave 57 and 65 %. The price is a lower prescaler tail and converter duty cycle at 1.14 V cold. Seen in the cml bench, slow, tt, 1.14 V, -40 C, and ss, 1.14 V, -40 C. A reference from vdd - VBE was tried later (see NOR reference tracking temperature).

outbuf duty cycle at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The output stage gave a duty cycle of 54.3 % at the slow corner in the first cut and 55.9 % in the vcobuf bench with the new buffers, against 50 % within 5 %. The NMOS gate bias diode is now 1/21 of the output NMOS instead of 1/20, which gives 52.8 % at slow and 49.8 % at typ in the vcobuf bench. The duty cycle moves about 5 % at slow for 10 % of diode width, so this ratio must be kept exact. Seen in the cml bench, slow, first cut and new, and in the vcobuf bench, slow and typ.

Prescaler start-up after the divider supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 10 kohm from vbc to the clock switch gates, the switch bias settled about 7 ns after the divider supply ramp at the slow corner, and until then the latches passed the clock at the input rate. The resistors are now 3 kohm, and the prescaler divides from about 4.5 ns. Benches that count from 3 ns still see one wrong first period at slow. The divider bench at slow reports 4 divide errors, all on the first div period of a setting, with every later period exact (P 15 S 0 and 1, P 16 S 0, P 8 S 3, P 31 S 3 at 4.6 GHz). Seen in the cml bench and the divider bench, slow. The cml bench judges division from 9 ns.


NOR reference tracking temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 1.14 V, -40 C the NOR latch's emitters dipped to 0.094 V at tt and 0.098 V at ss against 0.15 V, and the converter's duty cycle was 41 and 39 % at tt (38 and 24 % at ss). The reference sat 0.4 of the swing under vdd at every temperature, which a high input needs at 105 C (about 4.6 thermal voltages of margin) but which gave 8 thermal voltages at -40 C, and the prescaler's output was then positive only 45 % of the time, which the converter followed. The reference now hangs 0.27 of vdd - VBE plus 0.12 of Q4's mean drop under vdd, from a new diode-connected npn13G2 (XQe) fed through XRe, with XRr3 at 4.7 kohm and XRr1 and XRr2 at 47 kohm. The shift is unchanged at 105 C (0.152 V) and falls from 0.168 to 0.115 V at -40 C. The converter now reads 48.2 and 48.9 % at tt cold and 48.7 and 51.0 % at ss cold (3.94 and 4.6 GHz), and 46.1 to 49.1 % at the three corners, and the NOR latch's emitters hold 0.142 and 0.140 V. The least tail is now latch 1's hold pair and latch 2's input pair (0.134 V at tt, 0.112 V at ss, 1.14 V, -40 C), whose bases are latch 1's slow outputs. They already dipped that far before the change, in the prescaler deck at 4.6 GHz. A first cut with 0.105 V of shift at -40 C gave 55.2 % at 4.6 GHz at ss cold and was not kept. Presc and cml2cmos draw 1.3 to 1.5 % more. Seen in the cml bench (schematic) at typ, slow, fast and at tt and ss, 1.14 V, -40 C, and in the vcobuf bench at typ (supply spur -57.07 dBc, as before). The change is not in the design yet: with it the divider bench at slow counted its first P 8 S 3 period differently (the counter's first load after the supply ramp), and the closed loop's ten-cycle run, which counts div cycles from start-up, has not been run with it at slow. The reference stays at 0.4 of the swing, and the two cases stay open.

NOR reference from vdd - VBE, closed loop at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The reference of the NOR latch was hung again from vdd - VBE, unchanged from the entry above, and the closed loop was run at slow, which that entry had left unchecked. The ten-cycle transistor run counted every judged div cycle exactly, and the pump moved fb 73.9 ps toward ref against the pump-off run. But the run started 105.1 ps from lock against the bench's 50 ps, so the bench failed and gave no lock figures. The divider's start-up after the supply ramp now ends later (the first judged div edge at 24.1 ns against 19.1 ns), and the bench places ref at a fixed 38 ns, which assumes that fb's periods are steady by 35 ns. With the reference the prescaler meets its figures: at ss, 1.14 V, -40 C the least tail is 0.112 V (0.0976 V before) and cml2cmos gives 48.7 and 51.0 % at 3.94 and 4.6 GHz (38.4 and 23.9 % before); at typ, slow and fast 46 to 49 %, and the vcobuf bench's supply spur is unchanged (-57.07, -51.69 and -55.71 dBc). It also mends the divider's stall at ss, 1.14 V, -40 C (below). Not in the design: the loop bench must first place ref after the divider's start-up, not at a fixed time. Seen in the cml, vcobuf and loop benches (signoff sim, runs cml-vbe-*, vcobuf-vbe-*, loop-vbe-slow).

Prescaler taps upset the loop's count at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the reference from vdd - VBE the least tail is latch 1's hold pair and latch 2's input pair, whose bases follow latch 1's outputs, which reach only 0.96 V by the next clock crest at 4.6 GHz at ss, 1.14 V, -40 C. Both were given their bases from taps halfway down latch 1's loads (two 0.8 kohm rppd in series). The least tail rose to 0.138 V (the NOR pair's own emitter) and the duty cycle read 49.7 and 52.6 % there, but the loop's ten-cycle run at slow counted 58 periods for 30 in its first judged div cycle, because the counter missed a terminal pulse while the divider was still starting (review finding E3, the counter's dynamic div output then still in the design). Not kept. Seen in the cml, vcobuf and loop benches (cml-tap5-*, vcobuf-tap5-*, loop-slow).

Four-emitter NOR pair slowed the prescaler's output
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the taps, the NOR latch's input devices were given four emitters to lower the VBE at the clock crest. The tail rose only from 0.142 to 0.150 V, and the heavier bases and collectors stretched the prescaler's output, so cml2cmos read 54.4 and 65.8 % at 3.94 and 4.6 GHz at ss, 1.14 V, -40 C. Not kept. Seen in the cml bench (cml-nx4-sscold).

Divider bench refused the first div period after the supply ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the taps, the divider bench at slow stopped on an interval of 59.686 oscillator periods, because the prescaler's first output periods after its start were 1.86 and 1.98 input periods before they settled at 2.00. Without the taps the first period is just as wrong but happens to be whole. The bench judges from 3 ns, before the prescaler's switch bias has settled at slow. Not mended: the divider bench should judge division only after the first div edge of a setting, as the loop bench does. Seen in the divider bench at slow (divider-tap5-slow, divider-base-slow).

Pump amplifiers at the cold crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first loop's review found the pump's amplifiers marginal at 1.14 V cold. With the rail-to-rail amplifiers of the pump, the pfdcp bench at ss, 1.14 V, -40 C gives 0.75 % DC mismatch, 0.39 and 0.17 % lone-pulse mismatch at vctrl 0.35 and 0.85 V and the dummy node within 156 mV; with bcs passives 0.74, 0.47 and 0.16 % and 171 mV, against 2 %. Neither input stage starves, so no change was made. Seen in the pfdcp bench (pfdcp-sscold, pfdcp-slowbcs) and in the crossing runs.

Crossing runs at ss, 1.14 V, -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
make crossings (doc/crossings.rst, at a commit whose design is that of the CI run of 73c9002) found three cases that the three corners leave out. The dtc bench finds no operating point at ss, 1.14 V, -40 C with wcs or bcs passives ("Transient op failed, timestep too small" after gmin and source stepping, the bias block's rppd past its vmax), though the same bias block converges there in the cml, pfdcp and vco decks. The divider chain stops at ss, 1.14 V, -40 C: with S 1 the prescaler's clock stops after the first swallows and div rises twice in 34 ns, cml2cmos giving 23.9 % at 4.6 GHz; the reference from vdd - VBE makes it count 31 and 31 there. The tank's collector junction reaches 0.455 V forward at ss, 1.14 V, -40 C with bcs bipolars, against the plan's 0.4 V (0.29 V with wcs). None is mended yet; each is listed in signoff/pending. The DTC's larger reference, its cascode gate and the counter's buffer came after that run, and the crossings were not run again on them.

DTC bench at ss, 1.14 V, -40 C with a shunt on every node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the present design (larger ramp reference, cascode gate) the dtc bench still finds no operating point at ss, 1.14 V, -40 C with bcs passives: dtc_elements stops at the bias block's npn, as in make crossings. A scratch copy of the bench with a 1 Tohm rshunt on every node (as the temperature-hold bench's DTC deck takes it) converged there: the 60 codes composed within 0.14 ps (code 1976 at 1652.9 ps, code 215 at 1296.0 ps), so the DTC itself works at that crossing. The trip deck's DC sweep of the ramp then stopped at the bias block's xq1 ("Timestep too small" at vramp 0), so the bench gave no range or step figure. Not taken into the bench, because the sign-off run of record had started; the row stays open. Seen in signoff sim crossings/virga.toml dtc --corner slow_bcs (scratch clone; dtc_elements took 174.2 s of CPU).

Collector junction at ss, 1.14 V, -40 C with bcs bipolars
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
make crossings read vbc_max_v 0.455 V there against the plan's 0.4 V. Each base is driven from the opposite collector through a capacitive divider of about 0.7 (XCCP 150 fF over XCBP 30 fF with Cbe and wiring), so a larger XCBP lowers the base's swing and the junction's forward bias. Three sizes were tried in a scratch clone, none kept: XCBP and XCBN at 5.5 um gave 0.437 V, at 7 um 0.409 V (start-up 5.1 against 4.3 ns), and at 8 um 0.390 V (start-up 6.2 ns), but at 8 um the oscillator did not start at the slow corner in the low bands (swing 0.08 V at band 0 to 2). The junction's forward bias and the start-up margin at slow pull the divider opposite ways, so the row needs another base bias (a DC level under the centre tap, or a PTAT share of the tail that falls at cold). Seen in signoff sim crossings/virga.toml vco --corner slow_bcs and signoff/virga.toml vco --corner slow (schematic, scratch clone).

Digital-to-time converter and measurement code
----------------------------------------------
These entries come from the DTC's fixed load and comparator, and from the Tcl procs that measure the DTC and check the netlists (benches/lib).

Ramp too close to the comparator trip at code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At code 0 every bottom plate falls just after div rises, and the ramp keeps falling under its current while the plates settle (0.2 ns at fast, 0.3 ns at slow). With the 350 fF fixed load the ramp was only 0.079 V (slow) and 0.088 V (fast) above the comparator's trip once the last plate had settled, against the 0.15 V needed, so the comparator could start to switch while the plates still moved. The plate step of about 0.26 V and up to 0.14 V of ramp fall during the plates' own delay took most of the 0.47 V between the ramp's start and the trip. The fixed load XCF was raised from 350 fF to 505 fF (w = l = 18.3 um), which scales down both the plate step and the fall during settling by 1.3 and leaves the step and range unchanged, because those depend only on the switched capacitance and the ramp current. The margin is now 0.170 V at slow, 0.182 V at typ and 0.176 V at fast, and at least 0.171 V over six mismatch samples at typ. Delays grow by about 0.3 ns (full scale 1.98 ns at slow). Seen in the dtc bench (ramp_margin_v), in probe runs dtc-margin-slow and dtc-margin-fast before the change, and in dtc-k13-slow, dtc-k13-fast and the bench runs dtc-slow3, dtc-typ3 and dtc-fast3 after it.

DTC delay pushing near its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The larger fixed load lengthens the ramp, and the ramp current rises with vdd by about 0.04 % a mV, because XMT's gate is at vdd, so the tail under it, and with it XMS's drain, follows the supply. Together with the plates' own share (each plate takes vdd times its capacitance off the ramp, about range/vdd = 0.5 ps/mV at code 0), the pushing at code 0 at slow went from -0.85 to -0.965 ps/mV against the 1 ps/mV budget, which it meets with little margin. A cascode gate held at a fixed voltage instead of vdd would remove most of the current's share. Seen in the dtc bench, slow (runs dtc-slow2 and dtc-slow3). The cascode gate was later moved off vdd (see Ramp current followed the supply).

Comparator comment claimed supply insensitivity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The comparator's comment in the DTC netlist said that the ramp length does not change with the supply (review finding L13). The trip does track vdd, but the step and the range scale with vdd and the ramp current rises with vdd, so the delay moves by 0.3 to 1 ps/mV. The comment now says so, and the comment on XSN gives the measured trip (ramp at 0.63 to 0.76 V over the corners) instead of "near 0.6 V". Seen in the dtc bench at slow, typ and fast (runs dtc-slow3, dtc-typ3 and dtc-fast3).

Netlist check read past the cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
spice::require_transistors found a cell's body with a non-greedy pattern, which Tcl's regular expressions run greedily when the first quantifier is greedy. The body therefore ran on to a later cell's .ends (17,863 characters for pfd instead of 2,131), so a stand-in cell followed by a transistor cell could pass, and the search took 1 to 11 s a cell (25 s for the dtc bench's four cells). The body now ends at the cell's own .ends, XSPICE instances count as stand-ins, and a cell of passive elements only (the coil's pi model) passes. Seen in tests/spice.test (case cells-no-device) and in the timing of the check on the netlist of run dtc-typ2.


DTC cascode gate and ramp mirror
--------------------------------
These entries come from the DTC's ramp current source after the first closed loop: its supply pushing, which the stretch row of the supply spur of every path weighs, and its noise, which the model bench now measures. The first two entries describe the first tries; the cascode gate and a larger mirror reference are in the design since the issue of the flow (the last entries of this section).

Ramp current followed the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
XMT's gate was tied to vdd, so the tail under it followed the supply one for one, and with it XMS's drain. At l=0.35u that raised the ramp current by about 0.04 % a mV, which gave about half of the delay pushing at code 0 and nearly all of it at full scale (-0.713, -0.599 and -0.488 ps/mV at codes 0, 1024 and 2047 at typ). XMT's gate now sits at two diode drops over vss (XMV, XMW), about 0.9 V at every corner, fed by a share of ibias (XMC) that a PMOS pair (XPD, XPS) mirrors up from vdd, with an 8 by 8 um MOS capacitor (XMF) on it. XMT is twice as wide, so the tail stays at 0.33 to 0.36 V. The pushing left is the plates' own share: 0.396, 0.539 and 0.296 ps/mV at typ, slow and fast against 0.713, 0.965 and 0.508 before, and the supply spur of every path at typ went from -38.8 to -42.7 dBc. The ramp current is 4.5 to 10 % lower, so range and delays grow by as much. Seen in the dtc bench at each corner and the model bench at typ (schematic, hand runs dtcsup-dtc-typ, -slow, -fast and dtcsup-model-typ against lead-model2-typ, dtc-slow3 and dtc-fast3). The change was taken out again (see Divider miscounted with the drawn DTC).

Cascode gate source out of headroom at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first cut XMC fed 15 uA at slow into the PMOS pair at 10u/1u, which put the gate at 0.93 V and left XPS 0.2 V at a high current density, so the gate moved 3.5 mV for 20 mV of supply (-0.566 ps/mV at code 0). A longer XMC at more current made it worse (8.3 mV). The share is now 6 to 9 uA and the diodes 1 um wide, so the pair runs in weak inversion and the gate moves 1.6 mV. A single strong-inversion diode gave 0.69 to 0.95 V over the corners, which starved XMS at fast, so two were kept. Without XMF the ramp pulled the gate down by 22 mV, 4 mV more at code 0 than at full scale. Seen in probe runs b1 to b5 and diode-* at slow and fast (schematic).

Ramp mirror carries the bias noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once the model bench measured the DTC's random jitter it read 3.3 ps rms per edge at typ (2.5 to 4.1 ps over the corners), 17 to 28 times the plan's 150 fs. Nine tenths of it is the ramp current's noise: the ramp is a 1:14 copy of ibias_dtc, so the noise of XMB and of the bias block's output device reaches the ramp fourteen times larger, most of it flicker. With that jitter the model's LMS calibration ends 0.25 % off and the near-integer channel change read 1.47 ppm at typ against 1 ppm (model bench, schematic, run noisemeas-model-typ). Two attempts were made and neither was kept:

* XMS's gate on a filtered copy of ibias. With sbias at 30 ns and XSN still on it, the delay drifted by 2 ps over 100 ns, because XSN's drain swings with sense. With XSN moved to ibias and a 7 ns filter (XRS 11 kohm), the DTC's jitter fell to 2.6 ps at typ, but the delay of a code then depended on the code before it: 0.86 ps between code 1431 after code 0 and after 2047 at fast, so the bench's composition missed a checking code by 1.05 ps. The tail swings by about 0.35 V after each trip, for as long as the trip leaves before div falls, and XMS's gate capacitance carries that into a high-impedance gate node. The filter also left the flicker below its pole, so jitter_frac_ps rose to 1.74 ps at typ and the channel change still read 1.08 ppm. With XMS back on ibias the dependence is under 0.1 ps (scratch runs ext9 and sI, fast, extracted layout and schematic).
* XMB and XMS at l=1u (4u and 56u) to cut their flicker, with the filter. The DTC's jitter rose to 3.5 ps and jitter_frac_ps to 2.23 ps at typ (model bench, schematic, scratch run nx).

The ramp current's noise stays open, with the rows it moves (see signoff/pending).


Ramp mirror from a larger reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ramp was a 1:14 copy of the 20 uA of ibias_dtc, so the noise of XMB and of the bias block's output device reached the ramp with 196 times their power; with that output replaced by an ideal source in a scratch copy of the model bench's noise deck, the ramp's part fell from 3.9 to 2.4 ps at slow. The bias block's DTC output is now 160 uA (XMD of 256 units instead of 32) and XMB has eight fingers like XMS, so the ramp is a 1:1.75 copy at the same current density, with every node voltage, the ramp current and the comparator's trip unchanged. It costs 140 uA (0.17 mW at typ) and 362 um2 of the drawn DTC (6371 to 6733 um2). The DTC's jitter went from 4128, 3238 and 2410 fs to 2547, 1919 and 1433 fs at slow, typ and fast, jitter_frac_ps from 2.06, 1.56 and 1.14 ps to 1.61, 1.20 and 0.88 ps, with range, step, margin and pushing within 2 % (model and dtc benches on the extracted DTC, signoff sim). A reference of 80 uA (1:3.5) gave 1.75 ps at slow in the scratch deck, against 1.63 ps for 160 uA. Kept.

Two more attempts on the ramp's noise were made in the scratch deck on the schematic DTC at slow, and neither was kept:

* XMB and XMS degenerated by NMOS in triode (86 mV): the ramp's part fell by 8 % only, and with a 0.18 V drop the comparator's trip moved from 0.633 to 0.493 V, because XSN, on the same gate, is not degenerated.
* XMD's gate in the bias block through 52 kohm and 1.35 pF: the resistor's own thermal noise on a 1.7 mS gate matches the gate noise it filters (2342 against 2316 fs of ramp part), so no on-chip RC is worth its area.

Cascode gate of XMT brought back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The cascode gate of the first try above (XMC, XPD, XPS, XMV, XMW, XMF, XMT twice as wide) is back in the schematic and the layout, in its old row under the filter capacitor; the loop's miscount that it was suspected of had been div's wire load. With it, the pushing at code 0 went from 1.00, 0.75 and 0.53 ps/mV to 0.60, 0.43 and 0.31 ps/mV at slow, typ and fast, the supply spur of every path from -38.4, -38.5 and -39.3 dBc to -41.9, -42.0 and -42.7 dBc (stretch row -40 dBc), and the ramp margin at code 0 from 0.135, 0.151 and 0.150 V to 0.143, 0.164 and 0.165 V. The range grows by 3 to 10 % (628.7 ps at slow). It has three costs. The lower tail (0.33 against 0.38 V at slow) leaves XMS nearer its triode edge and raises the DTC's low-frequency noise, so jitter_frac_ps rose from 1.61 to 1.81 ps at slow. The delay of a code now depends on the code before by up to 0.2 ps (0.1 ps without it), so the bench's composition error at slow went from 0.116 to 0.415 ps (its limit is 0.5 ps) and the largest step at slow from 0.666 to 0.966 ps, at the boundary 767 to 768 (limit 1.0 ps). The longest delay at slow is 2157 ps, inside the 2.2 ns that the logic's timing allows. A wider XMT (24 um: 9 % less ramp noise) and a gate two higher drops up (leaves XPS 0.09 V at slow) were weighed in the scratch deck and not taken. Seen in the dtc and model benches at every corner on the extracted DTC (signoff sim) and the loop bench at slow (every div cycle counted, lock 1.52 ppm and 20.7 ps). Kept.

Counter's dynamic div output stalled under the DTC's load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the ten-cycle transistor runs of the CI run of 73c9002, div's fall stalled near vdd/2 for a whole prescaler clock period at typ (0.47 to 0.53 V for 350 ps) and its low level rose to 0.30 V at slow, because the retiming flip-flop's output is dynamic while clk is low and its pull-down was sized for 10 fF, not for the DTC's precharge gate and buffer, about 35 fF with the wire (review finding E3). The count was right, but with little margin. div now leaves the counter through a kit buf_8, whose 8 fF input is near the flip-flop's design load, and the load flip-flop takes the flip-flop's own output. In the loop bench at slow div stays under 0.004 V while low and above 1.134 V while high, against 0.305 and 0.980 V before, and every div cycle counts (30 and 31 in all 13 cycles). A buf_4 in a scratch run let the clock's feedthrough dip the flip-flop's high level to 0.82 V, so the buf_8 was kept.

The mismatch row sits at the thermometer boundaries
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The worst mismatch sample of the CI run of 73c9002 (typ sample 5, 1.376 ps) is not bit 0's step. Its delay table steps by 0.52 to 1.38 ps at every even thermometer boundary (256, 512, ... 1792, where a two-unit group replaces XCu7 and the 127 binary codes) and by -0.48 to 0.09 ps at the odd ones, so in that sample one group exceeds two XCu7 by about 4 LSB: XCu7 reads 1.7 % light against the mean unit, where the kit's MIM mismatch gives 0.47 % for a 2.11 um unit. Bit 0 weighs 1.4 LSB at typ and 1.7 to 2.2 LSB over the six samples; bringing it to 1 LSB would take a ground cap of 14 to 18 um (its direct stray to the ramp already weighs 0.6 LSB) and leave the row where it is, so it was not changed. With the larger reference and the cascode gate the six samples read 0.545 to 1.068 ps (sample 6, at code 768, where the cascode gate's memory adds 0.4 ps at typ). Seen in the dtc bench on the extracted DTC at typ with six samples (signoff sim --samples 6).

DTC redesign for noise and matching
-----------------------------------
These entries come from the DTC's redesign for a random jitter of at most 0.5 ps rms per edge, a true thermometer and a code memory under 0.1 ps. Each step was measured on the schematic DTC in the model bench's DTC decks (delay run, comparator .noise at the trip, ramp-current .noise 0.15 V above the trip, see DTC ramp noise read at the comparator's trip) and in the dtc bench, by hand runs at typ and hot, and at the five corners for the last steps. Jitter figures are comparator and ramp parts over code 2047's ramp. The old DTC reads 1.00 and 1.63 ps at typ, 1.24 and 1.41 ps at hot, 1.47 and 1.98 ps at slow and 1.07 and 2.00 ps at cold.

Ramp source filtered and degenerated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Nine tenths of the old ramp part was the bias block's output device, the core behind it and XMB, all mirrored 1.75 times. A first step took the ramp to 400 uA (2.5 times ibias_dtc), degenerated XMB and XMS by NMOS in triode and put XMS's gate behind a PMOS-in-triode resistor and a 20 by 20 um MOS capacitor. The ramp part fell to 0.44 ps at typ and 0.37 ps at hot. The degeneration's gates on vdd doubled the delay pushing (0.50 to 0.78 ps/mV), and the five-code INL rose from 0.26 to 0.45 ps at typ and 1.16 ps at hot, the first sign of the memory below. Seen in hand runs x1-typ and x1-hot.

Biased comparator load held the codes before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A wider comparator (XSP 32 to 64 um, its current-source load XSN at 80 to 320 uA) took the comparator part from 0.80 to 0.42 ps at typ, but the dtc bench's composition then missed its checking codes by 15 to 51 ps. XSN's gate sat behind a filter (sbias, or the ramp's own filter node), and every swing of sense, 0 to vdd, went into that node through XSN's gate-drain capacitance and stayed for tens of periods, so the comparator's load and the ramp current followed the codes before. A cascode on XSN (sense swings its drain from 0 to 0.27 V) still moved the filter node by 7 mV an edge, and a composition error of 1.1 to 1.6 ps was left. The load is now XSN alone, an NMOS in triode with its gate on vdd, a resistance with no bias node: the composition error fell to 0.014 ps at typ, a code's repeats agree within 0.02 ps, and the pushing fell to 0.10 ps/mV. The cascode between XMS and the steering pair that had been added against the same memory was then taken out again (composition 0.032 ps without it). Seen in hand runs c1 to c8, v2, v2a to v2c, v3a and v3c at typ and hot (dtc bench and the model's DTC decks).

Range at hot and the ramp's margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At 400 uA the old capacitors gave 265 ps of range at hot, under the 320 ps row. Every unit and bit was scaled for about 1.27 times the capacitance (a unit is now two halves of 1.68 um), which gave 342 ps at hot, but the ramp then started only 0.103 V above the comparator's trip at hot (0.15 V wanted), since the trip sat at 0.72 V on 1.14 V. Two drops of 6 um (XMV, XMW) lower the cascode gate and the tail, and a 4 um load lowers the trip to 0.65 V at hot: the margin is 0.30, 0.24, 0.34, 0.35 and 0.18 V and the range 435, 509, 369, 494 and 350 ps at typ, slow, fast, cold and hot. Seen in hand runs f1 and g1 to g3 of the dtc bench.

Jitter left at slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With those sizes the comparator and ramp parts read 0.49 and 0.63 ps at typ, 0.68 and 0.73 ps at slow, 0.35 and 0.52 ps at fast, 0.56 and 0.78 ps at cold and 0.45 and 0.48 ps at hot, two to three times under the old DTC but over 0.5 ps an edge at every corner but fast. The ramp part is XMS's own channel noise and the filter's kT/C (and the MOS capacitor's gate current); the ramp current is lowest and the ramp longest at slow and cold (340 uA, 1.7 to 1.9 ns, 0.27 V/ns), where the bias block's current and the MIM's capacitance both move the same way. A filter resistor five times longer took the slow ramp part from 0.73 to 0.65 ps, a 28 um capacitor to 0.63 ps, and a narrower XMS (30 um) to 0.71 ps. Seen in hand runs h1, h3 and h4 at slow, cold and hot.

Ramp source slow to start after the bias enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The filter resistor XRF is a PMOS in triode whose gate-source voltage is only the diode's, so it is near its threshold and its resistance reaches many megohms, and the filter node charges slowly from zero when the bias block is enabled. A scratch deck of the bias block and the DTC's schematic (div held low, the bias enabled at 10 ns, 400 us of transient; not a project bench) read the filter node 0.09 V at 1 us, 0.13 V at 2 us and 0.26 V at 10 us against 0.533 V settled at cold, within 10 mV after 54 us and within 1 mV after 67 us; at typ within 1 mV after 35 us. The ramp device is below its threshold for the first tens of microseconds, while the sequencer leaves its bias wait after 1 us. Not mended yet: the route is a filter resistor that stays in strong inversion at ss and -40 C, or a start-up path past it, each weighed against the filter's corner, which keeps the bias block's noise out of the ramp (review finding M3).

DTC layout
----------
These entries come from drawing the DTC in Magic (layout/dtc.tcl) and from its extracted netlist.

Kit generator refused the small MIMs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The cap_cmim generator clamps both sides to 2 um, and its top contact keeps 0.56 um inside the MIM, so a plate under 1.56 um got no TopVia1 (MIM.h). The binary bits need 1.15 to 1.7 um. The script draws caps under 2 um itself, with the contact over the whole MIM up to TopMetal1's 1.64 um pad, which puts the via 0.36 um inside the MIM edge (MIM.d). The 1.14 um caps of the schematic had 1.2996 um2, under the kit's least MIM area of 1.3 um2 (MIM.f), so no MIM is now under 1.15 um, and every size is on the 5 nm grid (the thermometer units on the generator's 10 nm grid, 2.11 um, so their 0.2 to 0.4 % trim is gone). Own MIMs off the grid first lost 5 nm of plate enclosure (MIM.c), so their edges are now rounded before the plate is drawn. Seen in the kit's DRC deck on scratch layouts and on the drawn DTC.

Filter resistor not recognised as a device
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 100 um rppd filter resistor was drawn by the kit's generator, but Magic writes rppd without its EXTBlock layer, so signoff's LVS saw no resistor at all. The resistor is now an NMOS in triode with its gate on vdd (XRS, w=1u l=7u), 53 kohm at typ and 37 to 100 kohm over the corners and supply, which the filter's role allows. The snake form of the generator's rppd extracted as one resistor of negative width, and was not used. Seen in signoff extract of the drawn DTC.

Guard-ring contacts replaced by vias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first ring taps put a via1 over the ring's contact row. Magic replaces one contact type with another where they overlap, so the ring lost its contacts there, and the kit's deck read the remains as contact bars (CntB.a1, CntB.b, CntB.h1). The taps now sit 0.18 um outside the ring's outer edge, with the metal1 pad reaching back over it. Seen in the kit's DRC deck on the drawn DTC.

Short single-finger bars ran into the ring taps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A bar over one column is lengthened to 0.8 um for metal3's least area, outwards. On the short single-finger devices of the cascode bias both bars sit at the contacts' height, where the first ring tap to the capacitor plate above also sat, so share, cascode and stack were all shorted to vss. LVS named the nets. The tap to the plate then left the ring's left side at its top corner, clear of bars and gate. Seen in signoff's LVS of the drawn DTC. Those devices were later taken out with the cascode gate.

Binary bits weighed up to four times their design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
On the first extraction bit 0 weighed 1.02 ps against 0.25, bits 1 to 3 about 0.45 ps too much each, and code 127 sat 1.6 ps above code 128, so the largest step was 2.6 ps against 1 ps. Each of the small bits couples only tens of aF to the ramp through its divider, so a stray capacitance of the same size doubles it. Three strays were found by taking capacitors out of the extracted netlist and rerunning (scratch harness, typ): the plate tracks running under the ramp sheet's bottom edge (bp_b0 to ramp 0.081 fF, worth 0.38 ps), bp_b0's output running 1 um beside sense (0.32 fF), and each divider node's coupling to the ramp and to its own plate (0.37 and 0.44 fF). The ramp sheet now stops inside the first row of MIMs, a vss sheet of metal5 covers the plate tracks, and the comparator's inverters stand 1.9 um away from the drivers with the vdd link between. The direct couplings fell to 15 to 30 aF (bit 0, 160 aF), and the g caps were then trimmed on the extracted netlist: bit 0's from 7.08 to 10 um, bit 1's from 4.9 to 6.09, bit 2's from 3.23 to 4.05, bit 3's from 1.96 to 2.32, bit 5's p cap from 1.505 to 1.69 um and bit 6 from 1.475 to 1.455 um. Bit 0 still weighs about 0.6 ps, 2.3 LSB, which the other bits leave as the largest step (0.6 ps at typ in the scratch harness). Seen in signoff extract and scratch runs ext1 to ext7 at typ (extracted layout).

Divider miscounted with the drawn DTC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the drawn DTC in the loop, the ten-cycle transistor run at typ counted 19 and 11 oscillator periods in place of 30 in six and then twelve div cycles: div fell and rose again one clock later, so the counter reloaded early. The same run with the earlier schematic DTC counted right. The div input track first ran for 50 um beside code0's (7.4 fF), and code0 changes while div is high, which put a step of about 0.2 V on the counter's dynamic div output. A vss track now runs between div and the code tracks, and div's coupling to code0 is gone from the extracted netlist, but the run still miscounted. The other change in the DTC was the cascode gate of XMT (see Ramp current followed the supply): with XMT's gate at 0.9 V the tail sits at 0.35 V during the ramp and rises by about 0.3 V when XMD takes the current at each trip, which XMS's gate capacitance passes to ibias_dtc and so into the bias block that also feeds the prescaler's tails. That change was taken out, so XMT's gate is on vdd again and the tail stays put at the trip; the supply pushing goes back to 0.5 to 1 ps/mV. The CI run of that commit still miscounted at typ, in the same pattern. What was left is div's load: the drawn DTC added 15.6 fF of wire to div, whose input track ran the length of the driver row to the buffer at its far end, on the counter's dynamic output, which the schematic had at an estimated 10 fF between the blocks. The buffer now stands at the row's end beside XMP, and div's wire inside the DTC is 5.4 fF. With that, the CI run of commit 73c9002 counts every div cycle exactly at typ and fast. The cascode gate was taken out on a suspicion that this last run does not bear out, and can come back once the loop has been run with it (review finding E3). Seen in the loop bench at typ (signoff sim, extracted layout, three runs: with and without the prescaler change, and with the shield; and the CI run of commit 6cb620b).

Composed delays missed the measured ones at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench composes every code from the segment ends and the binary weights fitted at one base (1024). On the extracted netlist at fast the composition missed a checking code by 0.76 ps (code 1976), against the bench's 0.5 ps. Part of it was the filtered ramp mirror's memory of the code before (see Ramp mirror carries the bias noise), and part the binary weights, which the plates switched in move a little. The weights are now fitted at three bases (256, 1024 and 1792) and taken on the straight line between the two nearest for each segment, which costs 14 more codes a run. Seen in the drawn DTC's bench at fast (signoff run of the dtc configuration).

Redrawn DTC's wiring coupled into the ramp's filter node
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the first layout of the redesigned DTC the wires of sense and of the cascode gate passed the links of ``mirror``, XMS's filtered gate, with 7.8 and 15.3 fF of coupling. The filter holds any charge put there for longer than the bench's whole code sweep, so the composition missed a checking code by 0.56 ps at typ and the largest step reached 1.08 ps at cold. The links and tracks of ``mirror`` now run between vss and vdd shields and XCF's vss plate is widened over XCM, which leaves 0.14 and 0.17 fF, and the composition error is 0.03 to 0.27 ps. Seen in signoff sim of signoff/dtc.toml at typ and cold on scratch copies of the layout.

Estimated strays refused in the drawn DTC's schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The binary dividers were trimmed on the extracted netlist, and the schematic takes the drawn sizes. Written as the kit's wire loads (cparasitic) on the divider nodes and plates, the extraction's strays would let the schematic meet the step row on its own, but signoff's LVS of a drawn block refuses a schematic that holds ideal elements, and most of the strays that weigh are couplings (divider node to ramp, plate to divider node), which a load to vss cannot stand for. The schematic stays the LVS reference: on its own bit 5 is about 2.3 LSB heavy and bits 0 to 3 are light. Seen in signoff run signoff/dtc.toml --only drc,lvs with the loads added, in a scratch copy.

Logic
-----
These entries come from the RTL and its Python mirror (model/logic.py) run against the plant of model/plant.py on its built-in typical parameters, in scripts and in the logic bench.

Lock window overlapping the band-search count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
After the start-up calibration the lock detector's window stayed open for up to 64 cycles into the next band search, so the first trial (band 16) counted one period too many (482 against 467), and the search for 30.0 ended in band 16, 2.6 % low, where the loop could not lock. This happened because lock_detect looked at its run input only at the end of a window. lock_detect now closes its gate at once when the sequencer leaves lock detection. Seen first with model/logic.py against model/plant.py in a script (cold start to 30 + 1/65536), then in the logic bench.

Counter loaded with P = 0 out of reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settings synchroniser into the fb domain reset to zero, so the modulator drove P = 0 for the first fb edges and the plant stopped with "event limit reached". The synchroniser now leaves reset holding N = 30. Seen in the first run of model/logic.py against the plant.

Start-up calibration stuck at g 36 % high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Calibrating on 30.5, g stopped at 12436 (one period is about 9120) with the trim at 0. At 30.5 the residue is only 0 or 1/2, so (r - 1/2) has a mean of -1/4 and the update follows the mean of the sign. The start at 1024 codes put the phase 50 ps away, past the range of the trim, so the trim railed and g settled where the biased sign balanced. The calibration now runs on 30 + 0x6A09/65536 (30.414), whose residues spread over the period. Seen with model/logic.py against the plant (cold start to 30.73, no noise), then in the logic bench, where case cold_start_fractional read -4.5 ppm at the lock flag before the fix.

Lock flagged while g still followed a channel change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
g scales with the oscillator period, so it must move by up to 3 % between 30.0 and 31.5. On the change to 31.5 lock was flagged while g was still moving, with -1.24 ppm over the first 256 cycles. On a mid-range fractional channel the sequencer now runs LMS for 384 cycles before it qualifies lock, which makes the lock time 15.4 us instead of 12.4 us. Seen in the logic bench, case channel_changes.

Lock flag held while the reference was stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The ref domain that judges lock stops with the reference, so the locked output stayed high during the stop and for a window after the return, with the loop far off. The locked output is now gated by the reference watch of the fb domain, and a missing reference seen by the fb domain restarts the sequence from the preset. Seen in the logic bench, case reference_stop.

Logic paths longer than a period before layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A synthesis of pll_logic (Yosys, ABC on sg13g2 slow_1p08V_125C, 6.0 ns target) timed with OpenSTA at 8.0 and 6.5 ns and a 5 % derate, with no wires and no buffering, gave -2.6 ns on ref and -1.3 ns on fb. On ref the band search formed a 33-bit difference, a size compare and the band update in one period. On fb the 15 by 16 multiply and rounding of the DTC code, and the LMS add, rail compare and rail count behind the sign, were too long. The band-search difference is now registered a cycle before it is judged (7 more cycles a search). The modulator forms three partial products an edge early from a register one add ahead of the accumulator, and LMS applies its update an edge later and counts rail hits an edge after that. The same estimate then gives +0.91 ns on fb and +0.99 ns on ref. Seen in a pre-layout estimate in build/hand/logic/sta, slow_1p08V_125C, which is not a project script. The STA of the flow is the figure that counts.

Lock error of a noiseless channel change from g and the trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Runs of model/channel.py without noise read 2.2 ppm on 31.5 and 17 to 21 ppm on 31.0078 over the 32 periods before the lock flag. There were three causes. First, g swung 60 LSB with the 64-cycle toggle of the trim, because (r - 1/2) has a mean on short residue patterns (-1/4 at f = 1/2) and the floor of the shifted step added its own bias. Second, the residues did not start from zero after the search, so their mean was not the one assumed. Third, g was carried across the range unscaled, up to 3.6 % off, and a near-integer channel never corrects it before lock. The residue is now centred on its own mean (1/2 less half the lowest set bit of the fraction), the size of the step is rounded half down, the step is 1/4 as large once lock is qualified, a zero fraction clears the accumulator, and g is scaled by N.f(before)/N.f(new) at each new channel (gain_scale). Words 1024 and 64512 now count as near-integer. After the fix, model.logic with the plant (a script in build/hand/logic, noiseless, 32-cycle means right after the flag) gives 31.5 within 0.01 ppm, 30.25 to 31.25 at 0.00 ppm, 31.0 to 30.75 within 0.52 ppm, 31.5 to 30.9844 within 0.39 ppm, and 30.0 to 31.0078 at 0.5 to 1.5 ppm. The last is the INL of the DTC (the built-in 0.6 ps bow and 0.15 ps segments) traced by the loop at the 1 MHz wrap rate. With a linear DTC the same change reads within 0.62 ppm.

Reference watchdog tripped with fb on ref's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With fb's rising edge placed at the plant's own phase about ref's, within a picosecond and from both sides, the logic never locked: on 30.5 from reset the watchdog tripped 55 times in 400 us and the sequencer went back to the preset each time, so the start-up calibration never ran and g stayed at 0x4000; with ``CONTROL`` at 0, 30.5, 31.5 and 30.414 tripped it 51 to 54 times each. The beat toggled on ref's rising edge, and the fb domain took it on fb's, so each sample fell before or after the toggle by the sign of the phase, and where that sign held or changed from edge to edge the samples repeated for four edges. The bench had not shown it because it placed fb 1 ns after ref in every period. The beat now toggles on ref's falling edge, as the lock window's request already did: 30.5 locks 224 us after reset with g 9092 against 9123 for one period, and the three uncalibrated channels lock after 1814 cycles. The other cases lock on the same cycles as before. Seen in the logic bench, cases aligned_calibration and aligned_uncalibrated. The flow bench on the repaired RTL (signoff sim of the flow bench) met its rows: setup slack 0.352 and 1.029 ns and hold slack 0.250 and 0.078 ns at the slow and fast Liberty corners, with no routing violations.

Testbench took the detector output at the end of its delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the detector-delay case g calibrated to +33 %. The testbench assigned the value of bbpd_q when the delay ended, so delays over 3 ns took the sign of the next period (the same misalignment as review finding R7). tb/logic_tb.sv now takes the value at the fb edge with an intra-assignment delay. Only the testbench was changed, because the RTL was right. Seen in the logic bench, case detector_delay.

Testbench writes lost in the reset release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first two bus writes after reset went to the ref domain while its reset synchroniser was still releasing, so the fractional cold start ran on 30.0. The testbench now waits four cycles after reset, and doc/logic.rst states that the bus is ignored for two ref cycles after reset. Seen in the logic bench, case cold_start_fractional.

Loop bandwidth over 3 MHz at fast process with one pump code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench at fast process gave a loop bandwidth of 2.31 to 3.06 MHz, over the 3 MHz limit (bandwidth_high), and 1.69 MHz at slow process, 13 % over the 1.5 MHz limit. The pump code was one register value (16) for every band, while the oscillator gain at the operating point is highest at fast process (up to 130 MHz/V in band 12) and lowest at slow (75 MHz/V in band 22), and the pump current, R1 and C1 move with the corner as well. The per-band pump code of the architecture had not been built. The pump code cp_code is now the PUMP register (the base, 16) plus an offset by band quarter (-3 for bands 0 to 7, -2 for 8 to 15, +1 for 16 to 23 and +2 for 24 to 31), clamped to 0 to 31 and registered once on ref (rtl/pump_code.sv, mirrored in model/logic.py). The model then gives 1.72 to 2.69 MHz over all three corners. Band 12 is used at fast process by the highest-gain channel and at typical process by a low-gain one, so no table by band alone leaves more than about 15 % at both ends. Seen in the model bench at typ, slow and fast (params.json of build/hand/modelbench-model-typ5, modelbench-model-slow3 and modelbench-model-fast3), rerun through ``python3 -m model.run`` in build/hand/pumptable-model-typ, pumptable-model-slow and pumptable-model-fast.


Channel change error from the carried g and the DTC's INL
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The worst change in the CI run of 73c9002 was 30.0 to 31.0078 (word 512) at every corner, 1.18 ppm at typ and 1.62 ppm at fast against 1.0 ppm. On that near-integer channel LMS updates g only across a wrap, so the g carried from the start-up calibration sets the error at the lock flag. Three parts add up there, measured with model/channel.py and model/logic.py on that run's params.json, on noiseless changes as the row takes them. First, model/spur.py handed the change the g at lock on 30.375 while Logic(g=...) takes g as calibrated on 30.414, so every change carried 0.13 % too much g (a design failure of the model: calibrate now returns the g that the logic carries out of its calibration channel, and fails when there is none; 1.176 to 0.847 ppm at typ, 1.616 to 0.800 ppm at fast). Second, the calibration ended on a single snapshot of g while the sign-data LMS wanders by about 32 LSB rms with the DTC's measured jitter, with a correlation time of about 300 reference cycles; over eight noise seeds the carried g spread by 0.23 % rms at typ, and each 0.1 % of g moves the error by 0.4 to 0.9 ppm. Third, the loop traces the DTC's INL (0.27 ps at typ, 0.43 ps at slow) at the 977 kHz wrap rate, which leaves +0.64, +0.35 and +0.77 ppm at the flag at typ, fast and slow with g exact. The flag does not rise early: the error has settled to its INL pattern about 400 cycles before it.

Four attempts were made on the second part, each on the CI run's params.json after the fix of the first (typ / fast, and the worst of eight calibration seeds):

* A finer step (1/8 code) for 4 blocks after calibration: 0.500 / 1.349 ppm, seeds up to 1.62 / 1.52 ppm. The smaller step slows the wander but does not average it. Not kept.
* The finer step for 16 blocks, carrying the mean of the 256 snapshots: 0.811 / 0.821 ppm, seeds up to 0.72 / 0.89 ppm. Not kept, because the next did as well with one step size.
* The mean of 16 blocks at the calibration step (kept): once g moves by less than 2 codes over a block, or after 32 blocks, the calibration runs 16 more blocks, sums the g of each lock window and carries the mean into the scaling to the next channel. 0.764 / 0.725 ppm and 0.440 ppm at slow; seeds up to 0.72 / 0.70 ppm and 1.29 ppm at slow (seeds 7 and 8, with g 14117 and 14124 against 14128 to 14136 for the other six). The logic bench's cold start now locks after 221 us instead of 72 us, and the sequencer gains 29 registers, a 23-bit adder and a 15-bit multiplexer.
* One more good lock window before the flag: 0.234 / 0.147 ppm, seeds up to 0.83 / 0.81 ppm, lock time 15.42 to 16.01 us. The later flag only moves the 32-period window to another phase of word 512's residue pattern, away from the wrap's step, which is a property of one word. Not kept.

Seen in the model bench with the kept change (signoff sim, DTC extracted layout): lock_error_ppm 0.764, 0.440 and 0.725 at typ, slow and fast, and in the logic bench (every case passing, RTL and model agreeing on the lock cycle).

Channel change error at fast from the g fitted on 31.5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the redesigned DTC the model bench read 1.166 ppm at fast against 1.0 ppm, on the change from 31.5 to 30.98 (word 64512), and 0.990, 0.647 ppm at typ and slow (review finding M4). The loop itself had settled about 480 cycles before the flag: from there the 32-period error swung with the 64-cycle wrap pattern of word 64512, by about 1.5 ppm either way at first and 0.8 ppm 1000 cycles after the flag, while the wrap updates moved g from 21281 to 21315. The carried g was 21281 against 21333 for the line through one period's codes (0.24 % short). Forcing g at the change gave -1.22 ppm at the flag with 21280, -0.26 ppm with 21330 and +0.03 ppm with 21350. Two things set the carried g. First, the logic carried the snapshot of the last channel, and on 31.5 the residue is only 0 or 1/2, so the LMS fits g to the DTC's delay at code g/2 alone, 0.21 % under the line at fast (the INL of the first unit). Second, the constant 1/30.8 of gain_scale erred by up to 0.08 % of g (30.0 to 31.0078 read 0.744 ppm with it and 0.511 ppm exact, g scaled from the calibration in both). gain_scale now divides by N.f(new) exactly (a restoring division of 12 steps, 33 ref cycles a scaling in place of 20), and after a start-up calibration every channel is scaled from the calibration's mean on the calibration channel, never from a snapshot. The quiet changes then read 0.511, 0.703 and 0.181 ppm at fast, typ and slow (model/channel.py on the params.json of runs lf-fast0, lf-typ0 and lf-slow0 in build/, the model bench at those corners). These are still the DTC's INL traced at the wrap rate: over the 128 periods before the flag the 32-period error spans -0.82 to +0.80 ppm at typ and -0.89 to +0.84 ppm at slow on the two near-integer changes, so the figure at the flag rests on where the flag falls in the pattern. The logic bench passes every case. Seen in the model bench at the five corners with the change (signoff sim, runs lf-typ1, lf-slow1, lf-fast1, lf-cold1 and lf-hot1 in build/): lock_error_ppm 0.703, 0.181, 0.511, 0.349 and 0.366 at typ, slow, fast, cold and hot (worst changes 30.0 to 31.0078 at typ, fast and hot, 31.5 to 30.98 at slow and cold), lock_time_us 15.42 at each. The flow meets its timing and routing rows with the division in place (0.390 and 1.021 ns of setup and 0.238 and 0.099 ns of hold slack at the slow and fast Liberty corners, no routing violations, 999 registers and 8832 cells; signoff sim, run lf-flow1).

DTC codes started one unit up, not kept
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At typ, fast and slow the DTC's first unit (codes 0 to 127, the binary part alone) lies 0.15 to 0.22 ps under the line through the others, and the INL over a quarter of a period's codes, which sets the 32-period error on word 512, reads 0.34, 0.27 and 0.46 ps. A modulator that adds 128 to every code of a fractional channel (a parameter riding on the rounding constant, so no added logic) brings that to 0.25, 0.16 and 0.33 ps there. The quiet changes at the flag then read 0.214, 0.450 and 0.320 ppm at typ, fast and slow, and the 32-period error over the 128 periods before the flag stays within 0.37, 0.45 and 0.62 ppm in place of 0.82, 0.63 and 0.89 ppm. At cold and hot the first unit does not stand out: there the INL is mostly a pattern inside each unit (the upper half of the binary part about 0.2 ps low at cold), and the flag read 0.698 ppm at cold against 0.349 ppm without the offset, with 0.86 against 0.69 ppm over the 128 periods before it. The worst corner stays at 0.70 ppm either way, so the offset was taken out (params.json of runs lf-cold0 and lf-hot0 in build/, the model bench at those corners).

INL correction by residue, studied and not built
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Before building an INL correction into the logic, its best case was tried in model.logic with the correction taken from the table itself, without an LMS: the code of each fb edge was moved by the INL's mean over its residue's bin (16 or 32 bins), or by a piecewise-linear fit of the INL over the residue (4 or 8 segments, its line left to g). The steps at the bins' edges are traced like the INL they replace: over the 128 periods before the flag the bins left 0.87 and 0.67 ppm at typ, 0.61 and 0.45 ppm at slow and 0.97 and 0.71 ppm at cold (16 and 32 bins), against 0.82, 0.89 and 0.69 ppm without a correction. The piecewise-linear fit left 0.50 to 0.59 ppm at typ, 0.40 to 0.46 ppm at fast and 0.55 to 0.61 ppm at slow, but 0.52 and 0.94 ppm at cold and no change at hot (0.82 ppm), where the INL lies mostly inside each unit and above the loop's bandwidth. A calibrated version would do no better than this, for a multiplier and an LMS per breakpoint in the fb domain, so none was built (params.json of runs lf-CORNER0 in build/).

Slip case passed on where the lock flag fell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The case offset_3mhz holds the oscillator 3 MHz off from the lock flag and asks that the cycle-slip rule flag the loss, the count being under its threshold. The trial of the DTC code offset above, which moves every fb edge of 30.73 by 59 ps in the bench's plant, made it fail: the count rule flagged the loss alone after 1.16 us, with a window of 962 against 960. The count asks for 2 in 992 (about 8 MHz), but where the window's edges fall among the prescaler's edges adds up to about 1.4 counts, and 3 MHz adds 0.78. Started 0 to 126 cycles after the flag in steps of 2, the loop held 3 MHz off was caught by the count alone from 18 of the 64 starts on the logic of 07e46aa, and from none at 2 MHz (model.logic on the bench's own sequence, in a script outside the project). The case stays, and a second case holds the loop 2 MHz off (offset_2mhz), which the slip rule flags in 7.6 us whatever the alignment. Only the testbench was changed.

Logic flow
----------
These entries come from the OpenROAD flow of the logic (flow/ and benches/flow.tcl).

fcount's input budget failed the lock compare
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first SDC gave fcount_count half the reference period (4.0 ns) as its input delay and the window outputs the same 4.0 ns as the other ref outputs. After routing, the flow's final report had -0.31 ns at the slow corner, from fcount_count to lock.window_good through the count minus the P difference and the compare. Band search reads the count on the ref edge after the one that closes the window, so the budget is a round trip: the gate now gets 1.5 ns from the ref edge (output delay 6.5 ns) and the ripple counter 1.5 ns more to settle (input delay 3.0 ns). The same path then had +0.30 ns at slow. Seen in the first whole run of the flow, slow corner.

Fill before routing blocked the antenna diodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Fill was placed ahead of detailed routing, so that the router's check would cover it. The router's antenna repair then found two violations and added three sg13g2_antennanp diodes, which had no free site left, and detailed placement stopped with DPL-0036. The fill is now left to the flow's own step after routing. sg13g2_fill_1 and _2 hold only the Metal1 rails, which lie on the rows' own rails, so they cannot meet a route. Seen in the second whole run of the flow.

Logic power far over its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
OpenSTA's report_power with its default activity gives the routed logic 13.4 mW at the slow Liberty corner and 20.8 mW at the fast one, against the 2 mW that the plan's power budget gives the logic. At slow, 6.6 mW is the registers, mostly their clock pins, and 4.9 mW the clock trees: 942 registers on clocks of 125 and 154 MHz, so lower data activity would not change it much. The power row (50 mW) still holds with the analog blocks' 10 to 15 mW. Not mended: gating the clocks of the band search, trim and calibration registers outside their states is the way to bring it down. Seen in the flow's corner timing of the routed layout.

Phase-domain model
------------------
These entries come from the phase-domain model in model/ and its tests, on the built-in typical parameter set unless a run names another.

Negative pushing read as no spur
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench measures the pushing of the DTC as -0.516 ps/mV, and the sideband of the feedback path came out at -606 dBc, because the size of the tone was taken from a signed beta and clipped at 1e-30. Each path now takes the magnitude, and a test flips the sign of every pushing. Seen in a hand run of the model bench, typ (build/hand/modelbench-model-typ).

Kit standard-cell library counted in the area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The netlist of the model bench includes the whole standard-cell netlist of the kit, so every unused cell became a top-level circuit, and the antenna diode of a cell had no footprint. Kit cells now always take their LEF footprint and are never a top. Seen in the same hand run of the model bench, typ.

Prescaler edges counted twice under phase noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With budget noise the lock detector of the logic saw count errors of 2 on N.f 30.875 and left lock. The plant added the random-walk kick of the oscillator at the start of each period without counting the prescaler edges it crossed, and at that fraction the period boundary fell exactly on an edge, so a kick back and forth counted it twice. The edges that a kick crosses are now counted with its sign, and the 64-cycle sums then stay within 959 to 961 of 960. Seen in model.spur with model.logic, typ, built-in set.

First fb edge unpaired in the step run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
model.step placed the first fb edge one period after the first reference edge, so the pump ran up for 8.8 ns with no fb edge to stop it, and the first error read 741 ps for 800 ps asked. The first fb edge now lands on the first reference edge, DTC delay included. Seen in tests/model/test_step.py.

Start phase outside the first count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first count of the plant started at a negative phase, so the first period reported 10 prescaler edges for 15. The start phase now puts the first fb edge on the first reference edge. Seen in tests/model/test_plant.py.

g carried over to near-integer channels
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the sign-data LMS of spur.py frozen within 1/64 of an integer, as in the planned update once every 524 us, and g kept from a calibration at 30.375, N.f 31.0078 gave -32.1 dBc and 30.9922 gave -32.3 dBc. Seen in python3 -m model.spur before model.logic existed, typ, built-in set. The wrap update of the logic removes this except on the smallest fractions. There, g carried over unscaled still gave -35.1 dBc on word 8, against -46.7 dBc with g scaled by N.f(calibration)/N.f at the change (spur.fractional_sweep with scale_g=True), and the logic now scales g at each new channel.


Model bench
-----------
These entries come from the model bench (benches/model.tcl and benches/lib/model.tcl), which measures the blocks at its own corner and writes the parameters of the phase-domain model.

DTC jitter passed as a white edge sequence
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench now measures the DTC's random jitter: a .noise of the comparator's output and of the ramp current with the ramp held at the trip, over the least slew of sense and the longest ramp. Its first form passed only the rms per edge to the model, which spreads it evenly up to fref/2, while most of the ramp current's noise is the flicker of the mirror and the bias. That gave 0.936 ps fractional jitter at typ where the density of edge times that the model now takes gives 1.476 ps (model bench, typ, schematic DTC before its ramp mirror was filtered, runs noisemeas-model-typ-a1 and noisemeas-model-typ). The white form was not kept.

Tail pushing read from a second transient of one session
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench measures the oscillator's frequency against the current led into the coil's centre tap, which the differential kicks do not weigh. Its two push runs first ran as alter then run in one ngspice session, and the second started with the centre tap at 1.6 V instead of 0.75 V, so the tail pushing read -56.6 MHz/mA and the tail's jitter 2.16 ps. A reset before each run gives 2.77 MHz/mA at typ and a tail share of 0.072 ps of the fractional jitter. The pushing reads 3.6 MHz/mA over 6 to 12 ns and 2.7 from 36 to 60 ns, so the bench's window over 24 to 36 ns reads a few percent high. Seen in scratch runs twice, piece and long at typ (schematic).

Kicks at a stale period left part of the cycle unkicked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first kicked runs placed kick k at k/24 of a cycle on, with the period of a tuning run of an earlier netlist. The tank ran 0.3 % slower, so the kicks swept only 0.28 to 0.99 of the cycle. The kicks now sweep 1.5 cycles, the sensitivity is interpolated around the cycle, and the bench fails when a gap over 0.1 of the cycle remains. Seen in a scratch script (osc_test.tcl in build/hand/modelbench-scratch), typ.

Tank started small from its initial condition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With .ic on the tank ends only, the capacitively coupled pair started from a few millivolts and took 7 ns to reach its swing. A 0.5 pC differential current kick at the start now brings it to its swing within 1 ns. Seen in a scratch script (isf_test2.tcl), typ.

Tank noise taken from the integrated plot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
After a .noise sweep the integrated plot is current, and plot names follow one counter over all analyses, so setplot noise1 and setplot previous picked the wrong plot. The control lines now walk $plots and take the one before the last, and the reader checks the raw file's plot name. Seen in a scratch script (noise_test.tcl), typ.

First full bench over the CPU budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Nine DTC codes, two pushing runs, five tuning points a band and 24 bias points of .noise with a separate f0 analysis took about 450 s of ngspice before the model ran. The DTC now measures five codes and one run at vdd - 10 mV, and a band takes three new points (its 0.60 V point agrees within 0.3 MHz between ngspice sessions). The tank's white level comes from the same sweep (extended to 1.25 f0), and 16 bias points and 20 kicks are used. Seen in hand runs of the model bench, typ (build/hand/modelbench-model-typ and modelbench-model-typ2).

End band that did not start failed the tuning at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Bands 0 and 31 anchored the guess of each channel's band, and at slow band 0 swung only 0.096 V, so vco::frequencies failed the whole ngspice session although no channel uses that band. The anchors are now bands 4, 16 and 28, and the guess interpolates between the two around the target. Seen in a hand run of the model bench, slow (build/hand/modelbench-model-slow2).


Supply pushing read from cycle frequencies in the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench read K from the cycle frequencies of a window that started
10 ns after the kick, the method that the vcobuf bench had dropped. It gave
18.8 MHz/V at typ where the vcobuf bench gave 2.8 MHz/V, and the model's
supply spur of every path came out -33.6 dBc, with the oscillator's path at
-39.7 dBc. The model bench now demodulates K from the phase and starts its
window 30 ns after the kick, as the vcobuf bench does. It then reads
1.8 MHz/V at typ (N.f 30.75) and the supply spur of every path -38.8 dBc
(-38.7 dBc at slow, -39.6 dBc at fast). Seen in the model bench at typ in the
sign-off run of bfdc67b (before) and in hand runs at each corner (after).

Tail noise near twice the oscillator frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pair steers the tail's current to the two ends of the tank as i (1 + s) / 2 and i (1 - s) / 2, with s the tanh of the pair's base difference over 2 VT, so its differential part is a kick of i s / 2, and noise near 2 f0 is mixed down by the second harmonic c2 of that sensitivity: L(f) = c2^2 S(2 f0) / (4 (2 pi f)^2). The model bench takes S(2 f0) from a .noise of the held tank's common-mode current at 1.9 to 2.1 f0 and c2 from the kicks at the 16 bias points, and the model adds the source tail_2f0. The tank's own sensitivity has a second harmonic 70 times smaller (8.3e9 against 6.1e11 rad/C at typ), so the kicks alone would miss it. c2 reads 0.610, 0.673 and 0.556 rad/pC at typ, slow and fast, L(1 MHz) -118.7, -117.3 and -120.0 dBc/Hz, and the source takes 0.078 of 1.563 ps, 0.097 of 2.061 ps and 0.064 of 1.141 ps of the fractional jitter. The common-mode half of the steering is left out; its low-frequency mean (2.06 MHz/mA at typ) differs from the push runs' 2.77 MHz/mA, which the low-frequency tail source keeps. Seen in the model bench at typ, slow and fast (signoff sim, DTC extracted layout).

Temperature-hold bandwidth at the band's pump code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The temperature-hold bench's bandwidth rows took a nominal 240 uA and the model's typical filter and feedback delay (review finding D4). The bench now measures, at each temperature held, the pump at code 16 and its step to code 17, the filter's R1, C1 and loaded C2, and the DTC's delay at code 0, and each bandwidth takes the pump at the logic's code for its band. At ss and -40 C the DTC deck found no operating point (the bias block's npn); a 1 Tohm rshunt on that deck alone lets it converge and moves the delay at 105 C by 0.0002 ps. At fast the least bandwidth is now 1.578 MHz against 1.5 MHz (1.741 MHz with 240 uA): 3.75 GHz sits in band 2, whose code 13 gives 233 uA at 105 C. At slow the rows read 1.861 to 2.637 MHz. Seen in hand runs of the temphold bench at slow and fast (DTC schematic).

DTC joined from five codes
~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench measured the DTC at codes 0, 512, 1024, 1536 and 2047, and the plant joined them by straight lines, so the 0.6 ps steps at the 128-code units never reached the fractional spur, and the sweep held no word beside a simple fraction, where the m residues of a pattern drift slowly through the codes and fold that code-periodic error into the loop's band. The bench now composes all 2048 delays as the dtc bench does, from the codes its composition needs in one transient (57 codes then, 28 once the dtc bench ran each code after a fixed predecessor; the model's run leaves the predecessor's periods out, since the redesigned DTC's delay moves by about 0.1 ps with the code before), the plant looks each code up and fails on a table that lacks one, and the sweep adds the words 8 either side of k/m for m = 2, 3, 4, 5 and 8. At typ frac_spur_dbc went from -58.7 to -55.5 dBc with the table alone and to -52.2 dBc with the wider sweep (N.f 30.50012), dtc_inl_ps from 0.265 to 0.673 ps, and lock_error_ppm from 0.64 to 0.98 ppm, because the loop now traces the table's own INL after a near-integer change. The DTC run takes 90 s more of ngspice and the sweep 31 s more. Seen in the model bench at typ (signoff sim, schematic, against the run of f744563).

Pump flicker and ramp noise weighted as white
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pump's noise with both pairs on was weighted by the on-fraction d (0.022 at typ). That holds for its white part, but its flicker, slow against the period and switched on for d of each, scales with d^2, so the flicker was 16.6 dB too large. The ramp current's noise was weighted by code 2047's ramp (1599 ps), while with LMS converged the fractional channels spread their codes evenly over 0 to one oscillator period over the step (codes 0 to 1022, ramps of 1065 to 1332 ps at typ). The bench now splits each pump .noise into its devices' flicker generators and the rest, weighting them by d^2 and d, and averages span^2 sinc^2 over the used codes' ramps. At typ the pump's share of jitter_frac_ps went from 0.428 to 0.261 ps, dtc_jitter_fs from 2091 to 1830 fs and jitter_frac_ps from 1.345 to 1.101 ps. Seen in the same runs.

DTC ramp noise read at the comparator's trip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench read the ramp current's noise with the ramp held at the comparator's trip through 10 ohm. Two things that are not the ramp current came in with it: the resistor's own 4kT/R, which is the bench's and not the circuit's, and the comparator's output noise, which at the trip comes back to the held ramp through the input PMOS's gate-drain capacitance and was then counted a second time, after the comparator's own term. At hot that second path made up most of the 3.9 ps read as ramp current. The resistor is now noiseless (noisy=0) and the ramp current is read with the ramp held 0.15 V above the trip, where the ramp runs with the comparator off. On the old DTC schematic the ramp part then reads 1.41 ps at hot and 1.63 ps at typ, against 3.88 and 1.69 ps. Seen in scratch .noise decks of the model bench's DTC deck at typ and hot, with each device's share printed.

Closed-loop bench
-----------------
These entries come from the loop bench (benches/loop.tcl and benches/lib/loop.tcl), its settling run and its ten-cycle transistor runs.

First ref edge unpaired at cold with the redesigned DTC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run places the divided oscillator so that fb's first edge trails ref's first by 0.8 ns. At cold, with 1.74 ns of DTC delay at code 0, fb sat at 1.14 V from the operating point until 6 ns, so div's first placed rise (about 1 ns) gave no fb rise, fb's first rise came a period late, and the run stopped on a ref edge with no fb edge within half a period. Starting ref a period later does not serve: the behavioural divider needs its first edge within half its first count. Why fb is high at the operating point with the redesigned DTC is not found yet, so the lock rows at cold are open (signoff/pending). Seen in the loop bench at cold in CI runs of this change (loop_settle.txt), and in one with ref a period later (stopped on the divider's first count at every corner). The cause was found later in the behavioural divider (see First div edge taken at the operating point, below).

Settling run found no operating point at cold with the redesigned DTC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run's transient operating point failed at ss, 1.14 V, -40 C (timestep too small, named on the bias core's npn) once the redesigned DTC went in. A 1 Tohm shunt on the DTC's filter node did not help; shunts on the six divider nodes of the binary bits did. The behavioural divider may hold div high at the operating point, which turns those nodes' keepers off, the same case as review finding G4. The settling deck now shunts every node by 1 Tohm (rshunt), as the model's DTC noise deck does; in the loop the nodes hold their charge for a ramp. Seen in scratch copies of the settling deck of signoff sim loop at cold. The shunt was taken out again once div starts low (see First div edge taken at the operating point, below).

Settling run stopped before it settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run ended at a fixed 2 us, so at the slow corner its last window was still in the R1 C1 tail (-13.8 ppm, review finding L7). The run now goes on from 1.5 us and stops only when both of its last two windows of 32 cycles are within 2.5 ppm and 25 ps, or at 4 us, and the figures stand as measured (tested every 0.25 us at first, every eight reference cycles since; see Settling run stopped late on the noise of its own test). Seen in the loop bench (loop::settle in benches/lib/loop.tcl), whose settling run now stops settled at 2.50 us at typ, 3.50 us at slow and 2.25 us at fast.

A signed frequency figure passed a lone maximum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
freq_error_ppm was printed with its sign, so -13.8 ppm met "at most 5 ppm". The figure is now the larger magnitude of the last window and the window before, each a least-squares slope of the phase error, and the sign goes into freq_error_signed_ppm. Seen in the loop bench, slow, and covered by the tests lock-both-windows-* and lock-phase-negative in tests/loop.test.

Ten-cycle run did not start in lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The transistor run started from a kicked tank, so the frequency of the oscillator moved while the pump acted, and the correction verdict came from a line fitted to periods that rose and fell (review finding L8). The run now keeps the pump off for 44 ns, stops, places ref so that the next edge of fb comes 40 ps after it at the PFD, and resumes (ngspice stop, alter and resume). The oscillator is within about 0.03 MHz of its final frequency from 25 ns. A pump-off twin runs the same deck beside it, and the check is the difference of the two at the last cycle, with a margin of 2 ps, with vctrl and the node of C1 required to move the right way. Seen in the loop bench, typ.

Ref placed during the modulator's start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first form stopped at 34 ns and placed ref one reference period after the last edge of fb. The DTC codes of the modulator are not yet in their steady pattern there, because the count out of reset is long, so the next period of fb was 8.066 ns and the run started 106 ps from lock instead of 40 ps, which the start check caught. The pump still moved fb 99 ps toward ref against the pump-off twin. The pump then stayed off until 44 ns, two fb edges later, and since the run time was cut it stops at 38 ns, one edge later than the first form, where fb's periods are already steady. Seen in the loop bench, typ (build/hand/loop-loop-typ-1, looptime-loop-typ-attempt).

Fit run of the dividers stalled in cml2cmos
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A first fit of the divider delay drove vcobuf, presc, cml2cmos and counter from a sine of the oscillator's swing (review finding L9). With a 5 ps maximum step pre_clk stopped toggling, because the output of the prescaler at this swing is near the threshold of the converter, and with 2 ps the fit took 350 s of CPU for 19 ns. The divider delay is now taken from the start of the transistor run, where the real oscillator drives the dividers. Each div edge is traced back through pre_clk, the prescaler and vcobuf to the crossing of the tank that set it (loop::divider_delay). Seen in the fit deck of the loop bench, and in the loop bench at typ, which gives 441.6 ps.

The behavioural divider's bridge was taken as 16 ps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run placed its first fb edge 0.8 ns after ref, assuming 16 ps for the dac_bridge and kit inverter on div (review finding L9). With the DTC as load the inverter takes 126 ps at typ, so fb started about 123 ps later than planned. The bench now measures that inverter with the DTC as its load in loop_fit_delay, and the behavioural dividers subtract it from the fitted divider delay (option -bridge). Seen in the loop bench, typ.

Default trtol moves the transistor edges by tens of picoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
ngspice lowers trtol to 1 in any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), so leaving trtol out changes nothing (review finding L10). Forcing the ngspice default of 7 with .option xtrtol=7 halved the time points of the settling run, but moved fb - ref by up to 57 ps against the old run in the first 0.3 us, so it is not used. Seen in the comparison of old and new options below, typ.

Old and new solver options differed by a few picoseconds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The new options of the settling run were checked against the old ones on 0.3 us of the run at typ. Both decks came from the same netlist and modulator build (frozen copies in build/hand/loop-probe/frozen) with the same fits and ran from the same 1.23 ns start, and fb - ref was compared cycle by cycle over the 38 reference cycles. The old options (trtol=1, a maximum step of 100 ps and oscillator XSPICE delays of 1 fs) took 11577 time points with 2672 rejected and 150.2 s of CPU, and a repeat gave the same points in 168.6 s with a difference of 0.000 ps. The new options (trtol left to ngspice, which sets 1 with XSPICE, a maximum step of 200 ps and delays of 1 ps) took 10882 points with 2745 rejected and 139.6 s, and differed from the old run by 4.06 ps at most (0.17 ps at the first edge). The new options at a 100 ps maximum step took 11578 points with 2687 rejected and 167.7 s, and differed by 3.36 ps. Forcing trtol to 7 took 4818 points with 768 rejected and 79.0 s, and differed by 57.2 ps. The check asked for 0.1 ps and is not met. ngspice repeats a run exactly, but any change of the time steps (here only the XSPICE delays from 1 fs to 1 ps, at the same maximum step) moves fb - ref by a few picoseconds while the phase error is still near 1 ns, because the transistor PFD and DTC edges are solved only to that accuracy at reltol 1e-3 and trtol 1. The new options are kept, because they cost 7 % less and differ from the old run by less than the old run's own sensitivity to its step pattern. The CPU times are process times of ngspice, with several runs sharing the machine (runs c2_old, c2_oldagain, c2_new, c2_new100 and c2_newx).

Settling run's CPU did not fall with the new options
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The old settling run's 1778 s for 2 us was elapsed time, and its CPU time was lower. On the present blocks the settling run costs about 470 CPU seconds a microsecond at typ with the old or the new options (150 against 140 s for 0.3 us), because its time points come from the edges of the transistor blocks (about 45 points an edge, 216 a reference cycle), not from the XSPICE delays (review findings L10 and A5). What saves CPU is the settling test, which stopped the typ run at 2.5 us and the slow run at 3.5 us instead of 4 us. The bench still takes about 50 CPU minutes at typ (transistor runs 30, settling run 17), over the 45-minute budget, which remains open. Seen in the loop bench, typ, and its settling run alone at slow.

Swapped pump failed the correction check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
To show that the correction check can fail, up and upb were swapped with dn and dnb at Xcp in a copy of blocks/pll.spice, outside CI. The pump-on deck of the typ bench run (build/hand/loop-loop-typ/loop_transistors.sp) was pointed at the patched copy and at the modulator build of that run, run, and judged with the bench's own loop::twin_figures, loop::correction and loop::require_correction against the pump-off run of the typ bench. Over the 11 placed ref edges fb - ref went from 35.9 to 58.7 ps with the swapped pump, from 35.6 to 55.1 ps with the pump off and from 35.6 to 0.7 ps with the normal pump. The starts agree within 0.3 ps, and the swapped pump moved fb 3.6 ps away from ref and vctrl by -0.45 mV and C1 by -0.41 mV, the wrong way. The check failed as it must ("the pump moved fb -3.62 ps toward ref against the pump-off run, less than 2.0 ps"), in 793 s of CPU. The swapped pump delivers about a tenth of the normal pump's net charge for the same 36 ps (C1 -0.41 against +4.74 mV), so the up and dn switches do not pass a short pulse-width difference alike. This was one run and is not explained. Seen in a hand run of the loop bench's transistor deck, typ (build/hand/loop-swap).

d_cosim model path lowercased by ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
ngspice lowercases the arguments of the d_cosim model line, quoted or not, so the absolute path of the modulator's vvp file failed to open when the clone lay in a folder with capitals (a temporary folder of the form tmp.ZljMve47Sv), and the loop bench stopped at every corner with "Unable to open input file". An earlier clone in a lowercase folder had passed, which hid it. The deck now names the file relative to the project's root, from which every bench runs, and the bench fails with its reason if the path would still hold capitals. Seen in the sign-off run of 4691302 (loop, all corners); the fix was run on the behavioural modulator bench from a clone in a folder with capitals (0 sequence errors).

Settling run stopped late on the noise of its own test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run was tested every 0.25 us from 1.5 us. Once the loop has settled, the frequency error of a 32-cycle window moves by about 3 ppm from one cycle to the next, so the test passed at only 35 to 40 % of cycles, and the typ run first passed at 2.19 us but stopped at 3.00 us. The test is now made every eight reference cycles (64 ns) with the same windows, limits, first and last check and figures of record. The transistor runs also stop at 27 ns to write the start for the divider's delay, so the settling run starts about 110 s sooner, and ref is placed from a stop at 38 ns instead of 44 ns. At typ the bench took 2263 CPU seconds and 18.5 minutes of wall time against 2807 s and 26.9 minutes, the settling run stopping at 2.27 us (freq_error_ppm 1.55, phase_error_ps 15.5, step_error_pct 14.5, the transistor run's checks unchanged). Counted by time points the saving is about 13 %, the rest being a lighter machine. Seen in the loop bench, typ, schematic (looptime-loop-typ-before and looptime-loop-typ-attempt); slow and fast were not run by hand.

Behavioural divider 1 ps short with 1 ps XSPICE delays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The behavioural divider gave its kit inverter the divider's delay less the bridge's and less the oscillator model's own delay, which never reaches div. When the XSPICE delays were raised from 1 fs to 1 ps the settling run's divider came 1 ps short of the fitted delay and its first fb edge 1.0 ps early. Converged at reltol 1e-5, that was the whole difference between the old and new solver options at the first edge; at reltol 1e-3 each set lies 4.4 to 5.6 ps from its own converged run, which was most of the 4.06 ps gap. The inverter now takes the whole delay less the bridge's, and the two sets of options agree within 0.007 ps at the first edge and 0.015 ps at 0.3 us at reltol 1e-5. During acquisition the 200 ps maximum step still moves fb - ref by up to 0.58 ps, at the 13th cycle, where the phase error is about 410 ps. Seen in hand runs of the frozen settling deck at typ (build/hand/looptime-options, runs newosc4, newfix4 and newfix5) and the loop bench at typ (looptime-loop-typ-fix: settled at 2.33 us, freq_error_ppm 2.23, phase_error_ps 15.35).

Settling run's whole trajectory under a 100 ps maximum step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The third attempt on the solver-options check ran the settling deck of the CI run of 73c9002 at typ, unchanged but for a 100 ps maximum step in place of 200 ps, to 2.47 us (the CI run stopped at 2.46 us), and compared fb - ref edge by edge over the 307 reference cycles with the bench's own loop::settle_figures. The two runs differ by up to 17.3 ps in the acquisition (cycle 43, where the phase error is -137.5 ps) and by up to 3.4 ps over the last 64 cycles. The figures of record agree within the rows' margins: freq_error_ppm 1.18 against 0.44 ppm (limit 5 ppm) and phase_error_ps 15.6 against 15.3 ps (limit 50 ps). The 100 ps run took 69840 accepted and 20831 rejected time points and 1015 s of analysis time. At reltol 1e-3 the loop's path through acquisition depends on the step pattern by more than 0.1 ps, because each edge of the transistor PFD and DTC is solved only to a few picoseconds and the loop carries each difference into the next cycles; converged runs (reltol 1e-5) agreed within 0.015 ps in the first 0.3 us but cost several times more. The check stays open with its three attempts (see signoff/pending). Seen in a hand run of the frozen settling deck (build of the CI run of 73c9002, run settle100, ngspice alone, one thread).

Pump current rows and the temperature hold's margin
---------------------------------------------------
These entries come from the pump bench (benches/pfdcp.tcl), the temperature-hold bench and the per-band pump table, run at the five corners of the locked limits.

Pump fault caught only by the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The planted fault pump_mirror_half halves Icp, and only the model bench's bandwidth_low row caught it, at about 500 CPU seconds a corner. The pump bench now prints the least and greatest of its up and down currents at code 16 at vctrl 0.35, 0.6 and 0.85 V (icp_min_ua, icp_max_ua), and the rows pump_current_low and pump_current_high hold them within 200 to 300 uA. With the filter, gains and per-band codes that the model bench measures at typ, the least bandwidth reaches 1.5 MHz with 201 uA at code 16 and the greatest reaches 3.0 MHz with 298 uA (the pump and its step scaled together). The same bounds at the other corners are 201 and 324 uA at slow, 189 and 297 uA at fast, 142 and 216 uA at cold and 237 and 415 uA at hot. The widest of these (142 to 415 uA) was not used, because the faulted pump at fast reads 135.5 uA at 0.35 V and 152 uA at 0.6 V, so it would be caught by 5 % at one point only. The fault now names pump_current_low.


.. list-table::
   :header-rows: 1

   * - Corner
     - icp_min_ua
     - icp_max_ua
     - icp_min_ua with the fault
   * - typ
     - 232.0
     - 251.0
     - 119.9
   * - slow
     - 206.1
     - 218.6
     - 107.1
   * - fast
     - 262.6
     - 291.7
     - 135.5
   * - cold
     - 203.2
     - 214.5
     - 104.4
   * - hot
     - 260.3
     - 280.7
     - 136.1

The least current is always at 0.35 V, about 6 % under that at 0.6 V, so cold meets the 200 uA bound by only 1.6 %. Seen in the pump bench at the five corners (signoff sim, build/pump/pfdcp-CORNER) and, for the fault, in a scratch clone with the patch applied (build/pump/fault-pfdcp-CORNER).

Temperature hold 0.4 % over its bandwidth row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the first table (offsets -3, -2, +1, +2 by band quarter) the temperature hold's least bandwidth was 1.506 MHz at typ (band 12, code 14, held at 105 C with 70.7 MHz/V) and 1.562 MHz at hot (band 2, code 13, held at 105 C), against the 1.575 MHz that 5 % of margin asks. The first attempt raised bands 0 to 15 by one code (-2, -1, +1, +2): the hold then read 1.597 MHz at typ and 1.657 MHz at hot, and the model 2.874 MHz at fast. Seen in the temperature-hold bench at typ, cold and hot and the model bench at typ, slow, fast and hot (signoff sim, runs copied to build/pump).

Model bandwidth over 3 MHz at the cold corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model bench at cold stops at the DTC deck ("Transient op failed, timestep too small", the open item crossing-dtc-slow-cold), so it was run in a scratch clone with a 1 Tohm rshunt on the DTC's delay and noise decks. There the oscillator gain reaches 131 and 138 MHz/V in bands 22 and 26, against 86 and 91 MHz/V at slow in the same bands, and the greatest bandwidth was 3.405 MHz with either table (bandwidth_high). The table by quarter is now -1, -1, 0, -1 (codes 15, 15, 16, 15), chosen by trying every offset from -6 to +4 for each quarter against the model's channels at the five corners and the temperature hold's points. A table by eighths gives no more margin, because band 12 sets both ends of bands 8 to 15 (typ at 105 C and fast at -40 C) and band 22 both ends of bands 16 to 23 (slow and cold). The model's figures below are recomputed with python3 -m model.run on the model bench's own params.json under the final table, and the temperature-hold bench was rerun at the five corners with it. At cold that run also gives lock_error_ppm 0.999 (0.969 with the first table) and supply_spur_all_dbc -36.3 dBc (-35.0 dBc). At hot the jitter rows (2.82 ps) and lock_error_ppm (2.12 ppm, 1.60 with the first table) miss with either table.


Tank current by band
--------------------
The logic drives the tank current code from the band (``vco_code``, ``rtl/tank_code.sv``), the coil's series resistances carry TopMetal2's temperature coefficient, and the vco bench judges the collector junction over the bands in use (``collector_junction_margin``). These entries come from the vco, temphold and model benches (``signoff sim signoff/virga.toml BENCH --corner C --samples 0``, schematic) and from scratch runs of ``vco::measure`` with the code forced (build/explore).

First table, not kept
~~~~~~~~~~~~~~~~~~~~~
The first table gave the low bands the most current (26 in bands 0 to 7 down to 20 from band 16), so that the slow corner's low bands start. The fast corner's junction then reached 0.754 V forward against a VBE of 0.894 V (margin 0.150 V), the oscillator gain at fast and hot fell by a fifth (least bandwidth 1.38 and 1.34 MHz), and it was taken out again. Its runs are described in the entries below that name codes 20 to 26.

Swing by corner at one code
~~~~~~~~~~~~~~~~~~~~~~~~~~~
At one code the tank's swing varies about fourfold over the corners. At code 16 band 20 swings 0.43 V differential at cold and under 0.1 V at slow (the tank does not run there), and bands 0 to 12 at fast swing 0.60 to 0.70 V with the junction at 0.53 to 0.60 V forward. The corners that swing least (slow and cold, wcs capacitors) use bands 19 to 29, those that swing most (fast and hot, bcs) bands 1 to 12, and typical process bands 11 to 21, so the band stands in for the corner. Seen in scratch runs at the five corners with codes 13 to 31 forced over every band at 0.6 V and over five control points (build/explore).

Table by band
~~~~~~~~~~~~~
The table gives code 15 to bands 0 to 12, 17 to band 13, band + 5 to bands 14 to 16, 22 to bands 17 to 24 and 21 above. Code 15 leaves the fast corner's junction 0.365 V short of its on-voltage over bands 2 to 12 (code 16 had left 0.29 V in band 12 with the tank current half PTAT), and code 22 gives the slow corner at least 0.349 V of differential swing over bands 21 to 29. Bands 25 and up take 21 because the cold corner's band 28 came within 0.299 V at code 22. At the slow corner bands 0 to 13 do not run at their code; the band search never tries them there, because band 16, its first trial, counts too low, and the vco bench sets such bands aside only where they lie below band 16 and below every band in use (``vco::below_reach``). The band register now resets to band 16, so the tank starts where it runs at every corner, and the start-up run kicks band 16. The margins over the bands in use read 0.332, 0.471, 0.365, 0.361 and 0.436 V at typ, slow, fast, cold and hot against 0.3 V, and 0.446 and 0.427 V at the crossings slow_bcs and fast_wcs (vco bench, signoff sim). At slow_bcs the junction still reaches 0.439 V forward against the plan's 0.4 V at 1.14 V cold (open item ``crossing-vco-junction-cold``).

Varactor taps followed the code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The varactors' gate taps copied the tank's bias current, so with codes 15 to 23 each band's curve moved with its code, and the least gain between control points fell to 15 MHz/V at typ and 14 MHz/V at hot (band 12 flat above 0.725 V). The taps now take a current of their own from the bias block (``ibias_var``, ten units), and the gain over the bands in use reads 55 to 97 MHz/V at the five corners. Seen in the vco bench at typ and hot before and after.

Upper bands stopped the transient at the fast corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With code 23, band 21 at 0.35 V stopped in its first 50 ps at fast ("Timestep too small" at the tank's npn13G2) with a 5 ps and with a 4 ps step. The bench now runs a stopped point at 4 ps and then at 2.5 ps, and a third stop is a failure.

Temperature hold with the coil's coefficient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The coil's series loss pulls the tank's frequency down as it rises, so with the coefficient the held frequency drifted 16.9 MHz at typ and vctrl reached 0.337 and 0.873 V (rows 0.35 and 0.85 V). The attempts, each in the temperature-hold bench at typ and slow and the model bench at slow:

.. list-table::
   :header-rows: 1

   * - Change
     - Drift at typ, slow (MHz)
     - vctrl at typ, slow (V)
     - Least bandwidth, hold and model at slow (MHz)
   * - taps on a half-PTAT current, tank current half PTAT
     - 16.9, not run
     - 0.337 to 0.873, not run
     - 1.528 (typ), not run
   * - tank current wholly PTAT
     - 15.4, not run
     - 0.341 to 0.858, not run
     - 1.544 (typ), not run
   * - taps on a constant current
     - 5.8, 7.6
     - 0.443 to 0.757, 0.474 to 0.897
     - 1.009, 1.057
   * - as above, taps 0.35 V apart
     - 8.6, 10.0
     - 0.381 to 0.838, 0.428 to 0.939
     - 1.192, not run
   * - taps on 30 % PTAT current
     - 11.6, 12.3
     - 0.428 to 0.822, 0.457 to 0.922
     - 1.262, 1.632
   * - constant current, taps 0.05 V higher (kept)
     - 3.6, 5.6
     - 0.506 to 0.733, 0.525 to 0.591
     - 1.662, 1.688

A constant tap current lets the taps fall with the diode's VGS as the die warms (vgl 0.669, 0.628 and 0.576 V at -40, 27 and 105 C, typ), which offsets most of the drift, but at 105 C it also moves each curve's flat top below the window, so a band chosen cold and held hot needed 0.897 V at 42.6 MHz/V. Raising both taps by 0.05 V puts the search point (0.6 V) on the lower half of the plateau, where the hold then has gain to spare both ways. The same bias point also drifts less (3.6 against 5.8 MHz at typ), since the varactors' capacitance moves less with temperature there. The tank current is wholly PTAT, 1.62 times from -40 to 105 C, which gives the slow corner its start with one code less.

Gain read across a seam of the curve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The temperature-hold bench read 276.6 MHz/V, and so a bandwidth of 6.17 MHz, for band 21 held at 0.537 V at slow. The held point lay on the seam midway between two control points, where the piecewise curve's two parabolas meet with a step in slope, and the gain was a difference across that seam. ``temphold::gain`` now takes the slope on the one piece that serves the point (84 MHz/V there), and a test on that measured curve guards it.


Supply pushing at slow with more tank current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The oscillator's supply pushing with its loads rose from 5.2 to 8.1 MHz/V at slow, so the supply spur reads -47.9 dBc there against the stretch row's -50 dBc (the binding row's -40 dBc is met). At 105 C the channel's band 25 now takes code 21, wholly PTAT, about 1.5 times the current of code 16 with the half-PTAT bus, and the tank source's output conductance grows with it at the 0.31 V of VDS that 1.14 V leaves. A longer, wider copy for the varactor taps (XMVD and XMG at 4 um) read 7.98 MHz/V, so the taps are not the path. Seen in the vcobuf bench at slow (signoff sim) and the same in a scratch copy with the longer tap mirror. The stretch row is listed in ``signoff/pending``.

Log line split by a stderr note
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The vco bench failed at fast with "vco_on ran at -4 C, not at the corner's -40 C": ngspice's stdout was fully buffered into the log while its stderr was not, and "Note: Starting dynamic gmin stepping" landed inside the line "Doing analysis at TEMP = -40.000000". ngspice now runs under ``stdbuf -oL``, so every line reaches the log whole and the temperature check stays strict.

Transistor runs 59 to 67 ppm off at -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the tank code by band the loop bench's transistor runs started +59.1 ppm (fast) and +66.7 ppm (cold) off the channel, against 20 ppm, while typ and slow started within -5 ppm. The DC operating points of the tuning deck and the transistor deck agree (vgh, vgl and the tank gate within 0.1 mV at fast), and a longer tank run before the tuning (60 against 30 ns) left the state unchanged. The cause is numerical: the trapezoidal rule at a 5 ps maximum step sets the simulated tank about 1170 ppm under its step-free frequency (3.780837, 3.784183 and 3.785114 GHz at 5, 2.5 and 1 ps in the same tuning point at fast), and the transistor deck cuts 42 % of its steps below 4.9 ps at div's and the modulator's events, so its warping is about 74 ppm smaller (1100 against 1174 ppm by the mean of (w h)^2 / 12 over the steps of each run). A 10 ns run of the transistor deck itself, from the settled tank with ref held, now reads its frequency at vctrl, and the transistor run starts where the tuning table, scaled by that ratio, meets the channel. It costs one short run a corner, counted with the fits. Seen in the loop bench at fast and cold, scratch runs of the tuning point at three maximum steps, and a 14 ns scratch run of the transistor deck at fast.

DTC at the cold and hot corners
-------------------------------
These entries come from the dtc bench at the two new corners, cold (ss, 1.14 V, -40 C, wcs) and hot (ff, 1.14 V, 105 C, bcs), and from the bench's run time. Figures are from signoff sim of the dtc bench on the extracted DTC with ``--samples 0``, unless an entry says otherwise.

Divider nodes with no DC path at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The dtc bench found no operating point at cold, with the bias block enabled or disabled, while the bias block alone converged there (va 0.784 V, core tail 0.384 V). The first deck of the bench (dtc_elements, schematic) was copied to a scratch folder as an operating point alone and bisected with 1 Tohm shunts. Shunts on the DTC's nodes let it converge and shunts on the other nodes did not. Within the DTC the six divider nodes of the binary bits (mid0 to mid5) were enough, and leaving out any one of them failed again. Each divider node meets only MIMs and its keeper, which was an off PMOS with its gate on vdd. At ss and -40 C that keeper leaks about 17 fA with 1.1 V across it (the node sat at 17 mV against the 1 Tohm shunt), so the node's only DC conductance was near 1e-14 S. The solver lost the node, and the NaN first showed at the bias block's npn.

Each keeper's gate is now on div, so the keeper holds its divider node at vdd while div is low and turns off with XMP before the plates fall. The deck converges at cold. On the schematic at slow the binary weights above code 1024 moved by at most 0.05 ps against the old keepers. Note that with div held high the divider nodes still have no DC path, as in the model bench's DTC noise deck (div on vdd), which is expected to find no operating point at cold. Seen in scratch decks (bisection, and the weights in runs keep-old and keep-new) and the hand run dtc-cold1.

Keeper gates' div run beside bp_b0's track
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the layout the keepers' gates meet a metal2 spine that runs between the keepers and the vdd tap strip. It was first fed by a metal3 run at y = 12.8 um from XMP's div riser, which ran 0.3 um from bp_b0's track for 35 um and coupled 4.4 fF between div and bp_b0. At slow the largest step rose from 0.966 ps (previous commit) to 1.092 ps, at the boundary 767 to 768, because the codes ending in 127 had lost 0.3 to 0.6 ps against the segment starts. The spine is now fed from div's own track under the cell row, by a metal4 riser across the plate tracks. div then couples 0.13 fF to bp_b0 and 0.1 fF to each divider node, and it carries about 13 fF more wire, most of it to vss and vdd. The largest step at slow was 0.869 ps with that layout and the codes applied at 2.2 ns.

Code change before the longest trip at cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The bench applied each code 2.2 ns after div's edge. At cold the longest delay is 2.24 ns (2248 ps with the pfd and bbpd blocks), so the next code arrived during the last ramps, and the bench stopped on its own check: the pfd and bbpd blocks added 10.161 ps at code 0 and 10.684 ps at code 2047, because the measured full-scale delay without them had been cut short. The code is now applied at 2.5 ns, as the logic changes it only after fb's edge. This moves the largest step through the code-to-code memory: at slow it is 1.064 ps with 2.5 ns against 0.869 ps with 2.2 ns on the same layout, at codes 1952 and 2016, where the composition takes the binary weights on the line past base 1792. The row dtc_step at slow therefore misses by 0.064 ps, and so does dtc_step_drawn (1.0636 ps in signoff run of signoff/dtc.toml). Note also that the longest delay at cold exceeds the 2.2 ns that the logic's timing assumes.

One attempt was made on the step at slow and not kept. Bit 5 reads heavy against bits 0 to 4 at base 1792 (the step from code 95 to 96 of a segment is 0.97 ps there, against one LSB of 0.31 ps), so XC5p was cut from 1.69 to 1.665 um. The step at 1952 and 2016 fell to 0.908 ps, but the boundary from 767 to 768, where the binary sum gives way to a unit, rose from 0.75 to 1.069 ps, so the largest step stayed at 1.07 ps (drawn DTC at slow, signoff sim of signoff/dtc.toml). Bit 5 and the binary sum pull the two steps opposite ways, and both move by 0.1 to 0.3 ps with the code before, so a trim of one cap cannot bring both under 1.0 ps.

The figures with the final layout and the code at 2.5 ns are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model bandwidth
     - Model phase margin
     - Temperature hold
   * - typ
     - 1.830 to 2.455 MHz
     - 61.3 deg
     - 1.597 to 2.537 MHz
   * - slow
     - 1.613 to 1.950 MHz
     - 62.0 deg
     - 1.663 to 2.249 MHz
   * - fast
     - 2.184 to 2.874 MHz
     - 60.6 deg
     - 1.773 to 2.403 MHz
   * - cold
     - 2.267 to 2.940 MHz
     - 60.3 deg
     - 1.663 to 2.249 MHz
   * - hot
     - 1.719 to 1.988 MHz
     - 59.1 deg
     - 1.752 to 2.384 MHz

A uniform change of the oscillator gain of -1.4 % (band 12 at typ, 105 C) or +1.9 % (band 22 at cold) brings the first operating point to its bound. Seen in the model bench at typ, slow, fast and hot, the scratch model run at cold, and the temperature-hold bench at the five corners (signoff sim, build/pump).

Pump amplifiers at the cold and hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The pump bench meets every row at cold and hot without a change to blocks/cp.spice. At cold the pump gives 211.3 and 212.8 uA up and down at 0.6 V (203.2 uA at 0.35 V), 0.75 % DC mismatch, 0.39 and 0.17 % lone-pulse mismatch at 0.35 and 0.85 V, and the dummy node within 156 mV. At hot it gives 276.0 and 276.6 uA, 0.27 %, 1.18 and 0.45 %, and 214 mV. Seen in the pump bench at cold and hot (signoff sim, build/pump/pfdcp-cold and pfdcp-hot).


Detector load check at cold moved with the bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The CI run of 6971e5a stopped the dtc bench at cold: "the pfd and bbpd blocks change the DTC's range by 0.554 ps" against its 0.5 ps check, where the commit before read 0.05 ps. The decks differ only in the bias block (the tank DAC moved to the PTAT bus and the tap current added), which leaves the DTC's current alone, and three scratch variants of the bias block read 0.52, 0.81 ps and a composition error of 0.725 ps at cold. The check compared single edges of a loaded run with the sweep's delays, taken after other codes, and a code's delay hangs on the code before. The bench now runs the loaded sequence twice, with and without the blocks, in the same order (2047, three times 0, three times 2047), and compares the means of each code's last two periods. Seen in the dtc bench at cold (signoff sim) on this commit, the commit before and the three variants.

Divider chain at the cold corner
--------------------------------
These entries come from the prescaler's reference, cml2cmos and the cml and divider benches at the five corners of the locked limits (typ, slow, fast, cold and hot), with vcobuf driven by the tank's own swing.

Prescaler reference from vdd - VBE taken in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The NOR latch's reference now hangs from vdd - VBE as described in "NOR reference tracking temperature" (XQe, XRe 10.5 kohm, XRr3 4.7 kohm, XRr1 and XRr2 47 kohm). It was held back because the loop bench placed ref at a fixed time, which the loop bench's own work mends; the loop bench was not run here. With the reference the divider bench at cold counts every setting exactly (it stalled before, review finding G3). The cml and divider benches' figures at the five corners are in the table of "cml and divider figures at the five corners" below.

Bench drive twice the tank's swing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The cml and divider benches drove vcobuf with ideal sines of 0.35 and 0.4 V a side (review finding G6). Each bench now tunes the oscillator to both channel ends (3.75 and 3.9375 GHz) with vco::tune, measures every band between them that the tuning left out, and drives vcobuf with the least differential peak swing of those points (divider::tank_swing). The least swing is always in the lowest band of the channels at vctrl 0.475 V: 0.269 V at cold and 0.299 V at slow (band 21), 0.353 V at typ (band 12), 0.408 V at fast and 0.434 V at hot (band 2), so each side now swings 0.13 to 0.22 V. The tuning costs about 90 s of CPU a bench. The weaker clock made the prescaler's divide-by-3 pulse smaller (its positive peak about 0.16 V against 0.27 V negative at slow), which the next entry follows.

cml2cmos lost the divide-by-3 pulse at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the tank's swing and the first converter, pre_clk's high time in divide-by-3 cycles was 124 ps for the prescaler's 211 ps at cold, and at slow pre_clk reached only 0.42 V in those cycles, so it gave no pulse. Node ob falls through two mirrors and rises through one. On an ideal 0.3 V pattern at 4.6 GHz the two edges differed by 44 ps at cold, 64 ps at slow, 14 ps at typ, 3 ps at fast and 6 ps at hot. Five attempts were made, first on that ideal pattern and then on the prescaler's outputs from the cml bench replayed into the converter (scratch decks, one corner at a time):

- XP3 alone from 6 to 4 um: 5.25 um evened the edges at ss within 10 ps but left 14 to 22 ps the other way at typ, fast and hot, and 0.25 um moved the duty cycle at cold by 6 %, so no ratio holds every corner.
- XN3 and XN4 from 1.5 to 8 um, and XP4 up to 2 times XP3: no better than the first cut, since ob's own drive sets most of the delay.
- 15 to 30 kohm from da and db to vss, to keep the mirrors on: the pair's drains fell and every divide-by-3 pulse was lost at cold.
- A mirror-image branch (oa) mixed with ob at the inverters: 56.3 % and a 124 ps pulse at cold, not kept.
- A pair and diodes of twice the width and a tail resistor of half the value, with XP3 at 1.375 times its diode against 1.5 for XP4: kept.

The replays showed the real cause: at ss the pair's drains sat at 0.26 V over a 0.155 V tail, so the pair was in triode and the converter too slow for a pulse of one input period. The kept converter gives 189 ps at cold and 209 to 224 ps at typ, fast and hot, but still no divide-by-3 pulse in the cml bench's prescaler deck at slow (pre_clk peaks under vdd/2 there), and its duty cycle at 4.6 GHz is 55.8 % at cold against 55 %. XP3 was not moved further: replays of the committed prescaler outputs with XP3 at 11.25 um gave 53.0 % at cold but 43.8 % at slow, and the slow corner already counts with the least margin. It draws 1.57 mW at cold, 2.21 mW at typ and 2.72 mW at fast in the cml bench, against 0.95 mW at cold before and 0.88 to 1.63 mW at the crossings, because of the lower tail resistor. Seen in the cml bench at the five corners (cml3-*) and in the divider bench (div-*).

Latch tail judged by regeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The prescaler's least tail (presc_tail) is read at any instant, and its dip falls while the pair is off, when its emitters follow the falling bases (in latch 2 at cold, 0.213 V with 5 to 14 uA in the hold pair). The cml bench now also reads each pair's least tail over every input period while the pair carries at least half the latch's mean current, and there the pair's current and the hold pair's loop gain R I / 2 VT, R being the latch's mean load drop over its mean load current (1.45 to 1.79 kohm in latch 1). The row presc_hold_gain asks for a gain of at least 2, which keeps the regeneration time constant RC / (G - 1) within the load's RC. At cold the conducting tail dips to 0.134 V in latch 1's hold pair with 113 uA and a gain of 4.9. presc_tail stays printed and still misses there (0.134 V against 0.15 V).

Pair junctions against VBE(T) - 0.3 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The cml bench reads the largest forward base-collector voltage of the vcobuf and outbuf pairs over both decks, and VBE of that device at the same instant, which is at the pair's whole current and the corner's temperature. The row cml_pair_junction asks for VBE(T) - 0.3 V less that voltage to be at least 0. vcobuf keeps 0.19 to 0.29 V of margin. outbuf, whose collectors swing 0.6 V, keeps only 0.003 V at hot (Vbc 0.480 V, VBE 0.783 V), 0.024 V at fast and 0.040 V at cold. It meets the row at every corner, but with no room at hot.

Mod switch drop at the clock crest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
XMs's comment said under 0.1 V at the latch current. The cml bench reads the largest drop from eb to et while mod is high: 0.064 V at cold, 0.093 V at typ and slow, 0.097 V at fast and 0.104 V at hot, where the clock crest drives the most current. The comment now gives these figures.

Divider delay pushing
~~~~~~~~~~~~~~~~~~~~~
The divider bench judged division from 3 ns, before the prescaler's switch bias settled at slow (review finding F9). It now drops the first div edge after the supply ramp, which the start-up places, and requires every later period to be whole, with at least two of them a setting. The first div edge fell between 6.1 ns (cold) and 20.0 ns (slow). The bench then runs the chain at P 8 S 0 and 3.85 GHz with the supply of presc, cml2cmos and counter in turn 5 mV up and then down for two div periods each, and reads each block's pushing from the div edge in the second period of each step, its phase taken against the oscillator's period. The model bench runs the same deck at its corner, with the least tank swing of its own tuning points in the channels' bands, and adds the magnitude of the summed pushing to the DTC's as the feedback path's pushing in the supply spur and the supply jitter. The typical set in model/defaults.py takes -0.656 ps/mV from the divider bench at typ. A negative pushing is an earlier div edge for a higher supply. The model bench at typ (``signoff sim signoff/virga.toml model --corner typ --samples 0``) read -0.656 ps/mV for the divider against 0.442 ps/mV for the DTC, and its supply spur of every path then misses at -35.73 dBc against -40 dBc, where the same parameters without the divider give -42.01 dBc. The feedback path sets it (-37.02 dBc alone). The first converter pushes a little more (-0.684 ps/mV summed, cml2cmos -0.396 ps/mV, in a hand run of the same deck at typ), so the miss comes from counting the divider at all, not from the new converter. The divider's run adds 143 s of CPU to the model bench, which took 551 s at typ. Every other row of the model bench is met at typ. The model bench was run at typ only.

cml and divider figures at the five corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The figures come from ``signoff sim crossings/virga.toml cml --corner C --samples 0`` and likewise divider, on the schematic, with the design as committed.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - cold
     - hot
   * - Bands in use
     - 13 to 21
     - 21 to 29
     - 3 to 12
     - 21 to 28
     - 3 to 12
   * - ``f_low_ghz`` (at most 3.75)
     - 3.512
     - 3.341
     - 3.693
     - 3.357
     - 3.690
   * - ``f_high_ghz`` (at least 3.9375)
     - 4.205
     - 4.012
     - 4.401
     - 4.026
     - 4.405
   * - ``overlap_min_mhz`` (at least 1)
     - 10.90
     - 7.19
     - 9.20
     - 9.69
     - 12.13
   * - ``vbc_max_v``
     - 0.454
     - 0.272
     - 0.754
     - 0.563
     - 0.484
   * - ``vbe_on_v``
     - 0.857
     - 0.804
     - 0.904
     - 0.910
     - 0.794
   * - ``vbc_margin_v`` (at least 0.3)
     - 0.404
     - 0.533
     - 0.150, missed
     - 0.347
     - 0.310
   * - ``kvco_min_mhz_per_v`` to ``kvco_max_mhz_per_v``
     - 55.9 to 97.9
     - 59.3 to 94.2
     - 53.2 to 73.7
     - 54.7 to 91.9
     - 48.9 to 87.0
   * - ``power_mw``, greatest over the table
     - 4.43
     - 3.96
     - 4.98
     - 3.24
     - 5.19
   * - ``startup_ns``, band 0
     - 4.2
     - 18.2
     - 2.6
     - 5.3
     - 3.5
   * - ``k_mhz_per_v`` (vcobuf)
     - 3.05
     - 5.58
     - 5.26
     - 5.87
     - 6.99
   * - ``supply_spur_dbc`` (at most -40)
     - -56.3
     - -51.1
     - -51.6
     - -50.6
     - -49.1

   * - tank_swing_v (least, differential peak)
     - 0.353
     - 0.299
     - 0.408
     - 0.269
     - 0.434
   * - presc_tail_least_v (0.15 V)
     - 0.230
     - 0.253
     - 0.223
     - **0.134**
     - 0.246
   * - presc_hold_gain (at least 2)
     - 4.68
     - 3.77
     - 7.17
     - 4.92
     - 3.78
   * - presc_dip_current_ua
     - 149.8
     - 137.2
     - 198.5
     - 112.7
     - 167.0
   * - pair_junction_margin_v (at least 0)
     - 0.043
     - 0.127
     - 0.024
     - 0.040
     - 0.003
   * - outbuf_vbc_max_v, outbuf_vbe_v
     - 0.515, 0.858
     - 0.365, 0.792
     - 0.582, 0.906
     - 0.577, 0.917
     - 0.480, 0.783
   * - presc_pulse3_ps, cml2cmos_pulse3_ps (217.4 ps input)
     - 201, 209
     - 194, **0**
     - 204, 209
     - 207, 189
     - 206, 224
   * - cml.cml2cmos_duty_pct (4.6 GHz in)
     - 52.8
     - 51.8
     - 51.1
     - **55.8**
     - 53.9
   * - cml.cml2cmos_duty_out_pct (3.9375 GHz in)
     - 51.8
     - 51.5
     - 50.9
     - 52.3
     - 52.9
   * - presc_mod_drop_v
     - 0.093
     - 0.093
     - 0.097
     - 0.064
     - 0.104
   * - divide_errors, presc_fmax_ghz
     - 0, 6.0
     - 0, 4.6
     - 0, 8.8
     - 0, 6.0
     - 0, 7.4
   * - divider.cml2cmos_duty_pct (P 15 S 0)
     - 52.9
     - 54.8
     - 51.2
     - **55.7**
     - 53.7
   * - pushing of presc, cml2cmos, counter (ps/mV)
     - -0.045, -0.368, -0.243
     - 0.033, -0.617, -0.324
     - -0.063, -0.209, -0.175
     - -0.052, -0.729, -0.444
     - -0.037, -0.282, -0.192
   * - sum_pushing_ps_per_mv
     - -0.656
     - -0.908
     - -0.447
     - -1.225
     - -0.512
   * - cml2cmos_power_mw (cml bench)
     - 2.21
     - 1.77
     - 2.72
     - 1.57
     - 2.32

The figures in bold miss. The divider counts every setting exactly at every corner, with swallows, where the cml bench's prescaler deck, which holds mod high for consecutive divide-by-3 cycles, loses pre_clk's pulse at slow. The cml bench took 2.3 to 3.4 CPU minutes a corner and the divider bench 6.2 to 9.5, against about 1.8 and 3.7 before, most of the rise being the tank's tuning and the divider's longer runs and pushing deck.

With the design as committed, the vcobuf bench (``signoff sim signoff/virga.toml vcobuf --corner C --samples 0``) reads a supply spur of -57.04, -51.65, -55.71, -56.77 and -54.28 dBc and K of 2.81, 5.23, 3.28, 2.90 and 3.86 MHz/V at typ, slow, fast, cold and hot, which meets both supply spur rows at every corner. The pfdcp bench at typ reads a reference spur of -89.22 dBc.

     - range_ps
     - step_max_ps
     - inl_ps
     - delay0_ps
     - delay_max_ps
     - ramp_margin_v
     - pushing_ps_per_mv
   * - typ
     - 534.33
     - 0.923
     - 0.785
     - 1222.1
     - 1756.2
     - 0.155
     - 0.414
   * - slow
     - 628.79
     - 1.064
     - 0.910
     - 1517.1
     - 2146.0
     - 0.132
     - 0.575
   * - fast
     - 447.74
     - 0.512
     - 0.497
     - 951.4
     - 1399.0
     - 0.158
     - 0.304
   * - cold
     - 596.70
     - 0.739
     - 0.895
     - 1651.5
     - 2248.2
     - 0.212
     - 0.913
   * - hot
     - 443.02
     - 0.541
     - 0.796
     - 931.5
     - 1374.7
     - 0.069
     - 0.307

With six mismatch samples at typ the largest step reads 0.718, 0.553, 0.725, 0.606, 0.815 and 1.229 ps (0.545 to 1.068 ps before), and sample 6 again steps most at the boundary from 767 to 768, so dtc_step_mismatch still misses (signoff sim with ``--samples 6``, run one at a time).

At hot the ramp starts only 0.069 V above the comparator's trip once the plates settle, against the 0.15 V aimed at, because the trip is 0.727 V there. No row holds it, and it was not mended. The pushing at cold (0.913 ps/mV at code 0) is about twice that at slow. At full scale, where no plate falls, it is -0.52 against -0.06 ps/mV, so the ramp current follows the supply at cold: the cascode gate sits at 1.076 V at -40 C, which leaves its PMOS pair 0.06 V.

DTC bench run time
~~~~~~~~~~~~~~~~~~
At typ the bench took 188 s of CPU: dtc_elements 139 s (63 periods), dtc_loaded 24 s, the two pushing runs 19 s and the trip sweep 4 s. In dtc_elements 89 % of the analysis time is device evaluation, over 85,092 Newton iterations and 27,244 time points, 26 % of them rejected. About 40 % of a period's points fall in the reset after div falls (the ramp's precharge, sense's fall on XSN's 20 uA and fb's fall), 27 % around the trip and the code change, and 22 % around div's rise.

Two things were simulated that no figure reads, and both are cut. ngspice stored every node at every point, which took about a tenth of the CPU of a ten-period scratch deck (16.5 against 14.8 s, the delays unchanged), so each deck now saves only the columns it writes. Each run also went on through the reset after its last code, about 10 % of the points of a four-period run, so it now stops as div falls. dtc_elements keeps its delays to the last digit. The four-period runs start with a shorter first step, since ngspice takes it from the run's length, and their delays move by up to 0.16 ps (the pushing figure from 0.420 to 0.417 ps/mV). At typ on the same extracted layout, run 15 minutes apart, the bench took 159 s against 188 s (dtc_elements 116 s, dtc_loaded 23 s, pushing 14 s, trip 4 s). On this shared machine the CPU time of one deck varied by 15 % between identical runs, and later runs of the bench under heavier load read 170 to 243 s over the corners.

Two larger costs were left. The bias block's outputs that the DTC does not use (the pump and oscillator current DACs, the PTAT bus, the CML reference and the preset buffer) took 25 to 37 % of a ten-period scratch deck, and leaving them out moved every delay by 0.3 to 0.4 ps alike. They belong to the bias block, which the bench must simulate as transistors. trtol 1 instead of 0.05 cut 60 % of the CPU but moved the delays by 1.5 to 2.3 ps, unevenly across codes.

Closed-loop bench cost and start
--------------------------------
The loop bench was cut from two ten-cycle transistor runs and a settling run under trtol 1 to one transistor run with a pump-off pre-roll and a settling run under xtrtol 5, with the tank started from its settled swing. The entries below give what failed on the way and the figures before and after.

XSPICE forced trtol to 1 in every loop run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every loop deck holds XSPICE elements (the modulator, the behavioural oscillator), so ngspice lowered trtol to 1 and the transistor runs stepped at 4.15 ps at typ instead of their 5 ps largest step. The decks now set .option xtrtol, and ngspice prints "Override trtol" in place of "Reducing trtol". xtrtol=7, the default trtol, stopped the typ settling run at 183 ns with "Timestep too small" on ref_in, at the start of a falling ref edge, so 5 is used. Over the first 0.4 us of the same settling deck, xtrtol=5 took 5633 time points and 78 s of CPU, and xtrtol=3 took 7353 points and 96 s. The whole typ settling run took 17900 time points a microsecond against 34900 under trtol 1. A largest step of 400 ps in place of 200 ps, tried once on the same typ settling deck, passed the settling test at 2.20 us but stopped at 2.25 us with "Timestep too small" in the bias block's npn13G2, so the step stays at 200 ps (run m4-typ). Seen in the loop bench at typ (runs new-typ2, x5 and x3 under /work/h/loop/runs).

Transistor runs started 186 to 339 ppm off the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
There were two causes. The tuning table was timed 0.5 ns after a kick, before the swing and the varactor gates had settled, and a 100 ns run of the oscillator from that kick still drifted by 7 ppm every 5 ns, because the kick's common-mode step had charged the 6 pF varactor bias nodes (vgh, vgl), whose time constant is about 400 ns. The bench now settles the tank for 30 ns, reads the state at the coil current's peaks (where the forced tank difference under .ic carries the coil current), and starts the tuning points and the transistor run from it, with the varactor gates moved by the difference between the bias's operating point and the settle run's vgh and vgl, and the follower's source moved with vctrl by its gain (0.75 at typ). The near tuning points then held within 0.3 ppm from 3 to 10 ns. Second, with ref held low the first fb edge sets dn, and the disabled pump's switch took 14 mV off vctrl, which relaxed through R1 and C2 over about 22 ns and held the pre-roll 240 ppm slow. vctrl is now held at its start by a bench source of 100 ohm until the pump is enabled. At typ the pre-roll then ran 8.6 ppm slow against 186 ppm before, and the pump-off drift fell from 2.75 to 0.07 ps a cycle. Seen in the loop bench at typ (new-typ2 without the hold, new-typ4 with it).

First fb edges out of the modulator's pattern
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
ref was first placed from the fb edge after the second div edge (18.65 ns at typ), but the first two DTC codes after the modulator's reset are equal, so the next fb edge came 64 ps early and the first placed error read -24.8 ps instead of +40 ps. The first div edge comes from the divider's start-up and the modulator's codes fall into their pattern two cycles later, so ref is now placed from the fb edge after the fourth div edge (34.65 ns at typ), found by stops every 2 ns from 30 ns. A stop at exactly 30 ns stopped the run with "Timestep too small" in outbuf's npn13G2, so the stops fall off the round nanoseconds (30.0037 ns and every 2.0011 ns). Seen in the loop bench at typ (new-typ2, new-typ3).

Pump enabled 30 ns ahead
~~~~~~~~~~~~~~~~~~~~~~~~
The pump is enabled 1 ns after ref's first edge, so that the PFD has been cleared by a ref edge, and the first of the ten compared ref edges is the first at least 30 ns later (the fifth). Over those 30 ns the pump's enable moves fb later by about 15 ps at typ (40.2 ps at ref's first edge, 55.0 ps at the first compared one), so the start in lock is judged at ref's first edge, as before, and the correction over the ten compared cycles against the pre-roll's drift (40.9 ps at typ, vctrl +53.6 mV, C1 +3.75 mV). Seen in the loop bench at typ (new-typ4).

Stale solver note at the first stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every transistor run printed "doAnalyses: Too many iterations without convergence" at its first stop. ngspice keeps the text of a Newton failure outside the transient (here a failed step of the gmin stepping that the operating point needs, after the kit's VBIC has reported NaN in its temperature limiting), and its next report prints that text in place of "pause requested". The transient itself converged: the later stops read "pause requested", and .option noopiter did not change it. The bench accepts the message only when it is the report of the first stop and the operating point used gmin stepping, prints that it was the stale note, and fails on it anywhere else. The settling run shows the same. Seen in the loop bench at typ (new-typ1).

Lock figure measured on a fresh window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling test stopped the run and reported the same two windows that had passed it, so freq_error_ppm could not exceed 2.5 ppm once the loop settled. The test now only decides where the judged window starts: the run goes on for at least 32 reference cycles from the first ref edge after the test passed, and for 16 more at a time, up to 96, while the standard error exceeds 0.5 ppm. freq_error_ppm is the least-squares slope of the behavioural oscillator's phase at the window's ref edges (the phase integrated from v(osc_frequency)), and freq_error_se_ppm its standard error from the fit's residuals. The residuals follow the loop's own ripple and are correlated, so the standard error is a guide, not a bound. phase_error_ps is the largest |fb - ref| over the same window. At typ the test passed at 2.46 us and the window from 2.468 us read -1.69 ppm with a standard error of 0.12 ppm and 11.2 ps, against 1.82 ppm and 16.1 ps from the two windows that ended the test in the run before the change. Seen in the loop bench at typ (new-typ4 and base-typ).

Sign-off at five corners within the budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The CI run of 2ca98d8 took 270 CPU minutes of bench runs at the five corners, samples and faults included, and 44 minutes of wall time (the loop 102 CPU minutes over four corners, 24 to 28 a corner and about 20 minutes of wall time each; the model 40; the dtc bench, its fault and the drawn DTC's configuration 52; the flow 25 and 18 minutes of wall time). The CI run of 7aa9198 had taken 382 CPU minutes at three corners, the loop 186 of them. The cuts are those of the loop bench above, the dtc bench's saved columns and stop, and the pump fault on the pump bench (4.3 CPU minutes at five corners against about 40 on the model bench). The margin is about 10 %, and a machine shared with other simulations charges each process more.

vctrl read against the period before the first compared edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the CI run of 89f551c the loop bench failed at fast: fb moved 50.5 ps toward ref over the ten compared cycles (48.7 to -2.0 ps) and C1's node rose 4.6 mV, but vctrl read 2.5 mV lower at the end than in the period before the first compared edge. That period carried the proportional path's share of a 49 ps error (Icp R1 times the pulse's share of the period), which the correction itself took away, and the last period carried a small opposite pulse. The pump-off twin of the old bench had no such share. vctrl and C1's node are now read against the last period before the pump's enable, when the pump is off, as the twin gave them. Seen in the CI run of 89f551c (loop at fast); the typ, slow and cold runs of that CI run passed the old reading.

Cost and figures before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The old bench was run once at typ on this machine (base-typ) and the new one at typ, slow and fast through signoff sim (sig-typ1, sig-slow2, sig-fast1), with --samples 0. CPU seconds are ngspice's process times. The old bench's CI run had taken 3200 s at typ and 4650 s at fast on a busier machine. The settling run gave 17900 time points a microsecond at typ against 34900, but the new bench still costs 28 to 39 CPU minutes a corner against the aim of 15. The transistor run is at least 150 ns long (fb reaches the modulator's pattern at 35 ns, then 8 ns to place ref, 31 ns of lead and ten cycles), and at its 5 ps step that alone takes 740 to 1000 s. The settling run must reach the settling test (2.5 to 3.4 us) and then the judged window.

=========================  ========  ========  ========  ========
Figure                     typ old   typ new   slow new  fast new
=========================  ========  ========  ========  ========
CPU, tuning (s)            35        96        109       111
CPU, DTC and fits (s)      49        78        63        60
CPU, transistor runs (s)   1246      739       787       998
CPU, settling run (s)      1025      725       974       1112
CPU, whole bench (s)       2390      1671      1978      2342
Settling run points        81247     48668     54785     68160
Start off the channel      186 ppm   -8.6 ppm  -4.0 ppm  +3.9 ppm
Pump-off drift (ps/cycle)  2.75      0.069     0.032     -0.031
Correction (ps)            53.4      40.9      41.5      41.4
Test passed (us)           2.33      2.46      3.10      3.36
freq_error_ppm             1.82      1.69      1.64      1.21
freq_error_se_ppm                    0.12      0.17      0.46
phase_error_ps             16.1      11.2      20.2      16.0
step_error_pct             14.35     13.75     14.0      13.53
power_mw                   12.33     12.32     10.27     14.89
=========================  ========  ========  ========  ========

The old start figure is the CI run's, and the old lock figures come from the two windows that ended the settling test. The new run at fast ran its transistor and settling runs one after the other (LOOP_JOBS=1) and took 39 minutes. With the two runs side by side the new bench took 19 minutes of wall time at typ, 23 at slow and 24 at fast (sig-fast2, 2108 s of CPU, the same figures), against 22 minutes for the old bench at typ.

At cold the new bench settled the tank and measured its tuning (band 22, vctrl 0.6076 V, 119 MHz/V, in 117 s of CPU for vco_tune, loop_tank and loop_tuning) and then stopped in the DTC's gain run with "Transient op failed, timestep too small", the DTC having no operating point there. The transistor and settling runs were not reached. Seen in sig-cold1.

First div edge taken at the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The settling run's divider is a d_osc at f(vctrl) / (2P + S) whose init_phase places its first rising edge at a share of the first count (30 periods). ngspice's d_osc posts a transition that is due within the last quarter of its half period at once, and at the operating point that drops its delay, so a first edge placed within the first eighth of the count is already high at the operating point. A d_osc alone, driven from a constant, starts high with its first edge at 0.124 of its period and low at 0.126. With ref started at 2 ns, the first edge came at 0.158 of the count at typ (1.256 ns) but at 0.121 at cold (0.959 ns), because the DTC's 1.74 ns at code 0 and the bigger refbuf delay move it earlier there. At cold div therefore sat at 1.14 V from the operating point, the DTC's ramp sat discharged at 0.367 V and fb high, as the DTC is with div high, and the first placed div edge made no fb edge. The redesigned DTC only brought the edge under the limit. A probe of the cold settling deck's operating point read div 1.14 V, fb 1.14 V and the ramp 0.367 V before the change, and div 0 V, fb 0 V and the ramp 1.104 V after it.

The bench now starts ref so that the first div edge comes at 0.3 of the first count (2.38 ns; ref starts at 3.42 ns at cold), and the behavioural divider refuses a first edge within the first eighth (tests divider-first-eighth and settle-start-* in tests/loop.test). With div low at the operating point the keepers hold the DTC's divider nodes, and the cold operating point converges without the 1 Tohm shunt of every node, which is taken out. At cold the settling run then pairs every ref edge with its fb edge (fb 0.795 ns behind ref at the first edge), passes the settling test at 2.72 us and gives freq_error_ppm 1.15 (standard error 0.47), phase_error_ps 20.2 and step_error_pct 14.36, with power_mw 11.36, count_errors 0 and a correction of 41.9 ps in the transistor run. The bench took 1960 s of CPU there (tuning 85 s, fits 116 s, transistor run 872 s, settling run 864 s to 2.98 us). Seen in scratch copies of the settling deck of the cold run (build/lc-cold0), a d_osc deck alone, and the loop bench at cold (signoff sim, build/lc-cold1).

Lock figure at slow caught a wander of the locked loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the new start, the slow run passed its settling test at 2.97 us (0.23 and -0.94 ppm), and its judged window from 2.979 to 3.235 us read freq_error_ppm 9.69 (standard error 0.48, so the window did not grow) and phase_error_ps 24.7, against the 5 ppm row. At 3.06 us the four-cycle pattern of fb - ref changed shape (about -15, -19.9, -20.8 and -20.4 ps before, -22.4, -19.8, -20.1 and -24.7 ps after, with the ratios 30, 31, 30, 30), C1's node fell by 0.25 mV over the window and the oscillator ran about 10 ppm slow, which is 2.5 ps of phase over 32 cycles. The same 32-cycle wander of several ppm is seen at typ and sets when the settling test passes. The run is deterministic, so it repeats; the CI run of 97e3556 met the row at slow with the old start, whose window fell elsewhere. The lock row is open again at slow (signoff/pending). The cause of the pattern's change (the DTC's delay moves by a few picoseconds with where ref falls against fb, seen at typ as 1276 to 1283 ps at code 0 over the run) is not found. There step_error_pct read 13.36, power_mw 12.78 and the correction 35.3 ps. Seen in the loop bench at slow (signoff sim, build/lc-slow1).

The same settling deck with a 100 ps largest step in place of 200 ps passed its test at 3.17 us and read freq_error_ppm 1.52 (standard error 0.06), phase_error_ps 21.2 and step_error_pct 13.47, in 782 s of CPU to 3.43 us (228 s a microsecond against 232). Its oscillator phase held within 1.4 ppm over every 32-cycle window from 2.9 to 3.4 us, where the 200 ps run ran 3.9 and 8.6 ppm slow from 3.16 us. So the excursion, and with it the lock figure at slow, follows the solver's step pattern by about 8 ppm, as the loop's path through acquisition did in the solver-options check. Seen in a scratch run of the lc-slow1 settling deck through loop::settle (runs/settle/m100-slow).

The whole bench was then run with the settling run's largest step at 100 ps at the four corners. typ, slow and fast passed: freq_error_ppm 0.82, 1.52 and 1.32, phase_error_ps 13.5, 21.2 and 18.5, step_error_pct 14.96, 13.47 and 12.79, in 1502, 1568 and 1527 s of CPU, less than at 200 ps because the settling test passed sooner. At cold the settling run stopped at 0.496 us with "Timestep too small" (trouble with node ref_in, 0.54 ns after a falling ref edge), so the step stays at 200 ps, every corner gives its figures, and the lock row at slow stays open. Seen in the loop bench at each corner (signoff sim, build/w-loop-typ, -slow, -fast and -cold).

Loop bench's CPU against the budget, routes measured
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The aim was at most 22 CPU minutes a corner (review finding M8). On this machine, with the new start, the bench took 1758 s at typ (tuning 67 s, fits 101 s, transistor run 610 s, settling run 940 s to 3.82 us) and 1960 s at cold (85, 116, 872 and 864 s), 1575 s at slow and 1634 s at fast. Two parts set the cost. The transistor run is bound by its 5 ps largest step (30527 points for 151 ns at typ), and its length is set by the divider's start (the fb period after the fourth div edge is the first in the modulator's pattern: 7.934, 8.066, then 8.001 ns at typ and cold) and by review finding G2's 30 ns lead and ten compared cycles. The settling run costs 230 to 250 CPU seconds a microsecond and runs until its test passes, which happened at 3.10 us with the old start, 3.55 us with the new one and 2.02 us with xtrtol 7 on the same typ deck, so the bench's CPU at one corner moves by about a quarter from run to run. Once in lock the 32-cycle frequency of the oscillator's own phase wanders by about 4 ppm, and the test's fb - ref slope also carries the modulator's period-4 pattern: over the locked part of the typ run it averages +1.0, -3.1, -2.0 and +2.4 ppm by the window's alignment, and the checks every eight cycles keep one alignment. At cold, 1072 s of transistor run, tuning and fits leave 248 s for a 22-minute corner, about 1 us of settling run, so no route below reaches the aim there, and none was taken.

Each route was measured on the typ settling deck (build/lc-typ0 or lc-typ1), a scratch copy run by ngspice alone or through loop::settle (runs under /work/h/loopcold/runs):

* The bench's glue (the kit inverters on p and s, which only the behavioural divider reads, and the buffer on bbpd_q): 72.1 against 71.9 s over the first 0.25 us, and fb - ref moved by up to 12.5 ps. No saving.
* A largest step of 300 or 400 ps: 74.7 and 72.3 against 75.8 s over 0.25 us (-1.4 and -4.6 %), and 400 ps had stopped a whole run with "Timestep too small" before. Not taken.
* xtrtol 7 in the settling run: 11 % fewer time points a microsecond (29208 against 32837 to 2.28 us), freq_error_ppm 0.96 (standard error 0.11), phase_error_ps 18.8 and step_error_pct 11.82 against 0.54 (0.33), 16.2 and 12.92, but fb - ref moved by up to 29.3 ps in the acquisition (cycle 51), 13.2 ps at the first edge and 10.6 ps after cycle 200, more than the 17.3 ps of the solver-options check. Not taken.
* C1 started 40 mV under vctrl: the overshoot fell from -126 to -69 ps, but the tail at 1.03 us only from 15.9 to 11.6 ps off its final value, about 0.16 us sooner, and the model would need the same start. Not taken.
* A start nearer lock: step_error_pct's largest difference is 108.8 ps at cycle 2 of an 825 ps step, where the run falls about 60 ps a cycle faster than the model for two cycles. The modulator's first codes after reset would do that (the RTL gives zero as the second code, and model.spur's mirror gives the pattern's code), which was not checked further. A fixed difference of that size would take a step under about 600 ps past the 20 % row. The model's plant puts the test's pass at 2.38, 2.06, 1.87 and 1.74 us for starts of 815, 200, 100 and 50 ps. Not taken.
* A shorter judged window: its standard error is 0.27 to 0.47 ppm over 32 cycles, so 16 cycles would exceed 0.5 ppm and the window would grow back to 32. No saving.
* The DTC's filter node does not drift (0.50475 to 0.50478 V over 1.6 us), so the settling tail is the loop's own.
* The bbpd left out of the settling run, whose output no figure reads there: 589 s to 3.11 us, 189 CPU seconds a microsecond against 246 (-23 %), freq_error_ppm 0.38 (standard error 0.09), phase_error_ps 11.7 and step_error_pct 14.42. It is a block of the IP on ref and fb, and leaving it out moved the locked fb - ref by 1.8 ps (mean -8.4 against -10.2 ps) and phase_error_ps by 4.5 ps, so it was not taken.
* fcount left out of the transistor deck (its output is gated off in the loop runs): the 10 ns dry run found no operating point without it ("Timestep too small" at the tank's npn), so its share was not measured.

The open item ci-cpu-budget keeps these figures. What would reach the aim lies outside this bench's own choices: fewer devices a time point (the DTC's thermometer decode in the logic, or the bbpd left out of the settling run with the owner's consent) and a settling test that does not wait on the locked loop's wander.

Loop bandwidth at the edges of the bands' shares
------------------------------------------------
These entries come from the model and temperature-hold benches (``signoff sim signoff/virga.toml BENCH --corner C``, schematic tuning) and from scratch runs of ``vco::measure`` with a long settle (one band at a time, 400 ns a point).

Channels at the top of a band's share missed by both benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Band search keeps a band up to half a final count (0.5 MHz at W = 256) beyond the midpoint of its own and its neighbour's frequencies at the search point, so the channel there locks about 12.5 MHz, or 0.15 V, from 0.60 V. The model bench read seven channels, N.f 30.0 to 31.5 in quarters, none of them at such an edge, and the temperature-hold bench held only 3.75 and 3.9375 GHz. With the two-tap varactor bias the gain fell from about 90 MHz/V on its plateau to 64 MHz/V at 0.75 V at slow. The model bench, with the edges of every band's share added, read a least bandwidth of 1.41 MHz at the top of band 24's share (3.83165 GHz, vctrl 0.747 V, K 66.8 MHz/V, code 15) against 1.5 MHz, and every top edge from band 21 to 28 lay between 1.41 and 1.49 MHz. The hold from -40 to 105 C moves such a point a further 4 to 6 MHz. Seen in the model bench at slow (signoff sim of the benches' change with the two-tap oscillator).

Tuning points read before the varactor gates settle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Each varactor gate sits on its tap through 10 kohm and about 1 pF, and the swing lowers its mean by about 13 mV when a point starts, which leaks back with a time constant near 10 ns. A point read 0.5 ns after the kick, as both benches did, lay up to 0.6 MHz from its frequency after 400 ns (band 23 at ss 1.14 V: -0.33, -0.02 and -0.19 MHz at 0.35, 0.60 and 0.85 V at 105 C, +0.61 and +0.29 MHz at 0.60 and 0.85 V at -40 C). Read 12 ns after the kick it lies within 0.16 MHz. Every tuning point of the model and temperature-hold benches is now read 12 ns after the kick. A point then costs about 9 s of CPU against 2 s, and a 20 ns settle (within 0.07 MHz) about 11 s. Starting the gates above their taps by the lift that the point before needed, so as to skip the settle, left offsets of up to 9 mV in band 23 and errors of up to 0.9 MHz, and was not kept. Seen in scratch runs of vco::measure at slow and cold (bands 22 and 23, runs/w21).

Three varactor taps
~~~~~~~~~~~~~~~~~~~
With two taps 0.2 V apart the plateau of the settled gain was about 0.3 V wide, and it moves down by about 0.1 V in vctrl from -40 to 105 C, so the hot curves fell to 46 MHz/V at 0.84 V and the cold ones to 42 MHz/V at 0.39 V (ss 1.14 V, band 25). Moving the plateau with temperature cannot help by itself, because the held lock point's place on the varactor's curve is set by the tank's whole drift at a fixed varactor bias. Each varactor is now split into three parts on taps 0.2 V apart (30, 20 and 30 um, with coupling caps of 1.04, 0.69 and 1.04 pF and gate resistors of 8.7, 13 and 8.7 kohm, so each gate keeps a time constant near 10 ns), and the fixed cap is 2.45 pF. The top tap reaches 0.92 V at ss 1.14 V -40 C, which leaves the tap source 0.22 V. The settled gain then lies within about 65 to 120 MHz/V over 0.35 to 0.85 V at the twelve crossings of tt, ss and ff with 1.14 and 1.26 V and -40 and 105 C. The temperature-hold bench read, for the edges of every band's share and the range's ends with the band chosen at the same temperature, 1.77 to 2.27 MHz at ss 1.14 V, 1.82 to 2.32 MHz at ss 1.26 V, 1.90 to 2.50 MHz at ff 1.26 V, 1.91 to 2.50 MHz at ff 1.14 V and 1.81 to 2.49 MHz at tt over both supplies, and for the same points held across -40 to 105 C 1.70 to 2.32, 1.80 to 2.35, 1.90 to 2.50, 1.91 to 2.50 and 1.76 to 2.49 MHz, with vctrl 0.445 to 0.784 V and phase margins of at least 60 deg. The oscillator's supply pushing at slow rose from 8.1 to 10.7 MHz/V (vcobuf bench), so its supply spur reads -45.4 dBc against the row's -40 dBc and the stretch row's -50 dBc; its cause was not traced. With this oscillator the loop bench at slow read freq_error_ppm 1.41, phase_error_ps 22.1, model_agreement 12.89 % and power 12.78 mW, so the lock row at slow (9.69 ppm with two taps) is met and left the open items; the wander of the locked loop behind the 9.69 ppm was not traced further. Seen in the temperature-hold bench at the five corners, the vcobuf and loop benches at slow (signoff sim of the benches' change with this oscillator).

Sign-off run stopped by two benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the CI run of 1910496 the temperature-hold bench at typ, which covers tt at 1.14 and 1.26 V, passed its 45-minute limit while other runs shared the machine (it took 34.5 CPU minutes in a signoff sim alone), so its limit is now 90 minutes; that was not rerun. In the same run the pump bench at cold stopped: its secant search for the locked phase read -0.360, +0.493 and +0.400 fC a cycle at fb delays of 1102.11, 1103.19 and 1102.57 ps, so the charge did not rise steadily with the delay, and the search ended 2.67 ps from the locked phase against its 2 ps bound. Seen in the CI run of 1910496 (pfdcp and temphold logs).

The cause was the solver's step, not the circuit. Rerun by hand from that run's decks at cold, the 40 ps largest step gave the same -0.359, +0.401 and +0.493 fC a cycle at 1102.11, 1102.57 and 1103.19 ps; a 5 ps step gave -0.613, -0.496 and -0.338 fC there and +0.371 fC at 1106.0 ps, and a 2 ps step -0.608, -0.335 and +0.377 fC at 1102.11, 1103.19 and 1106.0 ps. At 5 ps the slope is 0.25 fC per ps, near Icp, and steady within 1 %. At 40 ps the step noise was about 0.4 fC a cycle, 2 ps of phase. The phase runs now take a 5 ps largest step, about 18 CPU seconds a run against 5. The pump bench at cold then met its search in three runs (0.011 fC a cycle at 1104.56 ps), static phase -5.38 ps, pump 203.2 to 214.5 uA, 87 CPU seconds (pfdcp bench, cold, schematic, signoff sim). In the CI run of 5a0176b the search ended within its tolerance in two or three runs at all five corners and the six typ samples (pfdcp 16.2 CPU minutes in all), and the temperature-hold bench at typ took 35.3 CPU minutes and 40.7 minutes of wall time against its 90-minute limit.

Crossing cases on the three-tap oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The three open crossing cases were run again on the circuits of 5a0176b (signoff sim of crossings/virga.toml, one bench at one corner). At slow_bcs the tank's collector junction reaches 0.421 V forward against the plan's 0.4 V (0.439 V with two taps), the margin row met by 0.464 V. At cold the cml bench reads presc's least tail 0.115 V against 0.15 V (0.134 V before the tank code by band and the three taps) with presc_hold_gain 5.28 against 2, and cml2cmos's duty cycle 57.3 % against 45 to 55 % (55.8 % before), its output through the kit's buffer 52.7 %. The two cml figures moved the wrong way with the tank's swing at cold; no attempt was made on them here, and each stays an open item. fast_wcs and the divider, bbpd and fcount benches were not run on these circuits.

