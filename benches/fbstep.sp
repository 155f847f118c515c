* fbstep feedback network alone, gain step and switch resistance

* supply for the select buffer
vdd vdd 0 {vdd}

* network: a sides held at the 0.4 V input level, b sides driven in antiphase about it
.param lo=0
xfb ap bp an bn glo vdd 0 tia_fb
vglo glo 0 {lo*vdd}
vap ap 0 0.4
van an 0 0.4
vbp bp 0 dc 0.41 ac 0.5
vbn bn 0 dc 0.39 ac -0.5

.control
set num_threads=1

* high step: 10 mV across each side at DC, then 100 kHz
alter vglo dc=0
op
let rf_ohm = -0.01/i(vbp)
set rf_value = $&rf_ohm
ac lin 1 100k 100k
let zhigh = mag(v(bp)-v(ap))/mag(i(vbp))
set zhigh_value = $&zhigh

* low step: glo at vdd; the branch is Rf2 (= Rf1, the same segments) plus the switch
op
let vsupply = v(vdd)
set vsupply_value = $&vsupply
alter vglo dc=$vsupply_value
op
let rlow = -0.01/i(vbp)
let ron_p = 1/(1/rlow - 1/$rf_value) - $rf_value
let ron_n = 1/(1/(0.01/i(vbn)) - 1/$rf_value) - $rf_value
let vgs = v(xfb.lo) - 0.4
set low_values = ( $&rlow $&ron_p $&ron_n $&vgs )
ac lin 1 100k 100k
let zlow = mag(v(bp)-v(ap))/mag(i(vbp))
let step_db = 20*log10($zhigh_value/zlow)
let rf_ohm = $rf_value
let rlow_ohm = $low_values[1]
let ron_p_ohm = $low_values[2]
let ron_n_ohm = $low_values[3]
let vgs_switch = $low_values[4]
print rf_ohm rlow_ohm ron_p_ohm ron_n_ohm vgs_switch step_db
.endc
.end
