* oip3 two tones at 1.0 and 1.2 MHz, 0.5 Vpp each at the differential output
.include ../cells/tia.spice
.param f1=1meg f2=1.2meg ipeak=62.5u

* supply and bias, ramped from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, two Norton currents from inn to inp
* each peak is set in the control block from the feedback resistance; both start at 4 us
iin1 inn inp dc 0 sin(0 {ipeak} {f1} 4u 0 0)
iin2 inn inp dc 0 sin(0 {ipeak} {f2} 4u 0 0)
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

* each tone 0.25 V peak differential at this corner's feedback resistance, so the two
* together peak at the 1.0 Vpp of full scale: a floating source of peak I gives Id = 2 I
op
let ipeak_a = 0.25/(2*abs(1/i(vfa)))
set ipeak_value = $&ipeak_a
alterparam ipeak = $ipeak_value
reset

* record one whole period of 200 kHz after six microseconds, one step short of the last
tran 2n 10.998u 6u 2n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata oip3_vod.dat vod

* tones and record length for the post script
let f1 = 1e6
let f2 = 1.2e6
let span = 5e-6
print f1 f2 span > oip3_ref.txt
.endc
.end
