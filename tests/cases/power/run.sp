* power reader case: the top, a bias source from vdd
vdd vdd 0 1.2
iib vdd bias 10u
xa a vdd 0 blocka
xb1 b1 vdd 0 blockb
xb2 b2 vdd 0 blockb
.end
