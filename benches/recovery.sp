* recovery from an input current twice full scale, both directions
.include ../cells/tia.spice
.param ifs=125u

* supply and bias, ramped from zero
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
* full scale is 1.0 Vpp differential at 2 kohm, Id = 250 uA peak, and twice that at the
* low step; a floating source of I gives Id = 2 I, so twice full scale is I = 2 ifs (1 + lo).
* Current into inp drives the output low: 1 us low from 4 us, 1 us high from 6.5 us,
* 10 ns edges
.param iover={2*ifs*(1+lo)}
iin inn inp dc 0 pwl(0 0 4u 0 4.01u {iover} 5u {iover} 5.01u 0 6.5u 0 6.51u {-iover} 7.5u {-iover} 7.51u 0)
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
set wr_singlescale
set wr_vecnames

* record from before the first overload to the end, 2 ns steps
tran 2n 9u 3u 2n
linearize v(outp) v(outn)
let vod = v(outp) - v(outn)
wrdata recovery_vod.dat vod

* releases (the start of each falling edge), the window after each, the band and full scale
let release_low = 5e-6
let release_high = 7.5e-6
let window = 1.5e-6
let band = 0.01
let fullscale = 0.5
print release_low release_high window band fullscale > recovery_ref.txt
.endc
.end
