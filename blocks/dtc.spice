* Digital-to-time converter

.subckt dtc div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias fb vdd vss

* ramp source
* The ramp integrates its current's noise over the whole ramp, so the source is a long
* device at a high overdrive whose gate sits behind a low-pass filter: the noise of the bias
* block and of the diode XMB stops at the filter, and what is left is XMS's own noise and the
* filter's kT/C. XMS's drain swings little, so its kicks into the filter node are small.
XMB ibias ibias vss vss sg13_lv_nmos w=24u l=2u ng=8  $ takes the 160 uA of ibias_dtc
XRF ibias vss mirror vdd sg13_lv_pmos w=1u l=4u ng=1  $ filter resistance, a PMOS in triode with its gate on vss
XCM vss mirror vss vss sg13_lv_nmos w=20u l=20u ng=1  $ about 5 pF, so kT/C stays near 30 uV
XMS tail mirror vss vss sg13_lv_nmos w=60u l=2u ng=20  $ 400 uA ramp current, 2.5 times ibias from the same fingers

* cascode gate
XMC share ibias vss vss sg13_lv_nmos w=12u l=2u ng=4  $ a fourth of ibias into the gate's stack
XPD share share vdd vdd sg13_lv_pmos w=10u l=1u ng=4
XPS cascode share vdd vdd sg13_lv_pmos w=10u l=1u ng=4  $ repeats XPD
XMV cascode cascode stack vss sg13_lv_nmos w=6u l=1u ng=2
XMW stack stack vss vss sg13_lv_nmos w=6u l=1u ng=2
XMF vss cascode vss vss sg13_lv_nmos w=8u l=8u ng=1  $ 0.75 pF holds the gate as the ramp falls

* ramp current and its steering
* The current never stops: it flows through the precharge device while div is low and
* through XMD once the edge has left, so the filter node sees no kick when a ramp starts.
XMT ramp cascode tail vss sg13_lv_nmos w=24u l=0.35u ng=8  $ wide, so the tail stays under the trip
XMD vdd sense tail vss sg13_lv_nmos w=12u l=0.35u ng=4  $ takes the current after the edge
XMP ramp div vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6  $ holds ramp about 30 mV below vdd at 400 uA

* comparator and output buffer
* The load is a resistance, an NMOS in triode with its gate on vdd, not a current source:
* a biased load's gate took the swing of sense through its gate-drain capacitance and held
* it for several periods, so each delay hung on the codes before it.
XSP sense ramp vdd vdd sg13_lv_pmos w=48u l=0.2u ng=12  $ wide for gm, so its noise over the ramp's slope is small
XSN sense vdd vss vss sg13_lv_nmos w=4u l=1u ng=2
xinv1 senseb sense vdd vss sg13g2_inv_1
xinv2 fb senseb vdd vss sg13g2_inv_2

* bottom-plate drivers
* While div is low every plate of a code-0 element sits at vdd. Shortly after div rises all
* plates fall, which takes vdd times C_off off the ramp node, so the ramp crosses the
* comparator with the same slope at every code. With div high the plates stay low, so a
* code change cannot reach the ramp node.
xdel divd div vdd vss sg13g2_buf_4  $ plates fall after XMP is off

* thermometer decode of code10 to code7
* Unit k is switched in when code10 to code7 reach k. The decode is static between
* edges, so only the drivers below set when a plate falls.
xt1 t1 code10 code9 code8 code7 vdd vss sg13g2_or4_1
xt2 t2 code10 code9 code8 vdd vss sg13g2_or3_1
xcd c87 code8 code7 vdd vss sg13g2_and2_1
xt3 t3 code10 code9 c87 vdd vss sg13g2_or3_1
xt4 t4 code10 code9 vdd vss sg13g2_or2_1
xco o87 code8 code7 vdd vss sg13g2_or2_1
xt5 t5 code9 o87 code10 vdd vss sg13g2_a21o_1
xt6 t6 code9 code8 code10 vdd vss sg13g2_a21o_1
xbcd a987 code9 code8 code7 vdd vss sg13g2_and3_1
xt7 t7 code10 a987 vdd vss sg13g2_or2_1
xobc o987 code9 code8 code7 vdd vss sg13g2_or3_1
xt9 t9 code10 o987 vdd vss sg13g2_and2_1
xob o98 code9 code8 vdd vss sg13g2_or2_1
xt10 t10 code10 o98 vdd vss sg13g2_and2_1
xobd o9c87 code9 c87 vdd vss sg13g2_or2_1
xt11 t11 code10 o9c87 vdd vss sg13g2_and2_1
xt12 t12 code10 code9 vdd vss sg13g2_and2_1
xt13 t13 code10 code9 o87 vdd vss sg13g2_and3_1
xt14 t14 code10 code9 code8 vdd vss sg13g2_and3_1
xt15 t15 code10 code9 code8 code7 vdd vss sg13g2_and4_1

