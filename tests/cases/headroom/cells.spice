* The cells of bench headroom
* amp
.subckt amp in out bias vdd vss
xm1 out in vss vss sg13_lv_nmos w=2u l=1u ng=1
xm2 out bias vdd vdd sg13_lv_pmos w=4u
+ l=1u ng=1
xr1 bias vss vss rppd w=1u l=10u
.ends amp
