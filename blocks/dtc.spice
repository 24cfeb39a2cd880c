* Digital-to-time converter

.subckt dtc div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias fb vdd vss

* bias mirror, 20 uA a finger of 1.4 um
* The reference is eight fingers, so the ramp is a 1:1.75 copy of ibias. The noise of the
* bias output and of XMB reaches the ramp with an eighth of the power of the earlier 1:14
* copy of 20 uA, which took the DTC's jitter at slow from 4.1 to 2.5 ps rms.
* XMS's gate stays on ibias, which XMB holds within a fraction of a ns. On a filtered copy of
* ibias the tail's swing after each trip, whose length follows the code, moved the next
* period's ramp current, so each delay depended on the code before it.
* l=0.35u keeps the gate node fast, so the delay does not depend on how long div stays
* low (checked from 3 to 5 ns).
XMB ibias ibias vss vss sg13_lv_nmos w=11.2u l=0.35u ng=8 ad=1.904p as=2.142p pd=16.64u ps=17.83u  $ takes the 160 uA of ibias_dtc
XMS tail ibias vss vss sg13_lv_nmos w=19.6u l=0.35u ng=14 ad=3.57p as=3.33p pd=31.2u ps=29.12u  $ 264 uA ramp current at typ, fourteen fingers like XMB's

* cascode gate
* XMT's gate sits two diode drops over vss instead of at vdd, so the tail under it, and with
* it the ramp current, no longer follows the supply. The drops run at low current density,
* where they stay near 0.9 V (0.94 V at slow).
XMC share ibias vss vss sg13_lv_nmos w=1.4u l=2u ng=1 ad=0.476p as=0.476p pd=4.16u ps=4.16u  $ 6 to 9 uA share of ibias; l=2u, since its drain follows vdd
XPD share share vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ad=1.275p as=1.7p pd=11.02u ps=13.36u  $ wide, so XPS still saturates with 0.2 V across it at slow
XPS cascode share vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ad=1.275p as=1.7p pd=11.02u ps=13.36u  $ repeats XPD
XMV cascode cascode stack vss sg13_lv_nmos w=1u l=0.35u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 0.45 V a drop at this density
XMW stack stack vss vss sg13_lv_nmos w=1u l=0.35u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ repeats XMV
XMF vss cascode vss vss sg13_lv_nmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u  $ 0.75 pF holds the gate within 4 mV as the ramp falls

* ramp current and its steering
* The current never stops: it flows through the precharge device while div is low and
* through XMD once the edge has left, so the mirror gate sees no kick when a ramp starts.
XMT ramp cascode tail vss sg13_lv_nmos w=12u l=0.35u ng=4 ad=2.04p as=3.06p pd=13.36u ps=20.04u  $ wide, so the tail stays 0.30 to 0.33 V under a 0.9 V gate
XMD vdd sense tail vss sg13_lv_nmos w=6u l=0.35u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u  $ takes the current after the edge; its gate rises to vdd, far above XMT's
XMP ramp div vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u  $ holds ramp about 30 mV below vdd at 264 uA

* comparator and output buffer
* The PMOS trips a fixed voltage below vdd, where the ramp starts, but the delay still moves
* with the supply. Each plate takes vdd times its capacitance off the ramp, so the step and
* the range scale with vdd. This gives 0.3 to 0.6 ps/mV at code 0 over the corners and
* almost nothing at full scale, where no plate falls.
* The PMOS's load is a constant current from the mirror, whose gate is filtered so that the
* swing of sense does not reach the ramp current.
XSP sense ramp vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
XSN sense sbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 20 uA load, tripped by the ramp at 0.63 to 0.76 V
XRS ibias vdd sbias vss sg13_lv_nmos w=1u l=7u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 53 kohm in triode at typ, 37 to 100 kohm over corners and supply
XCS sbias vss cap_cmim w=20u l=20u  $ 600 fF, 20 to 60 ns with XRS
xinv1 senseb sense vdd vss sg13g2_inv_1
xinv2 fb senseb vdd vss sg13g2_inv_2