* unit drivers, one cell each
* Unit 8 takes code10 itself as its decode.
xbu1 bp_u1 divd t1 vdd vss sg13g2_nor2_1
xbu2 bp_u2 divd t2 vdd vss sg13g2_nor2_1
xbu3 bp_u3 divd t3 vdd vss sg13g2_nor2_1
xbu4 bp_u4 divd t4 vdd vss sg13g2_nor2_1
xbu5 bp_u5 divd t5 vdd vss sg13g2_nor2_1
xbu6 bp_u6 divd t6 vdd vss sg13g2_nor2_1
xbu7 bp_u7 divd t7 vdd vss sg13g2_nor2_1
xbu8 bp_u8 divd code10 vdd vss sg13g2_nor2_1
xbu9 bp_u9 divd t9 vdd vss sg13g2_nor2_1
xbu10 bp_u10 divd t10 vdd vss sg13g2_nor2_1
xbu11 bp_u11 divd t11 vdd vss sg13g2_nor2_1
xbu12 bp_u12 divd t12 vdd vss sg13g2_nor2_1
xbu13 bp_u13 divd t13 vdd vss sg13g2_nor2_1
xbu14 bp_u14 divd t14 vdd vss sg13g2_nor2_1
xbu15 bp_u15 divd t15 vdd vss sg13g2_nor2_1

* binary drivers
xbb6 bp_b6 divd code6 vdd vss sg13g2_nor2_1
xbb5 bp_b5 divd code5 vdd vss sg13g2_nor2_1
xbb4 bp_b4 divd code4 vdd vss sg13g2_nor2_1
xbb3 bp_b3 divd code3 vdd vss sg13g2_nor2_1
xbb2 bp_b2 divd code2 vdd vss sg13g2_nor2_1
xbb1 bp_b1 divd code1 vdd vss sg13g2_nor2_1
xbb0 bp_b0 divd code0 vdd vss sg13g2_nor2_1

* thermometer units of 128 LSB
* Each unit is two halves of 64 LSB, drawn point-symmetric about the array's centre. Every
* half is 1.68 um on the kit generator's grid.
XCu1a ramp bp_u1 cap_cmim w=1.68u l=1.68u
XCu1b ramp bp_u1 cap_cmim w=1.68u l=1.68u
XCu2a ramp bp_u2 cap_cmim w=1.68u l=1.68u
XCu2b ramp bp_u2 cap_cmim w=1.68u l=1.68u
XCu3a ramp bp_u3 cap_cmim w=1.68u l=1.68u
XCu3b ramp bp_u3 cap_cmim w=1.68u l=1.68u
XCu4a ramp bp_u4 cap_cmim w=1.68u l=1.68u
XCu4b ramp bp_u4 cap_cmim w=1.68u l=1.68u
XCu5a ramp bp_u5 cap_cmim w=1.68u l=1.68u
XCu5b ramp bp_u5 cap_cmim w=1.68u l=1.68u
XCu6a ramp bp_u6 cap_cmim w=1.68u l=1.68u
XCu6b ramp bp_u6 cap_cmim w=1.68u l=1.68u
XCu7a ramp bp_u7 cap_cmim w=1.68u l=1.68u
XCu7b ramp bp_u7 cap_cmim w=1.68u l=1.68u
XCu8a ramp bp_u8 cap_cmim w=1.68u l=1.68u
XCu8b ramp bp_u8 cap_cmim w=1.68u l=1.68u
XCu9a ramp bp_u9 cap_cmim w=1.68u l=1.68u
XCu9b ramp bp_u9 cap_cmim w=1.68u l=1.68u
XCu10a ramp bp_u10 cap_cmim w=1.68u l=1.68u
XCu10b ramp bp_u10 cap_cmim w=1.68u l=1.68u
XCu11a ramp bp_u11 cap_cmim w=1.68u l=1.68u
XCu11b ramp bp_u11 cap_cmim w=1.68u l=1.68u
XCu12a ramp bp_u12 cap_cmim w=1.68u l=1.68u
XCu12b ramp bp_u12 cap_cmim w=1.68u l=1.68u
XCu13a ramp bp_u13 cap_cmim w=1.68u l=1.68u
XCu13b ramp bp_u13 cap_cmim w=1.68u l=1.68u
XCu14a ramp bp_u14 cap_cmim w=1.68u l=1.68u
XCu14b ramp bp_u14 cap_cmim w=1.68u l=1.68u
XCu15a ramp bp_u15 cap_cmim w=1.68u l=1.68u
XCu15b ramp bp_u15 cap_cmim w=1.68u l=1.68u

