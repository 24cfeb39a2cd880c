* Pulse-swallow P and S counters

* The P counter is a ripple down-counter of TSPC toggle stages (y4..y0) and
* the S counter a two-stage one (z1 z0) that stops at zero. Both are loaded
* asynchronously while load is high. load rises at the clk edge that samples
* state 2 and falls at the next, where div rises, so div rises every P clk
* periods. div falls at the edge that samples state 7, so it is high for P - 6
* clk periods and low for 6.
*
* Timing seen from outside:
* - p and s are read during the clk period before div rises and until about
*   0.3 ns after div rises; they must be static then.
* - mod changes one flip-flop delay after each clk rising edge (0.07 ns fast,
*   0.17 ns slow) and is high for the S clk periods that start at the edge
*   where div rises.
.subckt counter clk p4 p3 p2 p1 p0 s1 s0 mod div vdd vss

* P counter
XP0 clk y0 p0 load vdd vss counter_bit
XP1 y0 y1 p1 load vdd vss counter_bit
XP2 y1 y2 p2 load vdd vss counter_bit
XP3 y2 y3 p3 load vdd vss counter_bit
XP4 y3 y4 p4 load vdd vss counter_bit

* S counter, held at zero while mod is low
XS0 clk mod z0 s0 load vdd vss counter_bitg
XS1 z0 z1 s1 load vdd vss counter_bit

* Set load at state 2, the only state with y2 and y0 low while div is low
* and no load is running
XF clk divq y2 y0 load load vdd vss counter_loadff

* Retime div, high from the end of the load down to state 8
* The boundary is a power of two, so no ripple of the counter ever shows a
* false state across it; the slow ripple from 8 to 7 can only delay the fall.
Xa low8 y4 y3 load vdd vss sg13g2_nor3_1
XD clk low8 divq vdd vss counter_divff

* Drive div through a static buffer
* The flip-flop's output is dynamic while clk is low, and its pull-down is weak.
* Loaded by the DTC's precharge gate (about 35 fF), div's fall stalled near
* vdd/2 for a clk period at typ and its low level rose to 0.3 V at slow, so the
* flip-flop now sees only the buffer and the load flip-flop. The buffer's input
* of about 8 fF is near the 10 fF the flip-flop was sized for: with buf_4's
* 3.5 fF the clock's feedthrough dipped the high level to 0.82 V at typ.
Xdivbuf div divq vdd vss sg13g2_buf_8
Xw1 div vss cparasitic c=3f

* Retime mod for the next clk period
* It is high while the S count is above one before this edge, or at the
* edge that ends the load when S is nonzero. The load term reads s itself,
* since the forced S count settles too late at the slow corner.
XNm1 nomod z1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNm2 nomod load nm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNm3 nm s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNm4 nm s0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPm1 pm z1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPm2 nomod load pm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPm3 ps s1 pm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPm4 nomod s0 ps vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM clk nomod mod vdd vss counter_modff
Xw2 mod vss cparasitic c=3f
.ends

* TSPC flip-flop for the load pulse with a NOR4 first stage, so qb is
* NOR(a, b, c, d) at the clock edge; qb drives every load gate
.subckt counter_loadff ck a b c d qb vdd vss
XP1 a1 a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1b a2 b a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1c a3 c a2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1d a4 d a3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2 x ck a4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1 x a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1b x b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1c x c vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1d x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 yy ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharges the large output gates within half a period
XN2 yy x b2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 b2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 qb yy vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN4 qb ck b3 vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XN5 b3 yy vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
.ends

* TSPC flip-flop for div and mod, whose output holds high for many periods
* The output pull-down is weaker than the discharge of yy, so the output
* does not dip at each clk edge while it stays high.
.subckt counter_divff ck d qb vdd vss
XP1 a1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 x ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 yy ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharges the large output gates within half a period
XN2 yy x b2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN3 b2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XP4 qb yy vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ fast rising edge into a 10 fF load
XN4 qb ck b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN5 b3 yy vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends

* TSPC flip-flop for mod, with a strong output for the prescaler's switch
.subckt counter_modff ck d qb vdd vss
XP1 a1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 x ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 yy ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ precharges the large output gates within half a period
XN2 yy x b2 vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN3 b2 ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XP4 qb yy vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ mod must reach the switch within the prescaler's window
XN4 qb ck b3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN5 b3 yy vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends

* TSPC toggle stage with asynchronous load of p
* While load is high the output, the precharged node and the first-stage
* node are all forced to the state that holds p, so the stage keeps p at
* either clock level and whatever edges its clock sees during the load.
.subckt counter_bit ck y p load vdd vss
XP1 a1 y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 x ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 x y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 yy ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2 yy x b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 b2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 y yy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4 y ck b3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 b3 yy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi pb p vdd vss sg13g2_inv_1
XL1 y load p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2 yy load pb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats the precharge device
XL3 x load p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ beats the first-stage pull-up
.ends

* TSPC toggle stage with load, which holds zero while en is low
.subckt counter_bitg ck en y p load vdd vss
XP1 a1 y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 x ck a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 x y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP3 yy ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN2 yy x b2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNe b2 en b1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 b1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 y yy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4 y ck b3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 b3 yy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xi pb p vdd vss sg13g2_inv_1
XL1 y load p vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2 yy load pb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3 x load p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
