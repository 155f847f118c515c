* iq output-stage quiescent current after power-up
* supply and bias, ramped from zero; the output pmos alone is on vddo
vdd vdd 0 pwl(0 0 1u {vdd})
vddo vddo 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm cm 0 pwl(0 0 1u 0.4)

* one output stage with its bias
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
xout vi vo vo vr nb pb vdd vddo 0 tia_out

* its share of the load: half the 2 kohm, Rf and Cf to the virtual ground, 2 pF,
* and one 50 kohm sense resistor of the cmfb
rl vo cm 1k noisy=0
xfb cm vo cm cm 0 vdd 0 tia_fb
cl vo 0 2p
rse vo cm 50k noisy=0

* the other side's divider, which vr feeds in the top as well
xr1ao cm xo1 0 rppd w=1u l=15.3u
xr1bo xo1 xo2 0 rppd w=1u l=15.3u
xr1co xo2 xo3 0 rppd w=1u l=15.3u
xr1do xo3 xo 0 rppd w=1u l=15.3u
xr2o xo vr 0 rppd w=1u l=15.3u

* bench servo: an integrator on vi holds vo at the 0.4 V common mode
gsv 0 vi cm vo 1m
csv vi 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 20u
let i_vddo = -i(vddo)
wrdata iq.dat i_vddo
.endc
.end
