* psrr supply rejection at 1 MHz to the differential and the common-mode output
.include ../cells/tia.spice

* supply and bias; the supply alone carries the ac drive
vdd vdd 0 dc {vdd} ac 1
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, no signal
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* amplifier; lo=1 selects the low step, glo at vdd
* the select level follows the supply, as a logic level on the same supply would
.param lo=0
xdut inp inn outp outn vcm ibias glo vdd 0 tia
vglo glo 0 dc {lo*vdd} ac {lo}

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
op
ac lin 1 1meg 1meg

* rejection: supply over output, in dB
let dm = mag(v(outp) - v(outn))
let cm = mag((v(outp) + v(outn))/2)
let psrr_dm_db = -db(dm)
let psrr_cm_db = -db(cm)
print psrr_dm_db psrr_cm_db
.endc
.end
