* model_out both output stages alone with their load: closed gain, output impedance, swing

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm cm 0 0.4

* the two output stages with their bias, as in the top: vo and vs joined at each pin, and
* both dividers on vr, which a differential drive leaves quiet
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
xoutp vip pinp pinp vr nb pb vdd vdd 0 tia_out
xoutn vin pinn pinn vr nb pb vdd vdd 0 tia_out

* ammeters from the pins to the load
vamp pinp outp 0
vamn pinn outn 0

* load, 2 kohm differential and 2 pF per side; Rf and Cf to the virtual ground at the
* inputs, and the 50 kohm sense resistors of the cmfb
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p
xfb cm outp cm outn 0 vdd 0 tia_fb
rsep outp cm 50k noisy=0
rsen outn cm 50k noisy=0

* inputs at the level that holds vo at 0.4 V after power-up (viq, from the iq bench),
* swept and driven in opposite directions from a stiff source: stage 1's own output
* impedance is the model's, in front of this stage
vquiet viq 0 dc {viq}
vdrive vip viq dc 0 ac 0
eopposite vin viq vip viq -1
iinjectp 0 outp dc 0 ac 0
iinjectn 0 outn dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive the inputs: open-circuit gain behind the output impedance, per side
alter vdrive acmag=1
ac dec 20 10k 1g
let vpin = v(pinp,pinn)/2
let iout = (i(vamp) - i(vamn))/2
wrdata out_drive.dat vpin iout

* inject a unit current at each load node, in opposite directions: the output impedance
alter vdrive acmag=0
alter iinjectp acmag=1
alter iinjectn acmag=-1
ac dec 20 10k 1g
let vpin = v(pinp,pinn)/2
let iout = (i(vamp) - i(vamn))/2
wrdata out_inject.dat vpin iout

* sweep the inputs for the swing limits
dc vdrive -0.2 0.2 1m
let vpinp = v(pinp)
let vpinn = v(pinn)
let ioutp = i(vamp)
let ioutn = i(vamn)
wrdata out_sweep.dat vpinp vpinn ioutp ioutn
.endc
.end
