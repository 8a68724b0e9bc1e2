* small flat bank with two units on different enables, a centring pair and a DC pull device
.subckt vco_bank tankp tankn en0 en3 vcont vdd vss
X7 tankp net_1_a cap_cmim l=5.91u w=5.91u
X8 tankn net_1_b cap_cmim l=5.91u w=5.91u
X9 tankp net_2_a cap_cmim l=5.91u w=5.91u
X10 net_2_b tankn cap_cmim l=5.91u w=5.91u $ written the other way round
X11 tankp tankn cap_cmim l=6.5u w=8u
X12 tankn tankp cap_cmim l=6.5u w=8u
X1 net_1_a en3 net_1_b vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1 m=13
X2 net_2_a en0 net_2_b vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1 m=13
X3 net_1_a en3 vss vss sg13_lv_nmos w=0.15u l=1u pre_layout=0 m=1
X4 tail tankp tankn vss sg13_lv_nmos w=2u l=0.13u pre_layout=0 rfmode=1 m=36
Cw0 tankp net_1_a 1e-16
X5 vcont gatepl vcont vcont sg13_lv_pmos w=4u l=0.4u pre_layout=0 rfmode=1 m=30
.ends vco_bank
