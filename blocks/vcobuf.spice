* Oscillator buffer

.subckt vcobuf inp inn ibias outp outn vdd vss

* Couple the tank to the followers
* The tank sits at VBE, so both stages are AC coupled. A small series cap keeps
* the tank load near 4 fF a side and its change with vdd small.
XC1p inp bp cap_cmim w=3.2u l=3.2u $ 15 fF, 0.8 of the tank swing at the base
XC1n inn bn cap_cmim w=3.2u l=3.2u
XR1p vdd bp vss rppd w=0.5u l=38u $ 20 kohm, high pass near 400 MHz
XR1n vdd bn vss rppd w=0.5u l=38u

* Emitter followers
* Base and collector both sit on vdd, so Cbc does not move with the supply.
XQ1p vdd bp ep vss npn13G2 Nx=1
XQ1n vdd bn en vss npn13G2 Nx=1
XM1p ep ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u $ 4 units, 200 uA slews 45 fF at 3.85 GHz
XM1n en ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.7p ad=1.7p ps=11.7u pd=11.7u

* Couple to the CML pair
* The divider leaves about 0.17 V of drive at each base, enough to switch the
* pair, so the tail and the collector junctions follow little of the tank swing.
XC2p ep qp cap_cmim w=3.7u l=3.7u $ 20 fF against about 12 fF of pair input
XC2n en qn cap_cmim w=3.7u l=3.7u
XR2p vb qp vss rppd w=0.5u l=38u $ 20 kohm, high pass near 400 MHz
XR2n vb qn vss rppd w=0.5u l=38u

* Pair base bias
* A shunt regulator holds vb at VBE plus 50 uA times XRv, a bandgap voltage
* times a ratio of rppd, so the tail keeps its headroom down to 1.14 V cold.
* XRf must feed the unit sink and the bases with XQv still on at 1.14 V cold,
* where vdd is only about 70 mV above vb.
XRf vdd vb vss rppd w=1u l=3.2u $ 850 ohm
XQv vb bv vss vss npn13G2 Nx=1
XRv vb bv vss rppd w=0.5u l=9.2u $ 4.8 kohm, 0.24 V at one unit
XMv bv ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit
XCv vb vss cap_cmim w=8u l=8u $ 100 fF against the pair's base currents

* CML stage
XQ2p outn qp tail vss npn13G2 Nx=2 $ twice the emitter lowers VBE by about 30 mV at 1.1 mA
XQ2n outp qn tail vss npn13G2 Nx=2
XM2 tail ibias vss vss sg13_lv_nmos w=44u l=0.5u ng=22 as=7.9p ad=7.9p ps=54.4u pd=54.4u $ 22 units, 1.1 mA
XRLp vdd outp vss rppd w=2u l=3.4u $ 450 ohm, 0.5 V swing with the bandwidth to drive the prescaler at 4.6 GHz
XRLn vdd outn vss rppd w=2u l=3.4u

* Wire loads
Xw1 bp vss cparasitic c=2f
Xw2 bn vss cparasitic c=2f
Xw3 qp vss cparasitic c=2f
Xw4 qn vss cparasitic c=2f
Xw5 outp vss cparasitic c=5f
Xw6 outn vss cparasitic c=5f
Xw7 vb vss cparasitic c=2f
.ends vcobuf
