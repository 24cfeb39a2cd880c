* Centre-tapped coil

* L is 1 nH differential, so the tank needs 4.1 to 2.9 pF a side for 3.5 to
* 4.2 GHz. The band bank and varactors give the 1.2 pF of range, and a fixed
* MIM of 2.5 pF a side with the pair, the buffer and the wiring gives the
* rest. A larger coil would raise the 270 ohm parallel loss, but at its code
* band 28 already swings 0.32 V a side at the cold corner, where Q is about 15
* and the collector junction comes within 0.36 V of its on-voltage.
.subckt coil a b ct vss

* Two coupled halves
* 2 Lh (1 + k) = 1 nH
L1 a ma 0.333n
L2 mb b 0.333n
K1 L1 L2 0.5

* Series loss for Q of 11 at 3.85 GHz and 27 C
* 2 pi 3.85 GHz 1 nH / 11 = 2.2 ohm, shared by the halves. The coil is drawn
* in TopMetal2, whose sheet resistance rises 3800 ppm/K (TC1RSTM2, SG13G2
* Process Specification rev. 1.2, section 2.13), so Q is about 8.5 at 105 C
* and 14.8 at -40 C.
R1 ma ct 1.1 tc1=3.8e-3
R2 ct mb 1.1 tc1=3.8e-3

* Substrate capacitance
C1 a vss 40f
C2 b vss 40f
.ends coil
