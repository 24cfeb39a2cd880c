* CML to CMOS converter

* The prescaler output has a 1/3 duty cycle in divide-by-3 cycles, so the
* converter is DC coupled: a capacitor-coupled, self-biased input would move
* its threshold after each such cycle and lose edges.
.subckt cml2cmos inp inn out vdd vss

* Steer the tail between two diode loads
* The pair and its diodes are twice the first cut's width and the tail
* resistor half its value. At ss the pair's drains then sit higher, so the
* pair leaves triode, and the converter has the bandwidth to pass a
* divide-by-3 pulse of one input period.
XN1 da inp tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XN2 db inn tail vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRt tail vss vss rppd w=3u l=3u $ half the first cut's resistance, for the bandwidth at ss
XP1 da da vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP2 db db vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Mirror both halves onto one rail-to-rail node
* Node ob rises from the inn side through one mirror (XP3) and falls from the
* inp side through two (XP4, then XN3 and XN4), which is the slower path at
* ss. XP3 is therefore 1.375 times its diode against the 1.5 of XP4, so ob
* sits low at balance and its falling edge starts before its rising one.
XP3 ob db vdd vdd sg13_lv_pmos w=11u l=0.13u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ weaker than XP4 by the two paths' delay at ss
XP4 n da vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 1.5 times the diode
XN3 n n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN4 ob n vss vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xw1 ob vss cparasitic c=1f

* Square up and drive the counter and fcount clocks
XN5 x ob vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u
XP5 x ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6 y x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.41p ad=0.41p ps=3.08u pd=3.08u
XP6 y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN7 out y vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ the counter clock is about 80 fF
XP7 out y vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
Xw2 x vss cparasitic c=1f
Xw3 out vss cparasitic c=5f
.ends
