* fingers of a pair and a varactor as Magic writes them
.subckt vco_test tankp tankn tail vcont gate vss
X1 tail tankn tankp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X2 tankp tankn tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X3 tankp tankn tail vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X4 tankn tankp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X5 tankn tankp tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.13u pre_layout=0 rfmode=1
X6 vcont gate vcont vcont sg13_lv_pmos ad=0.76p pd=4.38u as=100p ps=1m w=4u l=0.4u pre_layout=0 rfmode=1
X7 vcont gate vcont vcont sg13_lv_pmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.4u pre_layout=0 rfmode=1
Cw0 tankp vss 8.01e-15
.ends vco_test
