* Centre-tapped coil

* L is 1 nH differential, so the tank needs 4.1 to 2.9 pF a side for 3.5 to
* 4.2 GHz. The band bank and varactors give the 1.2 pF of range, and a fixed
* MIM of 2.5 pF a side with the pair, the buffer and the wiring gives the
* rest. A larger coil would raise the 270 ohm parallel loss, but 2 mA already
* swings the top band 0.22 V a side at 1.14 V cold, the most that keeps the
* pair's collector junctions under 0.4 V forward.
.subckt coil a b ct vss

* Two coupled halves
* 2 Lh (1 + k) = 1 nH
L1 a ma 0.333n
L2 mb b 0.333n
K1 L1 L2 0.5

* Series loss for Q of 11 at 3.85 GHz
* 2 pi 3.85 GHz 1 nH / 11 = 2.2 ohm, shared by the halves
R1 ma ct 1.1
R2 ct mb 1.1

* Substrate capacitance
C1 a vss 40f
C2 b vss 40f
.ends coil
