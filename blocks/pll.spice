* virga-synth top level

.subckt pll ref_in clk_out vctrl band4 band3 band2 band1 band0
+ p4 p3 p2 p1 p0 s1 s0 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ fb trim4 trim3 trim2 trim1 trim0 bbpd_q
+ cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en vco_en cp_en preset fcount_gate fcount_clear
+ count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd_div vdd vss

* reference and detectors
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb vdd vss pfd
Xbbpd ref fb trim4 trim3 trim2 trim1 trim0 bbpd_q vdd vss bbpd

* pump and filter
Xcp up upb dn dnb ibias_cp cp_en preset vpre vctrl vdd vss cp
Xlpf vctrl vss lpf

* oscillator and buffers
Xvco vctrl band4 band3 band2 band1 band0 ibias_vco ibias_var vco_en tank_p tank_n vdd vss vco
Xvcobuf tank_p tank_n ibias_cml osc_p osc_n vdd vss vcobuf
Xoutbuf osc_p osc_n ibias_cml clk_out vdd vss outbuf

* divider and frequency counter on their own supply, then the DTC
Xpresc osc_p osc_n mod ibias_cml pre_p pre_n vdd_div vss presc
Xcml2cmos pre_p pre_n pre_clk vdd_div vss cml2cmos
Xcounter pre_clk p4 p3 p2 p1 p0 s1 s0 mod div vdd_div vss counter
Xfcount pre_clk fcount_gate fcount_clear count11 count10 count9 count8 count7 count6
+ count5 count4 count3 count2 count1 count0 vdd_div vss fcount
Xdtc div code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias_dtc fb vdd vss dtc

* Estimated wire loads of the nets between blocks: about 0.1 fF/um of
* route, with the pump beside the PFD and the filter under the oscillator
Xw_ref ref vss cparasitic c=10f
Xw_fb fb vss cparasitic c=10f
Xw_up up vss cparasitic c=5f
Xw_upb upb vss cparasitic c=5f
Xw_dn dn vss cparasitic c=5f
Xw_dnb dnb vss cparasitic c=5f
Xw_vctrl vctrl vss cparasitic c=30f
Xw_osc_p osc_p vss cparasitic c=10f
Xw_osc_n osc_n vss cparasitic c=10f
Xw_pre_p pre_p vss cparasitic c=10f
Xw_pre_n pre_n vss cparasitic c=10f
Xw_div div vss cparasitic c=10f

* bias
Xbias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1 vco_code0
+ en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd vss bias
.ends
