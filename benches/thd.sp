* thd 1 MHz sine at 1.0 Vpp differential output
.include ../cells/tia.spice
.param fsig=1meg ipeak=125u

* differential output amplitude, V peak to peak
.param vpp=1.0
.csparam vpp_target={vpp}

* supply and bias, ramped from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
* the peak is set in the control block from the feedback resistance; starts at 4 us
iin inn inp dc 0 sin(0 {ipeak} {fsig} 4u 0 0)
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

* feedback resistance in the same run: 1 V across one side, whose a side sits at the
* 0.4 V input level as at the amplifier's inputs, so that a switch that is on has the VGS
* it has there; the other side rests at that level. The reference has a steady supply and
* select of its own, since the operating point that sets the drive is taken at the start,
* before the ramps, where glo and vdd are still at zero
xfbref fa fb fa fa gref vddref 0 tia_fb
vddref vddref 0 {vdd}
vgref gref 0 {lo*vdd}
vfin fa 0 0.4
vfa fb fa 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive vpp differential at this corner's feedback resistance: a floating source of
* peak I gives Id = 2 I, so I = vpp / (4 Rf)
let vpeak = vpp_target/2
op
let ipeak_a = vpeak/(2*abs(1/i(vfa)))
set ipeak_value = $&ipeak_a
alterparam ipeak = $ipeak_value
reset

* record four whole periods after six microseconds, one step short of the last
tran 2n 9.998u 6u 2n
meas tran ifa avg i(vfa) from=6u to=9.998u
let rf_ohm = 1/abs(ifa)
set rf_value = $&rf_ohm
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata thd_vod.dat vod

* reference: Norton current Id times the feedback resistance
let f0 = 1e6
let periods = 4
let vref = 2*$ipeak_value*$rf_value
print f0 periods vref > thd_ref.txt
.endc
.end
