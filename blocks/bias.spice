* bias
.subckt bias cp_code4 cp_code3 cp_code2 cp_code1 cp_code0 vco_code4 vco_code3 vco_code2 vco_code1
+ vco_code0 en ibias_cp ibias_vco ibias_var ibias_cml ibias_dtc vpre vdd vss

* enable
xen en_b en vdd vss sg13g2_inv_1
XMoffp vg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ parks vg at vdd while en is low
XMoffn vn en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ parks vn at vss

* bandgap core
* Each branch carries vbe/R1 + dvbe/R0, about 10 uA, a bandgap voltage over rppd.
* R1A is 5 % longer than R1B, so va leads vb below the diode knee and the amplifier
* pulls the core up from any low-current state, where a matched pair would only creep.
XMA va vg vdd vdd sg13_lv_pmos w=20u l=2u ng=16 ad=3.8e-12 as=4.175e-12 pd=2.608e-05 ps=2.918e-05  $ 0.625 uA a 1.25 um finger, the PMOS unit
XMB vb vg vdd vdd sg13_lv_pmos w=20u l=2u ng=16 ad=3.8e-12 as=4.175e-12 pd=2.608e-05 ps=2.918e-05
XQ1 va va vss vss npn13G2 Nx=1
XQ2 vq vq vss vss npn13G2 Nx=8  $ 8:1 gives 54 mV of dvbe
XR0 vb vq vss rppd w=1u l=63u  $ dvbe/R0, about 3.4 uA, is the PTAT part
XR1A va vss vss rppd w=1u l=440u  $ R1/R0 near 6.8 cancels the vbe slope
XR1B vb vss vss rppd w=1u l=419u

* core amplifier
XM1 amp vb tail vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05  $ inputs at vbe, 0.6 to 0.78 V, leave the tail 0.25 V
XM2 vg va tail vss sg13_lv_nmos w=8u l=1u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05
XM3 amp amp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=6 ad=1.425e-12 as=1.8e-12 pd=9.78e-06 ps=1.288e-05  $ density of MA, so vg balances with no offset
XM4 vg amp vdd vdd sg13_lv_pmos w=7.5u l=2u ng=6 ad=1.425e-12 as=1.8e-12 pd=9.78e-06 ps=1.288e-05
XM5 tail vn vss vss sg13_lv_nmos w=6u l=2u ng=12 ad=1.14e-12 as=1.29e-12 pd=1.056e-05 ps=1.216e-05  $ 7 uA slews the 5 pF of PMOS gates on vg

* start-up
* While va is low, kick pulls vg down through XMS3. The gate of XMS1 and the
* source of XMS3 are on en_b, so both idle while disabled.
XMS1 kick en_b vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06  $ weak pull-up, under 1 uA
XMS2 kick va vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ releases kick near va = 0.4 V
XMS3 vg kick en_b vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06

* NMOS gate bus
XMG vn vg vdd vdd sg13_lv_pmos w=13.75u l=2u ng=11 ad=2.8e-12 as=2.8e-12 pd=1.948e-05 ps=1.948e-05  $ 11 fingers, not 12, since the DAC drains sit 0.25 V above vn
XMN vn vn vss vss sg13_lv_nmos w=6u l=2u ng=12 ad=1.14e-12 as=1.29e-12 pd=1.056e-05 ps=1.216e-05  $ 0.57 uA a 0.5 um finger, the NMOS unit

* pump current DAC
* PMOS branches copy the core directly, so Icp is vbg/R1 through a single mirror.
xinv0 cp_code0_b cp_code0 vdd vss sg13g2_inv_1
xinv1 cp_code1_b cp_code1 vdd vss sg13g2_inv_1
xinv2 cp_code2_b cp_code2 vdd vss sg13g2_inv_1
xinv3 cp_code3_b cp_code3 vdd vss sg13g2_inv_1
xinv4 cp_code4_b cp_code4 vdd vss sg13g2_inv_1
XMC0 cp0 vg vdd vdd sg13_lv_pmos w=3.75u l=2u ng=3 ad=9e-13 as=9e-13 pd=6.44e-06 ps=6.44e-06  $ 3 units, 1.875 uA
XMC1 cp1 vg vdd vdd sg13_lv_pmos w=7.5u l=2u ng=6 ad=1.425e-12 as=1.8e-12 pd=9.78e-06 ps=1.288e-05
XMC2 cp2 vg vdd vdd sg13_lv_pmos w=15u l=2u ng=12 ad=2.85e-12 as=3.225e-12 pd=1.956e-05 ps=2.266e-05
XMC3 cp3 vg vdd vdd sg13_lv_pmos w=30u l=2u ng=24 ad=5.7e-12 as=6.075e-12 pd=3.912e-05 ps=4.222e-05
XMC4 cp4 vg vdd vdd sg13_lv_pmos w=60u l=2u ng=48 ad=1.14e-11 as=1.178e-11 pd=7.824e-05 ps=8.134e-05
XMSC0 ibias_cp cp_code0_b cp0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ switches drop under 30 mV
XMSC1 ibias_cp cp_code1_b cp1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMSC2 ibias_cp cp_code2_b cp2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMSC3 ibias_cp cp_code3_b cp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMSC4 ibias_cp cp_code4_b cp4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06

