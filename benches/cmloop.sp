* cmloop common-mode loop gain, Tian probe in the cmfb output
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

* amplifier, wired as the top with a probe between the cmfb output and stage 1
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
xinp inp inn o1p o1n cmi nbi pbi ncas pcas glo vdd 0 tia_inp
xoutp o1p outp outp vr nb pb vdd vdd 0 tia_out
xoutn o1n outn outn vr nb pb vdd vdd 0 tia_out
xcmfb outp outn vcm cmc pbi vdd 0 tia_cmfb
xfb inp outp inn outn glo vdd 0 tia_fb

* gain step: lo=1 selects the low step, glo at vdd
.param lo=0
vglo glo 0 {lo*vdd}

* probe: voltage in series, current into the cmfb output
vpr cmi cmc dc 0 ac 0
ipr 0 cmc dc 0 ac 0

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* inject voltage
alter vpr acmag=1
ac dec 40 1k 3g
let tv = -v(cmc)/v(cmi)
set tvplot = $curplot

* inject current
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 1k 3g
let ti = 1/(-i(vpr)) - 1

* combine, Middlebrook
let tvi = {$tvplot}.tv
let t = (tvi*ti - 1)/(tvi + ti + 2)
wrdata cmloop.dat t
.endc
.end
