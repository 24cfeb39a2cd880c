* CML to CMOS converter

* The prescaler output has a 1/3 duty cycle in divide-by-3 cycles, so the
* converter is DC coupled: a capacitor-coupled, self-biased input would move
* its threshold after each such cycle and lose edges.
.subckt cml2cmos inp inn out vdd vss

* Steer the tail between two diode loads
XN1 da inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XN2 db inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRt tail vss vss rppd w=1.5u l=3u $ about 0.45 mA from the CML common mode
XP1 da da vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 db db vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Mirror both halves onto one rail-to-rail node
* Node ob rises from the inn side through one mirror and falls from the inp
* side through two. At 1.14 V cold this branch held the prescaler's duty
* cycle within 1 %, where its mirror image added 15 %.
XP3 ob db vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1.5 times the diode
XP4 n da vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XN3 n n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN4 ob n vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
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
