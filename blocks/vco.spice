* LC oscillator

.subckt vco vctrl band4 band3 band2 band1 band0 ibias ivar vco_en outp outn vdd vss

* Bias mirror, 1:21
* The bias block sinks 6.25 uA a step of vco_code at 27 C from the diode,
* 94 to 144 uA over the logic's codes (15 to 23), in proportion to
* absolute temperature. L = 2 um keeps the source's output conductance, and with it the
* supply pushing, low at the 0.28 to 0.48 V of VDS that vdd leaves above the
* centre tap over the corners (0.28 V at cold, 0.31 V at slow).
XMD ibias ibias vdd vdd sg13_lv_pmos w=96u l=2u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XRF ibias pg vss rppd w=0.5u l=19u $ 10 kohm
XCF pg vdd cap_cmim w=26u l=26u $ 1 pF beside about 30 pF of gate, pole near 0.5 MHz
XMEN pg vco_en vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ holds pg within 20 mV of vdd against the filter resistor
XMT ct pg vdd vdd sg13_lv_pmos w=2016u l=2u ng=504 as=383.9p ad=383.1p ps=2214u pd=2208u $ 2.0 to 3.0 mA into the centre tap at 27 C over codes 15 to 23

* Tank
* Each base is driven from the opposite collector through a capacitive divider
* of about 0.7, so the conducting device's collector junction sees its
* own swing plus 0.7 of it, not the whole differential swing. The bases
* take their DC from the centre tap through resistors, so the tank's DC point
* is one VBE above vss and the current source alone sets the current.
Xcoil outp outn ct vss coil
XQ1 outp bp vss vss npn13G2 Nx=2 $ 1.0 to 1.5 mA mean at 27 C
XQ2 outn bn vss vss npn13G2 Nx=2
XCCP outn bp cap_cmim w=10u l=10u $ 150 fF coupling
XCCN outp bn cap_cmim w=10u l=10u
XCBP bp vss cap_cmim w=4.5u l=4.5u $ 30 fF, with Cbe and the wiring about 0.7 of the drive
XCBN bn vss cap_cmim w=4.5u l=4.5u
XRBP ct bp vss rppd w=0.5u l=5.7u $ 3 kohm, ten times the divider's reactance
XRBN ct bn vss rppd w=0.5u l=5.7u
XCXP outp vss cap_cmim w=40.6u l=40.6u $ 2.45 pF sets band 16 near 3.82 GHz beside the three-tap varactors
XCXN outn vss cap_cmim w=40.6u l=40.6u

* Varactor source
* The follower shifts vctrl down by 0.22 to 0.40 V over the control window
* and the corners. Its drain on the centre tap keeps vdd out of vs, and its
* gate keeps the varactors' capacitance off the loop filter.
XMF ct vctrl vs vss sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XRS vs vss vss rppd w=0.5u l=57u $ 30 kohm, 10 uA at vs = 0.3 V
XCS vs vss cap_cmim w=20u l=20u $ 0.6 pF returns the tank's even harmonics

