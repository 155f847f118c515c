* modechange gain step moved during a 1 MHz tone, both directions
.include ../cells/tia.spice
.param fsig=1meg ipeak=62.5u

* supply and bias, ramped from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
* the peak is set in the control block for 0.5 Vpp at the high step; starts at 4 us
iin inn inp dc 0 sin(0 {ipeak} {fsig} 4u 0 0)
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* amplifier
xdut inp inn outp outn vcm ibias glo vdd 0 tia

* select from a CMOS driver: 1 kohm, 1 ns edges, each on a peak of the tone, where the
* switched branch holds its largest charge; up at 10.25 us (high to low step), down at
* 16.25 us (low to high)
vsel sel 0 pwl(0 0 10.2495u 0 10.2505u {vdd} 16.2495u {vdd} 16.2505u 0)
rsel sel glo 1k noisy=0

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

* feedback resistance at the high step: 1 V across one side, its a side at the input level
xfbref fa fb fa fa 0 vdd 0 tia_fb
vfin fa 0 0.4
vfa fb fa 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive 0.5 Vpp differential at the high step: a floating source of peak I gives
* Id = 2 I, so I = 0.125 V / Rf
op
let ipeak_a = 0.125*abs(i(vfa))
set ipeak_value = $&ipeak_a
alterparam ipeak = $ipeak_value
reset

* record from 7 us, three periods before the first edge, to five periods after the second,
* at the simulator's own instants: the output common mode spikes for under 2 ns at the
* high-to-low edge, and a resampled grid would cut it
save outp outn glo
tran 1n 21.25u 7u 1n
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let vglo = v(glo)
wrdata modechange.dat vod vocm vglo
let f0 = 1e6
print f0 > modechange_ref.txt
.endc
.end
