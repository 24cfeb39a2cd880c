* Cells for the netlist check

.subckt inverter a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter

.subckt stand_in in out vss
E1 out vss in vss 2.0
XMN out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends stand_in

.subckt behavioural in out vss
Vbias out vss 0.6
.ends behavioural

.subckt gates a y vdd vss
x1 y a vdd vss sg13g2_inv_1
.ends gates

.subckt pi_model a b
+ vss
L1 a mid 0.5n
R1 mid b 1.1
C1 a vss 40f
K1 L1 L1 0.5
.ends pi_model

.subckt digital in out
a1 in out gate
.model gate d_buffer
.ends digital
