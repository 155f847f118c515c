* loop differential loop gain, Tian probe at each output

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* amplifier, wired as the top with probes between each output pin and its Rf
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
xinp inp inn o1p o1n cmc nbi pbi ncas pcas glo vdd 0 tia_inp
xoutp o1p outp outp vr nb pb vdd vdd 0 tia_out
xoutn o1n outn outn vr nb pb vdd vdd 0 tia_out
xcmfb outp outn vcm cmc pbi vdd 0 tia_cmfb
xfb inp fbp inn fbn glo vdd 0 tia_fb

* gain step: lo=1 selects the low step, glo at vdd
.param lo=0
vglo glo 0 {lo*vdd}

* probe, differential: voltage in series, current into the pin
vprp fbp outp dc 0 ac 0
vprn fbn outn dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject voltage
alter vprp acmag=0.5
alter vprn acmag=-0.5
ac dec 40 10k 2g
let tv = -v(outp,outn)/v(fbp,fbn)

* inject current
alter vprp acmag=0
alter vprn acmag=0
alter iprp acmag=0.5
alter iprn acmag=-0.5
ac dec 40 10k 2g
let iload = -(i(vprp) - i(vprn))
let ti = 1/iload - 1

* combine, Middlebrook
set tvplot = ac1
let tvi = {$tvplot}.tv
let t = (tvi*ti - 1)/(tvi + ti + 2)
wrdata loop_dm.dat t
.endc
.end
