* model_stage1 stage-1 response read across the stage in the closed loop

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
iin sn sp dc 0 ac 0
rsp sp mid 200 noisy=0
rsn sn mid 200 noisy=0
csp sp 0 20p
csn sn 0 20p
vsp sp inp 0
vsn sn inn 0

* amplifier, wired as the top with probes at the stage-1 inputs and outputs
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
xinp pinp pinn o1p o1n cmc nbi pbi ncas pcas glo vdd 0 tia_inp
xoutp o1p outp outp vr nb pb vdd vdd 0 tia_out
xoutn o1n outn outn vr nb pb vdd vdd 0 tia_out
xcmfb outp outn vcm cmc pbi vdd 0 tia_cmfb
xfb inp outp inn outn glo vdd 0 tia_fb

* gain step: lo=1 selects the low step, glo at vdd
.param lo=0
vglo glo 0 {lo*vdd}

* probe: current into the stage-1 inputs (the pair and the low step's input network),
* current injected at its outputs
vprp inp pinp dc 0
vprn inn pinn dc 0
iprp 0 o1p dc 0 ac 0
iprn 0 o1n dc 0 ac 0

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
let ibias_v = v(ibias)
let input_v = (v(inp) + v(inn))/2
let output_v = (v(outp) + v(outn))/2
let r_ibias = v(ibias)/@iib[dc]
print idd ibias_v input_v output_v r_ibias > stage1_op.txt

* drive the input: stage-1 gain and input admittance
alter iin acmag=1
ac dec 20 10k 1g
let vid = v(pinp,pinn)
let vo1 = v(o1p,o1n)
let iin_stage = (i(vprp) - i(vprn))/2
wrdata stage1_drive.dat vid vo1 iin_stage

* inject at the output: stage-1 output impedance
alter iin acmag=0
alter iprp acmag=0.5
alter iprn acmag=-0.5
ac dec 20 10k 1g
let vid = v(pinp,pinn)
let vo1 = v(o1p,o1n)
wrdata stage1_inject.dat vid vo1
.endc
.end
