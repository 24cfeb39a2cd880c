* Charge pump

.subckt cp up upb dn dnb ibias cp_en preset vpre vctrl vdd vss

* bias input, 30 uA into a diode of two 15 uA fingers
XMdio ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* PMOS tail bias, one 15 uA finger into a PMOS diode
XMpt_n vbt ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpt_d vbt vbt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* enable: cp_en low grounds the NMOS gates and lifts the PMOS gates to vdd
xen_inv cp_enb cp_en vdd vss sg13g2_inv_1
XMen_n ibias cp_enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen_p vbp cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen_t vbt cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMen_o oa_o cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sources: dn mirrors the diode 1:8, up is set by the replica loop
* Both run close to weak inversion, so each stays saturated with about 0.15 V
* across it, which covers vctrl 0.35 to 0.85 V at 1.14 V.
XMdn_src nsrc ibias vss vss sg13_lv_nmos w=64u l=1u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
XMup_src psrc vbp vdd vdd sg13_lv_pmos w=144u l=0.5u ng=16 as=30.06p ad=27.36p ps=168.7u pd=150.1u

* differential switches: each source goes to vctrl or to the dummy node
* The PMOS pair is no wider, since gate leakage of the off switch into vctrl
* grows with its width (about 20 pA/um at the slow corner).
XMdn_sw vctrl dn nsrc vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMdn_swd dummy dnb nsrc vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMup_sw vctrl upb psrc vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XMup_swd dummy up psrc vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* replica branch at one eighth, switches held on, its middle held at vctrl
XMrep_n repn ibias vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMrep_nsw vrep vdd repn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrep_psw vrep vss repp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrep_p repp vbp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* replica amplifier: vbp rises when vrep is above vctrl
Xra vrep vctrl ra_src ra_snk ibias vbt vdd vss cp_ota
XMra_src vbp ra_src vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMra_snk vbp ra_snk vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* replica loop compensation
* The loop has two high-impedance nodes, vbp and vrep, so a capacitor across the
* replica PMOS splits the poles. The series resistor moves the right-half-plane
* zero of that capacitor to the left. A 0.35 to 0.85 V step settles within 20 ns.
XCra ra_cc vbp cap_cmim w=20u l=20u
XRra vrep ra_cc vss rppd w=1u l=20u

* dummy follower input stage: oa_o rises when dummy is above vctrl
* Its output mirrors are 1:4, so it slews the output gate and Miller capacitor at 60 uA.
Xoa dummy vctrl oa_src oa_snk ibias vbt vdd vss cp_ota
XMoa_src oa_o oa_src vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMoa_snk oa_o oa_snk vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* dummy follower output stage
* The sink is 20 fingers, 1.25 Icp, so the dummy node can take the whole up
* current while dn is on vctrl. The PMOS is wide and short, so it swings from
* 0.25 to 2.25 Icp on about 0.1 V of gate and still sources 2.25 Icp with
* 0.29 V across it while up is on vctrl.
XMoa_out dummy oa_o vdd vdd sg13_lv_pmos w=160u l=0.13u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u
XMoa_sink dummy ibias vss vss sg13_lv_nmos w=80u l=1u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u

* follower compensation, Miller across the output stage
XCoa oa_cc oa_o cap_cmim w=14u l=14u
XRoa dummy oa_cc vss rppd w=1u l=8u

* preset switch from vpre to vctrl
* The small PMOS keeps gate leakage into vctrl low; the NMOS carries most of the preset current.
xpre_inv presetb preset vdd vss sg13g2_inv_1
XMpre_n vctrl preset vpre vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpre_p vctrl presetb vpre vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
Xw_nsrc nsrc vss cparasitic c=5f
Xw_psrc psrc vss cparasitic c=5f
Xw_dummy dummy vss cparasitic c=10f
Xw_vctrl vctrl vss cparasitic c=10f
Xw_vbp vbp vss cparasitic c=5f
Xw_oa_o oa_o vss cparasitic c=5f
.ends cp

* rail-to-rail input stage
* Mirrors from src_p (a PMOS gate) and snk (an NMOS gate) pull an output up as
* inp rises above inn. Each input pair reaches them through mirrors only, so the
* output can swing to within 0.15 V of either rail whichever pair conducts.
.subckt cp_ota inp inn src_p snk ibias vbt vdd vss

* NMOS pair, which carries the window's upper end
* Wide inputs in weak inversion keep the tail at 15 uA down to vctrl 0.45 V at ss, 1.14 V, -40 C.
XMn_p src_p inp ntail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMn_n snk_p inn ntail vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMn_tail ntail ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS pair, which carries the lower end
* Its n-well is tied to the tail, which takes the body effect off the inputs and
* keeps the tail saturated up to vctrl 0.55 V at ss, 1.14 V, -40 C.
XMp_p snk inp ptail ptail sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMp_n src_n inn ptail ptail sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XMp_tail ptail vbt vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* summing diodes and their cross mirrors
XMd_src src_p src_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMd_snkp snk_p snk_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMx_snk snk snk_p vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMd_snk snk snk vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd_srcn src_n src_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMx_src src_p src_n vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends cp_ota
