* stand-in corner header with ideal capacitors and switches
.temp 27
.param vdd=1.2

.subckt cap_cmim plus minus c=1f
C1 plus minus {c}
.ends cap_cmim

* 10 ohm above a gate of 0.6 V, 1 Tohm below
.subckt sg13_lv_nmos d g s b w=1u l=1u rfmode=0
B1 d s i = v(d,s) * (v(g,b) > 0.6 ? 0.1 : 1e-12)
.ends sg13_lv_nmos
