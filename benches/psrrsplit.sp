* psrrsplit the supply's path to the output common mode at 1 MHz
.include ../cells/tia.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, no signal
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* leaves wired as the top; each block's supply pins through a probe that carries the ac drive
.param lo=0
xbias ibias nb pb nbi pbi ncas pcas vr vdd_bias 0 tia_bias
xinp inp inn o1p o1n cmc nbi pbi ncas pcas glo vdd_inp 0 tia_inp
xoutp o1p outp outp vr nb pb vdd_outp vdd_outp 0 tia_out
xoutn o1n outn outn vr nb pb vdd_outn vdd_outn 0 tia_out
xcmfb outp outn vcm cmc pbi vdd_cmfb 0 tia_cmfb
xfb inp outp inn outn glo vdd_fb 0 tia_fb
vprbias vdd_bias vdd dc 0 ac 0
vprinp vdd_inp vdd dc 0 ac 0
vproutp vdd_outp vdd dc 0 ac 0
vproutn vdd_outn vdd dc 0 ac 0
vprcmfb vdd_cmfb vdd dc 0 ac 0
vprfb vdd_fb vdd dc 0 ac 0
vglo glo 0 {lo*vdd}

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
op

* whole supply: output common mode, stage-1 output common mode and vr per volt
foreach part vprbias vprinp vproutp vproutn vprcmfb vprfb
  alter $part acmag=1
end
ac lin 1 1meg 1meg
let cm = (v(outp) + v(outn))/2
let o1 = (v(o1p) + v(o1n))/2
let cm_all_db = db(cm)
let o1_db = db(o1)
let vr_db = db(v(vr))
* the output stage closes vo = 5 vi - 4 vr; what that leaves is the stages' own supply path
let rest = cm - (5*o1 - 4*v(vr))
let cm_rest_db = db(rest)
let cm_o1_db = db(5*o1)
let cm_vr_db = db(4*v(vr))
print cm_all_db cm_o1_db cm_vr_db cm_rest_db o1_db vr_db
destroy

* output stages' own supply pins alone, their bias lines held
foreach part vprbias vprinp vprcmfb vprfb
  alter $part acmag=0
end
ac lin 1 1meg 1meg
let cm_out_db = db((v(outp) + v(outn))/2)
print cm_out_db
.endc
.end