* binary bits
* Bit 6 is one half unit. Below 64 LSB the coupling is smaller than the smallest cap_cmim,
* so each bit couples through a capacitive divider. The sizes were trimmed on the extracted
* layout, whose strays add to each divider: on this netlist alone bit 5 is 2.3 LSB heavy
* and bits 0 to 3 are light, so the netlist serves as the layout's LVS reference. Sizes are
* on the layout's 5 nm grid (10 nm from 2 um up, the kit generator's), and no MIM is under
* 1.15 um, the least square with the kit's minimum area of 1.3 um2.
XC6 ramp bp_b6 cap_cmim w=1.68u l=1.68u  $ 64 LSB, a half unit
XC5s ramp mid5 cap_cmim w=1.765u l=1.765u  $ 32 LSB, two in series
XC5p mid5 bp_b5 cap_cmim w=1.77u l=1.77u
XC4s ramp mid4 cap_cmim w=1.405u l=1.405u  $ 16 LSB
XC4p mid4 bp_b4 cap_cmim w=1.405u l=1.405u
XC4g mid4 vss cap_cmim w=1.16u l=1.16u
XC3s ramp mid3 cap_cmim w=1.15u l=1.15u  $ 8 LSB
XC3p mid3 bp_b3 cap_cmim w=1.15u l=1.15u
XC3g mid3 vss cap_cmim w=1.72u l=1.72u
XC2s ramp mid2 cap_cmim w=1.15u l=1.15u  $ 4 LSB
XC2p mid2 bp_b2 cap_cmim w=1.15u l=1.15u
XC2g mid2 vss cap_cmim w=3.27u l=3.27u
XC1s ramp mid1 cap_cmim w=1.15u l=1.15u  $ 2 LSB
XC1p mid1 bp_b1 cap_cmim w=1.15u l=1.15u
XC1g mid1 vss cap_cmim w=5.01u l=5.01u
XC0s ramp mid0 cap_cmim w=1.15u l=1.15u  $ 1 LSB
XC0p mid0 bp_b0 cap_cmim w=1.15u l=1.15u
XC0g mid0 vss cap_cmim w=7.29u l=7.29u

* divider keepers
* Each PMOS holds its divider node at vdd while div is low and is off before the plates fall,
* as XMP is.
XK5 mid5 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK4 mid4 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK3 mid3 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK2 mid2 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK1 mid1 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XK0 mid0 div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* fixed load
* Keeps the plate step at code 0 to about 0.3 V, so that the ramp still starts about 0.17 V
* above the comparator's trip once the last plate has settled. The array's dummy halves, top
* plate to the ramp and bottom plate to vss, carry part of it, and XCF the rest. The 8 by 8
* array holds 33 of them: its ring and five of the inner places.
XCF ramp vss cap_cmim w=18.12u l=18.12u  $ one half unit less than 18.2 um, for the 33rd dummy
XCD1 ramp vss cap_cmim w=1.68u l=1.68u
XCD2 ramp vss cap_cmim w=1.68u l=1.68u
XCD3 ramp vss cap_cmim w=1.68u l=1.68u
XCD4 ramp vss cap_cmim w=1.68u l=1.68u
XCD5 ramp vss cap_cmim w=1.68u l=1.68u
XCD6 ramp vss cap_cmim w=1.68u l=1.68u
XCD7 ramp vss cap_cmim w=1.68u l=1.68u
XCD8 ramp vss cap_cmim w=1.68u l=1.68u
XCD9 ramp vss cap_cmim w=1.68u l=1.68u
XCD10 ramp vss cap_cmim w=1.68u l=1.68u
XCD11 ramp vss cap_cmim w=1.68u l=1.68u
XCD12 ramp vss cap_cmim w=1.68u l=1.68u
XCD13 ramp vss cap_cmim w=1.68u l=1.68u
XCD14 ramp vss cap_cmim w=1.68u l=1.68u
XCD15 ramp vss cap_cmim w=1.68u l=1.68u
XCD16 ramp vss cap_cmim w=1.68u l=1.68u
XCD17 ramp vss cap_cmim w=1.68u l=1.68u
XCD18 ramp vss cap_cmim w=1.68u l=1.68u
XCD19 ramp vss cap_cmim w=1.68u l=1.68u
XCD20 ramp vss cap_cmim w=1.68u l=1.68u
XCD21 ramp vss cap_cmim w=1.68u l=1.68u
XCD22 ramp vss cap_cmim w=1.68u l=1.68u
XCD23 ramp vss cap_cmim w=1.68u l=1.68u
XCD24 ramp vss cap_cmim w=1.68u l=1.68u
XCD25 ramp vss cap_cmim w=1.68u l=1.68u
XCD26 ramp vss cap_cmim w=1.68u l=1.68u
XCD27 ramp vss cap_cmim w=1.68u l=1.68u
XCD28 ramp vss cap_cmim w=1.68u l=1.68u
XCD29 ramp vss cap_cmim w=1.68u l=1.68u
XCD30 ramp vss cap_cmim w=1.68u l=1.68u
XCD31 ramp vss cap_cmim w=1.68u l=1.68u
XCD32 ramp vss cap_cmim w=1.68u l=1.68u
XCD33 ramp vss cap_cmim w=1.68u l=1.68u
.ends dtc
