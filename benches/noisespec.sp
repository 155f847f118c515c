* noisespec input-referred current noise spectrum, 10 kHz to 100 MHz
.include ../cells/tia.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
iin inn inp dc 0 ac 1
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* amplifier; lo=1 selects the low step, glo at vdd
.param lo=0
xdut inp inn outp outn vcm ibias glo vdd 0 tia
vglo glo 0 {lo*vdd}

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the noise bench's source, load and wiring, swept; default sparse solver (KLU breaks .noise)
noise v(outp,outn) iin dec 20 10k 100meg
setplot noise1

* refer to Id: the floating source is Id/2, so Id noise is twice inoise
let in_pa = 2*inoise_spectrum*1e12
wrdata noisespec.dat in_pa

* the point at 1 MHz (20 a decade from 10 kHz: index 40), against the noise bench's in_pa
let in_pa_1m = in_pa[40]
print in_pa_1m
.endc
.end
