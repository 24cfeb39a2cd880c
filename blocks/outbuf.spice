* Output buffer

.subckt outbuf inp inn ibias clk_out vdd vss

* Couple the oscillator buffer to the pair
* The input common mode (vdd - 0.25 V) leaves no tail headroom under a pair, so
* the pair is AC coupled and biased like vcobuf's.
XC1p inp qp cap_cmim w=4.5u l=4.5u $ 30 fF, about 0.15 V of drive at each base
XC1n inn qn cap_cmim w=4.5u l=4.5u
XR1p vb qp vss rppd w=0.5u l=38u $ 20 kohm
XR1n vb qn vss rppd w=0.5u l=38u

* Pair base bias
* A shunt regulator holds vb at VBE plus 50 uA times XRv, so the tail keeps its
* headroom down to 1.14 V cold.
XRf vdd vb vss rppd w=1u l=3.2u $ 850 ohm, keeps XQv on at 1.14 V cold
XQv vb bv vss vss npn13G2 Nx=1
XRv vb bv vss rppd w=0.5u l=9.2u $ 4.8 kohm, 0.24 V at one unit
XMv bv ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
XCv vb vss cap_cmim w=8u l=8u $ 100 fF against the pair's base currents

* CML gain stage
* Its delay is set by the load resistor and the tail current, not by vdd.
XQ1p cp qp tail vss npn13G2 Nx=2 $ twice the emitter lowers VBE by about 35 mV at 1.4 mA
XQ1n cn qn tail vss npn13G2 Nx=2
XM1 tail ibias vss vss sg13_lv_nmos w=56u l=0.5u ng=28 as=9.8p ad=9.8p ps=67.9u pd=67.9u $ 28 units, 1.4 mA
XRLp vdd cp vss rppd w=2u l=3.4u $ 450 ohm, 0.6 V swing
XRLn vdd cn vss rppd w=2u l=3.4u

* Output stage
* Each gate of the push-pull pair is AC coupled to the CML output and biased
* by a diode of its own type: the NMOS from vss (1/21 of its size) and the
* PMOS from vdd (1/20 of its size).
* Neither drive current then depends on vdd, so 0.4 V of gate swing switches
* 100 fF. Each device idles near 1 mA, so that current flows through both
* devices at rest and around each crossing.
XC2n cp gn cap_cmim w=9u l=9u $ 120 fF against about 25 fF of gate
XC2p cp gp cap_cmim w=10.5u l=10.5u $ 165 fF against about 35 fF of gate
XR2n vbn gn vss rppd w=0.5u l=19u $ 10 kohm, high pass near 150 MHz
XR2p vbp gp vss rppd w=0.5u l=19u
XMn clk_out gn vss vss sg13_lv_nmos w=14.8u l=0.13u ng=20 as=3.1p ad=2.9p ps=25u pd=22.4u $ 20 fingers against the diode's one, 21.1 times its current as simulated, 1 mA at the crossing
XMp clk_out gp vdd vdd sg13_lv_pmos w=22.4u l=0.13u ng=20 as=4.6p ad=4.3p ps=33.5u pd=30u

* Gate bias
XMbs vbp ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, 50 uA
XMbp vbp vbp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u $ 1/20 of the output PMOS
XMbm vbn vbp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.92u pd=2.92u $ mirrors 50 uA
XMbn vbn vbn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.24p ad=0.24p ps=2.08u pd=2.08u $ 1/21 of the output NMOS, which centres the duty cycle over the corners

* Wire loads
Xw1 qp vss cparasitic c=2f
Xw2 qn vss cparasitic c=2f
Xw3 cp vss cparasitic c=5f
Xw4 cn vss cparasitic c=5f
Xw5 gn vss cparasitic c=2f
Xw6 gp vss cparasitic c=2f
Xw7 clk_out vss cparasitic c=5f
Xw8 vb vss cparasitic c=2f
.ends outbuf