* Varactor gate bias
* The gates take a constant current of the bias block through rppd and a
* diode. It is not a copy of the tank's, which follows vco_code and
* temperature and would move each band's curve with its code. The taps fall
* with the diode's VGS as the die warms, which lowers the varactors'
* capacitance hot and offsets most of the drift that the coil's series loss
* brings (the tank's frequency falls as that loss rises). Three taps 0.2 V
* apart bias three parts of each varactor, so their turn-overs are spread
* over the whole control window: a channel at the edge of a band's share
* locks about 0.15 V from the search point (0.6 V), and a band chosen at one
* end of -40 to 105 C and held at the other moves it about 0.07 V further.
* Two taps left a plateau of about 0.3 V, and the gain fell to 46 MHz/V at
* 0.84 V hot and to 42 MHz/V at 0.39 V cold.
* The filter poles near 0.4 MHz keep the PMOS's supply ripple and the
* resistors' noise off the gates.
XMVD ivar ivar vdd vdd sg13_lv_pmos w=6u l=2u ng=2 as=1.28p ad=0.71p ps=8.88u pd=4.38u $ 6.25 uA, the density of XMD at code 16
XMG vgh ivar vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 8.3 uA, four thirds of the diode; 0.22 V of VDS left at ss 1.14 V -40 C
XRGA vgh vgm vss rppd w=0.5u l=48.4u $ 25 kohm, 0.2 V between the taps
XRGB vgm vgl vss rppd w=0.5u l=51.9u $ 27 kohm
XRGC vgl vgd vss rppd w=0.5u l=49.6u $ 26 kohm puts vgl near 0.53 V cold and 0.43 V hot at ss, vgh near 0.92 and 0.84 V
XMGD vgd vgd vss vss sg13_lv_nmos w=20u l=1u ng=4 as=3.4p ad=3.4p ps=22u pd=22u $ its VGS falls as the die warms, and the taps with it
XCGH vgh vss cap_cmim w=63u l=63u $ 6 pF
XCGM vgm vss cap_cmim w=63u l=63u
XCGL vgl vss cap_cmim w=63u l=63u
XRGPH vgh gph vss rppd w=0.5u l=16.5u $ 8.7 kohm with 1.04 pF, a gate time constant near 10 ns as before
XRGNH vgh gnh vss rppd w=0.5u l=16.5u
XRGPM vgm gpm vss rppd w=0.5u l=24.7u $ 13 kohm with the middle part's 0.69 pF
XRGNM vgm gnm vss rppd w=0.5u l=24.7u
XRGPL vgl gpl vss rppd w=0.5u l=16.5u
XRGNL vgl gnl vss rppd w=0.5u l=16.5u

* Varactors
* The coupling caps keep about 0.7 of each part's swing of capacitance. The
* middle part is two thirds of the outer ones, since the outer turn-overs
* overlap the middle of the window.
XCVPH outp gph cap_cmim w=26.3u l=26.3u $ 1.04 pF
XCVNH outn gnh cap_cmim w=26.3u l=26.3u
XCVPM outp gpm cap_cmim w=21.5u l=21.5u $ 0.69 pF
XCVNM outn gnm cap_cmim w=21.5u l=21.5u
XCVPL outp gpl cap_cmim w=26.3u l=26.3u
XCVNL outn gnl cap_cmim w=26.3u l=26.3u
XV1H vs gph vs vss sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1 as=6p ad=5.7p ps=37.9u pd=35.7u $ 30 um an outer part, 20 um the middle: the settled gain stays within about 65 to 120 MHz/V over 0.35 to 0.85 V
XV2H vs gnh vs vss sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1 as=6p ad=5.7p ps=37.9u pd=35.7u
XV1M vs gpm vs vss sg13_lv_nmos w=20u l=0.25u ng=10 rfmode=1 as=4.2p ad=3.8p ps=26.6u pd=23.8u
XV2M vs gnm vs vss sg13_lv_nmos w=20u l=0.25u ng=10 rfmode=1 as=4.2p ad=3.8p ps=26.6u pd=23.8u
XV1L vs gpl vs vss sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1 as=6p ad=5.7p ps=37.9u pd=35.7u
XV2L vs gnl vs vss sg13_lv_nmos w=30u l=0.25u ng=15 rfmode=1 as=6p ad=5.7p ps=37.9u pd=35.7u

* Band bank
* A cap pair is switched in while its bit is low, so the frequency rises with
* the code. A high bit grounds the switch gate through the inverter and lifts
* the lower plates to the bit's level, which keeps the switch off at the bottom
* of the swing. The switches are sized for the loop gain of the lowest band
* at the slow corner, where every switch is on and its resistance highest.
* Larger ones would add junction capacitance on the bits' level, which
* pushes the frequency with vdd.
XC0P outp x0 cap_cmim w=5.3u l=5.3u $ 42 fF a side, a step of about 23 MHz
XC0N outn y0 cap_cmim w=5.3u l=5.3u
XS0 x0 g0 y0 vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
XR0P x0 band0 vss rppd w=0.5u l=20u
XR0N y0 band0 vss rppd w=0.5u l=20u
XI0 g0 band0 vdd vss sg13g2_inv_1

XC1P outp x1 cap_cmim w=5.3u l=10.6u
XC1N outn y1 cap_cmim w=5.3u l=10.6u
XS1 x1 g1 y1 vss sg13_lv_nmos w=20u l=0.13u ng=8 as=4.55p ad=3.8p ps=28.64u pd=23.04u
XR1P x1 band1 vss rppd w=0.5u l=20u
XR1N y1 band1 vss rppd w=0.5u l=20u
XI1 g1 band1 vdd vss sg13g2_inv_1

XC2P outp x2 cap_cmim w=10.6u l=10.6u
XC2N outn y2 cap_cmim w=10.6u l=10.6u
XS2 x2 g2 y2 vss sg13_lv_nmos w=40u l=0.13u ng=16 as=8.35p ad=7.6p ps=51.68u pd=46.08u
XR2P x2 band2 vss rppd w=0.5u l=20u
XR2N y2 band2 vss rppd w=0.5u l=20u
XI2 g2 band2 vdd vss sg13g2_inv_1

XC3P outp x3 cap_cmim w=10.6u l=21.2u
XC3N outn y3 cap_cmim w=10.6u l=21.2u
XS3 x3 g3 y3 vss sg13_lv_nmos w=80u l=0.13u ng=32 as=15.95p ad=15.2p ps=97.76u pd=92.16u
XR3P x3 band3 vss rppd w=0.5u l=20u
XR3N y3 band3 vss rppd w=0.5u l=20u
XI3 g3 band3 vdd vss sg13g2_inv_1

XC4P outp x4 cap_cmim w=21.2u l=21.2u
XC4N outn y4 cap_cmim w=21.2u l=21.2u
XS4 x4 g4 y4 vss sg13_lv_nmos w=160u l=0.13u ng=64 as=31.2p ad=30.4p ps=188.96u pd=184.32u
XR4P x4 band4 vss rppd w=0.5u l=20u
XR4N y4 band4 vss rppd w=0.5u l=20u
XI4 g4 band4 vdd vss sg13g2_inv_1

* Wire loads
Xw1 outp vss cparasitic c=15f
Xw2 outn vss cparasitic c=15f
Xw3 ct vss cparasitic c=10f
Xw4 vs vss cparasitic c=5f
Xw7 gph vss cparasitic c=3f
Xw8 gnh vss cparasitic c=3f
Xw9 gpl vss cparasitic c=3f
Xw10 gnl vss cparasitic c=3f
Xw11 gpm vss cparasitic c=3f
Xw12 gnm vss cparasitic c=3f
Xw5 bp vss cparasitic c=5f
Xw6 bn vss cparasitic c=5f
.ends vco
