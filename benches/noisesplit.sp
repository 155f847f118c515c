* noisesplit output noise of every device at 1 MHz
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

* write every contribution; one point per summary makes ngspice keep them
noise v(outp,outn) iin lin 1 1meg 1meg 1
setplot noise1
print all > noise_parts.txt

* refer to Id: the floating source is Id/2, so Id noise is twice inoise
let in_pa = 2*inoise_spectrum*1e12
print in_pa
.endc
.end