* bottom-plate drivers
* While div is low every plate of a code-0 element sits at vdd. Shortly after div rises all
* plates fall, which takes vdd times C_off off the ramp node, so the ramp crosses the
* comparator with the same slope at every code. With div high the plates stay low, so a
* code change cannot reach the ramp node.
xdel divd div vdd vss sg13g2_buf_4  $ plates fall after XMP is off
xbg1 bp_g1 divd code10 code9 code8 vdd vss sg13g2_nor4_2
xbg2 bp_g2 divd code10 code9 vdd vss sg13g2_nor3_2
xbg3 bp_g3 code9 code8 code10 vdd divd vdd vss sg13g2_a221oi_1
xbg4 bp_g4 divd code10 vdd vss sg13g2_nor2_2
xbg5 bp_g5 code10 code9 code10 code8 divd vdd vss sg13g2_a221oi_1
xbg6 bp_g6 code10 code9 divd vdd vss sg13g2_a21oi_2
xand7 all7b code10 code9 code8 vdd vss sg13g2_nand3_1
xbg7 bp_g7 divd all7b vdd vss sg13g2_nor2b_2
xbu7 bp_u7 divd code7 vdd vss sg13g2_nor2_1
xbb6 bp_b6 divd code6 vdd vss sg13g2_nor2_1
xbb5 bp_b5 divd code5 vdd vss sg13g2_nor2_1
xbb4 bp_b4 divd code4 vdd vss sg13g2_nor2_1
xbb3 bp_b3 divd code3 vdd vss sg13g2_nor2_1
xbb2 bp_b2 divd code2 vdd vss sg13g2_nor2_1
xbb1 bp_b1 divd code1 vdd vss sg13g2_nor2_1
xbb0 bp_b0 divd code0 vdd vss sg13g2_nor2_1

* thermometer units of 7 fF, 128 LSB each
* code10 to code8 switch seven groups of two units as a thermometer, code7 one unit, so an
* MSB step never swaps more than three units. Every unit is 2.11 um, the kit generator's
* 10 nm grid, so the 0.2 to 0.4 % trim of groups 3, 5 and 7 is gone.
XCg1a ramp bp_g1 cap_cmim w=2.11u l=2.11u
XCg1b ramp bp_g1 cap_cmim w=2.11u l=2.11u
XCg2a ramp bp_g2 cap_cmim w=2.11u l=2.11u
XCg2b ramp bp_g2 cap_cmim w=2.11u l=2.11u
XCg3a ramp bp_g3 cap_cmim w=2.11u l=2.11u
XCg3b ramp bp_g3 cap_cmim w=2.11u l=2.11u
XCg4a ramp bp_g4 cap_cmim w=2.11u l=2.11u
XCg4b ramp bp_g4 cap_cmim w=2.11u l=2.11u
XCg5a ramp bp_g5 cap_cmim w=2.11u l=2.11u
XCg5b ramp bp_g5 cap_cmim w=2.11u l=2.11u
XCg6a ramp bp_g6 cap_cmim w=2.11u l=2.11u
XCg6b ramp bp_g6 cap_cmim w=2.11u l=2.11u
XCg7a ramp bp_g7 cap_cmim w=2.11u l=2.11u
XCg7b ramp bp_g7 cap_cmim w=2.11u l=2.11u
XCu7 ramp bp_u7 cap_cmim w=2.11u l=2.11u