* PTAT gate bus for the oscillator
* XQP repeats XQ1 at the same VBE, so its collector carries dvbe/R0, about
* 3.4 uA at 27 C and in proportion to absolute temperature, 1.62 times from
* -40 to 105 C. The whole oscillator current follows it: the coil's loss
* rises with temperature and the tank starts hardest at 105 C and ss, while
* at -40 C and ff, where the coil's Q is highest, less current keeps the
* collector junction further from its on-voltage.
XQP cpt va vss vss npn13G2 Nx=1
XMP1 cpt cpt vdd vdd sg13_lv_pmos w=7.5u l=2u ng=6 ad=1.425e-12 as=1.8e-12 pd=9.78e-06 ps=1.288e-05  $ 6 units, the collector about 0.5 V under vdd
XMP2 vnp cpt vdd vdd sg13_lv_pmos w=15u l=2u ng=12 ad=2.85e-12 as=3.225e-12 pd=1.956e-05 ps=2.266e-05  $ 12 units, 6.8 uA at 27 C
XMNP vnp vnp vss vss sg13_lv_nmos w=6u l=2u ng=12 ad=1.14e-12 as=1.29e-12 pd=1.056e-05 ps=1.216e-05  $ the NMOS unit, so vnp meets vn at 27 C
XMoffp2 cpt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06  $ parks cpt at vdd while en is low

* oscillator current DAC
XMV0 vc0 vnp vss vss sg13_lv_nmos w=5u l=2u ng=10 ad=9.5e-13 as=1.25e-12 pd=8.8e-06 ps=1.2e-05  $ 10 units on the PTAT bus, 6.25 uA at 27 C
XMV1 vc1 vnp vss vss sg13_lv_nmos w=10u l=2u ng=20 ad=1.9e-12 as=2.2e-12 pd=1.76e-05 ps=2.08e-05
XMV2 vc2 vnp vss vss sg13_lv_nmos w=20u l=2u ng=40 ad=3.8e-12 as=4.1e-12 pd=3.52e-05 ps=3.84e-05
XMV3 vc3 vnp vss vss sg13_lv_nmos w=40u l=2u ng=80 ad=7.6e-12 as=7.9e-12 pd=7.04e-05 ps=7.36e-05
XMV4 vc4 vnp vss vss sg13_lv_nmos w=80u l=2u ng=160 ad=1.52e-11 as=1.55e-11 pd=0.0001408 ps=0.000144
XMSV0 ibias_vco vco_code0 vc0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06  $ switches drop under 10 mV
XMSV1 ibias_vco vco_code1 vc1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
XMSV2 ibias_vco vco_code2 vc2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06
XMSV3 ibias_vco vco_code3 vc3 vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36e-12 as=1.36e-12 pd=8.68e-06 ps=8.68e-06
XMSV4 ibias_vco vco_code4 vc4 vss sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.72e-12 as=2.72e-12 pd=1.668e-05 ps=1.668e-05

* varactor tap current
* The oscillator's varactor taps take ten constant units of their own, which
* follow neither vco_code nor temperature. The taps then fall with the
* diode's VGS as the die warms, which offsets most of the tank's own drift
* (the coil's series loss pulls its frequency down hot).
XMVA ibias_var vn vss vss sg13_lv_nmos w=5u l=2u ng=10 ad=9.5e-13 as=1.25e-12 pd=8.8e-06 ps=1.2e-05  $ 6.25 uA

* CML tail reference
XMCML ibias_cml vg vdd vdd sg13_lv_pmos w=97.5u l=2u ng=78 ad=1.852e-11 as=1.89e-11 pd=0.0001271 ps=0.0001302  $ 50 uA, two fingers short of 80 for its higher vds
XMU ibias_cml ibias_cml vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  $ the unit every CML tail repeats
XCCML ibias_cml vss cap_cmim w=30u l=30u  $ 1.35 pF holds the tails' gates against their drains

* DTC driver current
XMD ibias_dtc vg vdd vdd sg13_lv_pmos w=320u l=2u ng=256 ad=6.08e-11 as=6.38e-11 pd=0.0004173 ps=0.0004421  $ 256 units, 160 uA; the DTC mirrors it 1:1.75 for less noise

* preset voltage
XMR vref vg vdd vdd sg13_lv_pmos w=20u l=2u ng=16 ad=3.8e-12 as=4.175e-12 pd=2.608e-05 ps=2.918e-05  $ 10 uA
XRP vref vss vss rppd w=1u l=230u  $ ratio to R1 sets 0.60 V
XM6 pre vref ptail vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.9e-12 as=2.65e-12 pd=1.152e-05 ps=1.712e-05  $ unity-gain buffer, long for low offset
XM7 vpre vpre ptail vss sg13_lv_nmos w=10u l=1u ng=4 ad=1.9e-12 as=2.65e-12 pd=1.152e-05 ps=1.712e-05
XM8 pre pre vdd vdd sg13_lv_pmos w=15u l=1u ng=6 ad=2.85e-12 as=3.6e-12 pd=1.728e-05 ps=2.288e-05
XM9 vpre pre vdd vdd sg13_lv_pmos w=15u l=1u ng=6 ad=2.85e-12 as=3.6e-12 pd=1.728e-05 ps=2.288e-05
XM10 ptail vn vss vss sg13_lv_nmos w=40u l=2u ng=80 ad=7.6e-12 as=7.75e-12 pd=7.04e-05 ps=7.2e-05  $ 46 uA, what 0.6 V drives through the 12 kohm of the filter
.ends bias
