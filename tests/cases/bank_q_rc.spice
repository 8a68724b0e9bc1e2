* small bank of ideal series RC units, RWIRE chains and one image unit
.subckt vco_bank tankp tankn trim3 trim2 trim1 trim0 vdd vss
Xu20n wire8 net_27_6_26_7 cap_cmim c=45f
Cu20p net_27_5_n30_1 vss 20f
Xu40s net_61_5_n30_1 en2 net_61_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Cu40n net_61_6_26_7 vss 20f
RWIRE1 tankp wire1 5 tc1=3.8e-3
Cu42p net_95_5_n30_1 vss 20f
Xu21n wire10 net_44_6_26_7 cap_cmim c=60f
X903 tankn net_300_1_n2_5 cap_cmim c=50f
Cu86p net_231_5_n30_1 vss 20f
Ru90n net_265_6_26_7 vdd 100k
Ru42p net_95_5_n30_1 vdd 100k
Xu84s net_197_5_n30_1 en3 net_197_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Ru40n net_61_6_26_7 vdd 100k
Xu10n wire4 wire5 cap_cmim c=50f
Ru82p net_163_5_n30_1 vdd 100k
Cw2 net_44_6_26_7 tankp 0.3f
Ru42n net_95_6_26_7 vdd 100k
Xu81n wire18 net_146_6_26_7 cap_cmim c=52f
Xu86s net_231_5_n30_1 en3 net_231_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
RWIRE30 tankn wire30 14 tc1=3.8e-3
Xu43p wire13 net_112_5_n30_1 cap_cmim c=55f
Xu40n tankn net_61_6_26_7 cap_cmim c=55f
Cu83p net_180_5_n30_1 vss 20f
Xu84p wire23 net_197_5_n30_1 cap_cmim c=52f
X900 tankp tankn cap_cmim c=80f
Xu90n wire33 net_265_6_26_7 cap_cmim c=50f
RWIRE3 net_10_5_n30_1 wire3 3 tc1=3.5e-3
Xu42s net_95_5_n30_1 en2 net_95_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Ru21p net_44_5_n30_1 vdd 100k
Xu80p wire15 net_129_5_n30_1 cap_cmim c=52f
RWIRE26 tankn wire26 9 tc1=3.8e-3
Ru81n net_146_6_26_7 vdd 100k
Cu81n net_146_6_26_7 vss 20f
Cu84p net_197_5_n30_1 vss 20f
Cu85n net_214_6_26_7 vss 20f
RWIRE23 tankp wire23 9 tc1=3.8e-3
RWIRE21 tankp wire21 9 tc1=3.8e-3
Ru84n net_197_6_26_7 vdd 100k
Cu82p net_163_5_n30_1 vss 20f
Xu42n wire12 net_95_6_26_7 cap_cmim c=55f
Cu21p net_44_5_n30_1 vss 20f
RWIRE2 wire1 wire2 7 tc1=3.8e-3
Cu90p net_265_5_n30_1 vss 20f
RWIRE31 net_248_5_n30_1 wire31 2 tc1=3.5e-3
Xu85s net_214_5_n30_1 en3 net_214_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
RWIRE11 tankp wire11 15 tc1=3.8e-3
Cu86n net_231_6_26_7 vss 20f
Ru21n net_44_6_26_7 vdd 100k
Xu82s net_163_5_n30_1 en3 net_163_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Ru85p net_214_5_n30_1 vdd 100k
Ru41p net_78_5_n30_1 vdd 100k
Ru87p net_248_5_n30_1 vdd 100k
E3 en3 vss trim3 vss 1
Xu83s net_180_5_n30_1 en3 net_180_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Xu10p wire2 wire3 cap_cmim c=50f
RWIRE4 tankn wire4 12 tc1=3.8e-3
Ru41n net_78_6_26_7 vdd 100k
Xu80n wire16 net_129_6_26_7 cap_cmim c=52f
Cu21n net_44_6_26_7 vss 20f
Xu90s net_265_5_n30_1 vss net_265_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Ru43n net_112_6_26_7 vdd 100k
Xu85p wire25 net_214_5_n30_1 cap_cmim c=52f
Xu86n wire28 net_231_6_26_7 cap_cmim c=52f
Ru90p net_265_5_n30_1 vdd 100k
Ru83p net_180_5_n30_1 vdd 100k
Xu82n wire20 net_163_6_26_7 cap_cmim c=52f
Cu41n net_78_6_26_7 vss 20f
Ru83n net_180_6_26_7 vdd 100k
Cu83n net_180_6_26_7 vss 20f
RWIRE28 tankn wire28 9 tc1=3.8e-3
RWIRE5 net_10_6_26_7 wire5 3 tc1=3.5e-3
Xu81s net_146_5_n30_1 en3 net_146_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Cu43n net_112_6_26_7 vss 20f
Ru20n net_27_6_26_7 vdd 100k
RWIRE20 tankn wire20 9 tc1=3.8e-3
Cu20n net_27_6_26_7 vss 20f
RWIRE29 tankp wire29 4 tc1=3.8e-3
RWIRE16 tankn wire16 9 tc1=3.8e-3
Ru86n net_231_6_26_7 vdd 100k
Cu90n net_265_6_26_7 vss 20f
Ru81p net_146_5_n30_1 vdd 100k
Cu40p net_61_5_n30_1 vss 20f
Cu87p net_248_5_n30_1 vss 20f
Cu41p net_78_5_n30_1 vss 20f
Xu84n wire24 net_197_6_26_7 cap_cmim c=52f
Xu80s net_129_5_n30_1 en3 net_129_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
X901 vss vss cap_cmim c=50f
Ru85n net_214_6_26_7 vdd 100k
Ru10n net_10_6_26_7 vdd 100k
RWIRE22 tankn wire22 9 tc1=3.8e-3
Cu82n net_163_6_26_7 vss 20f
RWIRE27 tankp wire27 9 tc1=3.8e-3
Cu87n net_248_6_26_7 vss 20f
E2 en2 vss trim2 vss 1
Xu42p wire11 net_95_5_n30_1 cap_cmim c=55f
Xu43s net_112_5_n30_1 en2 net_112_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Cu85p net_214_5_n30_1 vss 20f
Ru43p net_112_5_n30_1 vdd 100k
Xu41s net_78_5_n30_1 en2 net_78_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Cw1 net_44_5_n30_1 tankp 1f
Ru80p net_129_5_n30_1 vdd 100k
Xu86p wire27 net_231_5_n30_1 cap_cmim c=52f
RWIRE15 tankp wire15 9 tc1=3.8e-3
Xu21s net_44_5_n30_1 en1 net_44_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Cu81p net_146_5_n30_1 vss 20f
RWIRE6 net_10_5_n30_1 wire6 1.5 tc1=3.5e-3
RWIRE17 tankp wire17 9 tc1=3.8e-3
Xu10s wire6 en0 net_10_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Xu83p wire21 net_180_5_n30_1 cap_cmim c=52f
Cu80p net_129_5_n30_1 vss 20f
Xu87s wire31 en3 net_248_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
RWIRE12 tankn wire12 15 tc1=3.8e-3
X902 vss vss vss vss sg13_lv_nmos w=2u l=0.13u rfmode=1
RWIRE19 tankp wire19 9 tc1=3.8e-3
Ru86p net_231_5_n30_1 vdd 100k
Xu87p wire29 net_248_5_n30_1 cap_cmim c=52f
RWIRE7 tankp wire7 20 tc1=3.8e-3
RWIRE33 tankn wire33 10 tc1=3.8e-3
Ru82n net_163_6_26_7 vdd 100k
Ru84p net_197_5_n30_1 vdd 100k
Cu80n net_129_6_26_7 vss 20f
Xu41n tankn net_78_6_26_7 cap_cmim c=55f
Xu81p wire17 net_146_5_n30_1 cap_cmim c=52f
Ru87n net_248_6_26_7 vdd 100k
Ru80n net_129_6_26_7 vdd 100k
R903 net_300_1_n2_5 vss 1k
Cu42n net_95_6_26_7 vss 20f
RWIRE18 tankn wire18 9 tc1=3.8e-3
Ru40p net_61_5_n30_1 vdd 100k
Cu10p net_10_5_n30_1 vss 20f
RWIRE14 tankn wire14 15 tc1=3.8e-3
E0 en0 vss trim0 vss 1
E1 en1 vss trim1 vss 1
RWIRE32 tankp wire32 10 tc1=3.8e-3
Xu43n wire14 net_112_6_26_7 cap_cmim c=55f
Xu40p tankp net_61_5_n30_1 cap_cmim c=55f
RWIRE8 tankn wire8 20 tc1=3.8e-3
RWIRE25 tankp wire25 9 tc1=3.8e-3
Xu21p wire9 net_44_5_n30_1 cap_cmim c=60f
Cu43p net_112_5_n30_1 vss 20f
Xu20s net_27_5_n30_1 en1 net_27_6_26_7 vss sg13_lv_nmos w=2u l=0.13u rfmode=1
Cu84n net_197_6_26_7 vss 20f
Xu85n wire26 net_214_6_26_7 cap_cmim c=52f
RWIRE9 tankp wire9 8 tc1=3.8e-3
Ru10p net_10_5_n30_1 vdd 100k
RWIRE13 tankp wire13 15 tc1=3.8e-3
Xu87n wire30 net_248_6_26_7 cap_cmim c=52f
Xu20p wire7 net_27_5_n30_1 cap_cmim c=45f
Xu83n wire22 net_180_6_26_7 cap_cmim c=52f
RWIRE10 tankn wire10 8 tc1=3.8e-3
Xu90p wire32 net_265_5_n30_1 cap_cmim c=50f
Ru20p net_27_5_n30_1 vdd 100k
Cu10n net_10_6_26_7 vss 20f
RWIRE24 tankn wire24 9 tc1=3.8e-3
Xu41p tankp net_78_5_n30_1 cap_cmim c=55f
Xu82p wire19 net_163_5_n30_1 cap_cmim c=52f
.ends vco_bank
