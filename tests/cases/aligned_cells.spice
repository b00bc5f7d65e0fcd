* cells of the short circuit
.subckt core vdd in out vss
xfront vdd in mid vss front
xmiddle mid vss middle   $ a comment after the instance
xback vdd mid out vss back
.ends core

.subckt front vdd in out vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends front

.subckt middle a vss
xc a vss cap_cmim w=5u l=5u
xr a vss vss rppd w=0.5u l=2u
xc2 a vss cap_cmim w=7u l=7u
.ends middle

.subckt back vdd in out vss
xn1 out in vss vss sg13_lv_nmos w=1u l=0.5u
xn2 out in vss vss sg13_lv_nmos w=4u l=0.5u m=4
xp1 out in vdd vdd sg13_lv_pmos w=2u l=0.5u
.ends back
