* Reference receiver

.subckt refbuf ref_in ref vdd vss

* Schmitt trigger, inverting
* Wide input devices keep the switching slope steep for low added jitter; about 12 fF at ref_in.
XMn1 nx ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMn2 sch ref_in nx vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp1 px ref_in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMp2 sch ref_in px vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* Feedback pair sets the hysteresis, thresholds at 0.54 and 0.68 V at typ
XMnf nx sch vdd vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMpf px sch vss vdd sg13_lv_pmos w=0.4u l=0.13u as=0.14p ad=0.14p ps=1.48u pd=1.48u

* Tapered driver, three stages
* Taper of two to three from the Schmitt node to 30 fF of load (pfd, bbpd, logic clock buffer, wire)
XMna ra sch vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpa ra sch vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMnb rb ra vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMpb rb ra vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=1.53p ps=9.68u pd=9.68u
XMno ref rb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMpo ref rb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xw1 sch vss cparasitic c=1f
Xw2 ref vss cparasitic c=5f

.ends refbuf
