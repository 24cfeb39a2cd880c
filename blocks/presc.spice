* CML 2/3 prescaler

* Two HBT flip-flops on the oscillator clock: flip-flop 1 (latches 1 and 2)
* with D = NOR(Q2, Q4 and mod), flip-flop 2 (latches 3 and 4) with D = Q2.
* The output is latch 1, half an input period ahead of Q2 and high for one
* input period in either mode.
*
* mod timing: latch 1 reads mod, through the switch on its Q4 input, while
* it is transparent, which is the half input period that starts 2 input
* periods after the output rising edge. A high mod then makes the cycle that
* began at that output edge 3 input periods long. mod must be settled before
* that half period starts, since a change inside it glitches the output, and
* must hold until it ends, 2.5 input periods after the output rising edge.
* The previous cycle's window closes 0.5 input period after that crossing.
.subckt presc inp inn mod ibias outp outn vdd vss

* Couple the clock to the switch gates
* Each clock switch is the current source of its pair, with its source on vss,
* because a tail device under the switches leaves them no headroom at 1.14 V
* cold. The gates sit at the voltage of a diode replica fed by two units, so the
* switch current follows ibias, not vdd.
XCp inp ckp cap_cmim w=10u l=10u $ 150 fF, four times the switch gates
XCn inn ckn cap_cmim w=10u l=10u
XRp vbc ckp vss rppd w=0.5u l=6u $ 3 kohm, high pass near 300 MHz, and the switch bias settles within about 4 ns
XRn vbc ckn vss rppd w=0.5u l=6u

* Bias the switch gates
XMu pg ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ two units, 100 uA
XMpd pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMpm vbc pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMr vbc vbc vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 150 uA a switch with no clock
XCb vbc vss cap_cmim w=6u l=6u $ 55 fF

* Bias the NOR reference mostly from vdd - VBE
* A high input must clear the reference by about the same number of thermal
* voltages at every temperature, and vdd - VBE at 1.14 V is nearly
* proportional to absolute temperature. vref therefore hangs 0.27 of
* vdd - VBE plus 0.12 of the mean drop of Q4 under vdd: 0.152 V at 105 C, as
* with the old 0.4 of the swing, and 0.115 V at -40 C, which raises the NOR
* latch's emitters by about 50 mV there. A third of the swing at 105 C left
* the reference pair conducting under a high input, and 0.105 V at -40 C
* stretched the prescaler's output to 54 % at 4.6 GHz at ss.
XRr1 q4p vref vss rppd w=0.5u l=89u $ 47 kohm
XRr2 q4n vref vss rppd w=0.5u l=89u
XRr3 vdd vref vss rppd w=0.5u l=9.1u $ 4.7 kohm
XRe vref ve vss rppd w=0.5u l=20u $ 10.5 kohm
XQe ve ve vss vss npn13G2 Nx=1 $ about 20 uA cold, 30 uA hot
XCr vref vdd cap_cmim w=5u l=5u

* Flip-flop 1
X1 q2p q4p mod vref ckn ckp outp outn vdd vss presc_norlatch
X2 outp outn ckp ckn q2p q2n vdd vss presc_latch

* Flip-flop 2
X3 q2p q2n ckn ckp m3p m3n vdd vss presc_latch
X4 m3p m3n ckp ckn q4p q4n vdd vss presc_latch

Xw1 outp vss cparasitic c=3f
Xw2 outn vss cparasitic c=3f
.ends

* CML latch, transparent while ck is high
.subckt presc_latch dp dn ck ckb qp qn vdd vss
XR1 vdd qn vss rppd w=1u l=4.6u $ 1.2 kohm, about 0.25 V of swing
XR2 vdd qp vss rppd w=1u l=4.6u
XQ1 qn dp et vss npn13G2 Nx=2 $ twice the emitter for the current peaks at the clock crests
XQ2 qp dn et vss npn13G2 Nx=2
XQ3 qn qp eh vss npn13G2 Nx=2
XQ4 qp qn eh vss npn13G2 Nx=2
XM1 et ck vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ clock switch and current source, 150 uA with no clock
XM2 eh ckb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xw1 qp vss cparasitic c=3f
Xw2 qn vss cparasitic c=3f
.ends

* CML latch with a NOR input against vref; input b counts only while mod is
* high
.subckt presc_norlatch a b mod vref ck ckb qp qn vdd vss
XR1 vdd qn vss rppd w=1u l=6u $ 1.6 kohm, about 0.3 V at the prescaler output
XR2 vdd qp vss rppd w=1u l=6u
XQa qp a et vss npn13G2 Nx=2
XQb qp b eb vss npn13G2 Nx=2
XQr qn vref et vss npn13G2 Nx=2
XMs eb mod et vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ mod switch, 0.064 V drop at the clock crest cold, 0.093 V at 27 C and 0.104 V at 105 C
XQ3 qn qp eh vss npn13G2 Nx=2
XQ4 qp qn eh vss npn13G2 Nx=2
XM1 et ck vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XM2 eh ckb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
Xw1 qp vss cparasitic c=3f
Xw2 qn vss cparasitic c=3f
.ends
