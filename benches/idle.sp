* idle supply power, output common mode and differential offset after power-up
.include ../cells/tia.spice

* supply and bias, ramped from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, no signal
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* amplifier; lo=1 selects the low step, glo at vdd
.param lo=0
xdut inp inn outp outn vcm ibias glo vdd 0 tia
vglo glo 0 pwl(0 0 1u {lo*vdd})

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
tran 5n 15u

* average the last 3 us; the bias current is drawn from vdd too
meas tran idd avg i(vdd) from=12u to=15u
meas tran vsupply avg v(vdd) from=12u to=15u
let vocm_node = (v(outp)+v(outn))/2
meas tran vocm avg vocm_node from=12u to=15u
meas tran vref avg v(vcmsrc) from=12u to=15u
let vod_node = v(outp)-v(outn)
meas tran vod avg vod_node from=12u to=15u
let p_mw = -idd*vsupply*1e3
let vocm_err_mv = (vocm - vref)*1e3
* untrimmed differential output offset, with no input signal
let offset_mv = vod*1e3
print p_mw vocm_err_mv offset_mv
.endc
.end