* binary bits
* Below 64 LSB the coupling is smaller than the smallest cap_cmim, so each bit couples
* through a capacitive divider. The sizes were trimmed on the extracted layout at typ, whose
* strays add to each divider; without them this netlist's bits are light and its largest
* step is about 2 ps, so the netlist serves as the layout's LVS reference.
* Sizes are on the layout's 5 nm grid, and no MIM is under 1.15 um, the least square with
* the kit's minimum area of 1.3 um2.
XC6 ramp bp_b6 cap_cmim w=1.455u l=1.455u  $ 64 LSB
XC5s ramp mid5 cap_cmim w=1.475u l=1.475u  $ 32 LSB, two in series
XC5p mid5 bp_b5 cap_cmim w=1.69u l=1.69u
XC4s ramp mid4 cap_cmim w=1.275u l=1.275u  $ 16 LSB
XC4p mid4 bp_b4 cap_cmim w=1.275u l=1.275u
XC4g mid4 vss cap_cmim w=1.245u l=1.245u
XC3s ramp mid3 cap_cmim w=1.15u l=1.15u  $ 8 LSB
XC3p mid3 bp_b3 cap_cmim w=1.15u l=1.15u
XC3g mid3 vss cap_cmim w=2.32u l=2.32u
XC2s ramp mid2 cap_cmim w=1.15u l=1.15u  $ 4 LSB
XC2p mid2 bp_b2 cap_cmim w=1.15u l=1.15u
XC2g mid2 vss cap_cmim w=4.05u l=4.05u
XC1s ramp mid1 cap_cmim w=1.15u l=1.15u  $ 2 LSB
XC1p mid1 bp_b1 cap_cmim w=1.15u l=1.15u
XC1g mid1 vss cap_cmim w=6.09u l=6.09u
XC0s ramp mid0 cap_cmim w=1.15u l=1.15u  $ 1 LSB by design, about 2.3 LSB on the layout with its strays
XC0p mid0 bp_b0 cap_cmim w=1.15u l=1.15u
XC0g mid0 vss cap_cmim w=10u l=10u

* divider keepers
* Each PMOS holds its divider node at vdd while div is low and is off before the plates fall,
* as XMP is. With the gate on vdd an off keeper was the node's only DC path, and at ss and
* -40 C its leakage (about 20 fA) left the deck with no operating point. Note that with div
* held high the divider nodes still have no DC path.
XK5 mid5 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK4 mid4 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK3 mid3 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK2 mid2 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK1 mid1 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK0 mid0 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* fixed load
* Keeps the plate step at code 0 to about 0.2 V, so that when the last plate has settled
* the ramp is still about 0.15 V above the comparator's trip (0.143 V at slow on the
* extracted layout, short of the 0.15 V aimed at, and 0.164 V at typ and fast). The ramp
* keeps falling while the plates do, by up to 0.1 V at slow.
* The array's 21 dummy units, top plate to the ramp and bottom plate to vss, carry 174 fF
* of it, and XCF the rest.
XCF ramp vss cap_cmim w=14.86u l=14.86u  $ 342 fF, 516 fF with the dummies
XCD1 ramp vss cap_cmim w=2.11u l=2.11u
XCD2 ramp vss cap_cmim w=2.11u l=2.11u
XCD3 ramp vss cap_cmim w=2.11u l=2.11u
XCD4 ramp vss cap_cmim w=2.11u l=2.11u
XCD5 ramp vss cap_cmim w=2.11u l=2.11u
XCD6 ramp vss cap_cmim w=2.11u l=2.11u
XCD7 ramp vss cap_cmim w=2.11u l=2.11u
XCD8 ramp vss cap_cmim w=2.11u l=2.11u
XCD9 ramp vss cap_cmim w=2.11u l=2.11u
XCD10 ramp vss cap_cmim w=2.11u l=2.11u
XCD11 ramp vss cap_cmim w=2.11u l=2.11u
XCD12 ramp vss cap_cmim w=2.11u l=2.11u
XCD13 ramp vss cap_cmim w=2.11u l=2.11u
XCD14 ramp vss cap_cmim w=2.11u l=2.11u
XCD15 ramp vss cap_cmim w=2.11u l=2.11u
XCD16 ramp vss cap_cmim w=2.11u l=2.11u
XCD17 ramp vss cap_cmim w=2.11u l=2.11u
XCD18 ramp vss cap_cmim w=2.11u l=2.11u
XCD19 ramp vss cap_cmim w=2.11u l=2.11u
XCD20 ramp vss cap_cmim w=2.11u l=2.11u
XCD21 ramp vss cap_cmim w=2.11u l=2.11u
.ends dtc
