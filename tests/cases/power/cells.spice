* power reader case: two small blocks whose supply branches have known currents
.subckt blocka a vdd vss
* pmos source on vdd, nmos drain on vdd
xsource a a vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xfollowerwithalongname vdd a b vss sg13_lv_nmos w=1u l=1u ng=1
* resistors: vdd at the first end, and at the second
xrtop vdd b vss rppd w=1u l=10u
xrbot b vdd vss rppd w=1u l=10u
* off vdd: no supply branch
xsink b a vss vss sg13_lv_nmos w=1u l=1u ng=1
xcap a vss cap_cmim w=10u l=10u
.ends blocka
.subckt blockb b vdd vss
xtail b b vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.ends blockb
