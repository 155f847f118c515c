* outblock output-stage block run: drive range, mu and local loop
* supply and bias
vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
iib vdd ibias dc 20u
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
vcm cm 0 0.4
vvs vsset 0 0.4

* block under test, MP alone on vddo
vvi vi 0 0.6 ac 0
xout vi vo vs vr nb pb vdd vddo 0 tia_out

* 1 kH holds vo at 0.4 V and vs on its own source for dc, and opens both for ac
lvo vo cm 1k
lvs vsset vs 1k

* probe part: 1 F closes vs to vo for ac through the Tian probe
vpr vsp vo dc 0 ac 0
ipr 0 vo dc 0 ac 0
cvs vsp vs 1

* load share of one side: 1 kohm, 2 kohm of Rf, 2 pF
rl vo cm 1k noisy=0
rf vo cm 2k noisy=0
cl vo 0 2p

* other side of the top, held and probed the same way; its divider
* current in vr is the other half, as in the top
vsi si 0 0.6 ac 0
xside si so ss vr nb pb vdd vdd 0 tia_out
lso so cm 1k
lss vsset ss 1k
vps ssp so dc 0 ac 0
ips 0 so dc 0 ac 0
css ssp ss 1
rls so cm 1k noisy=0
rfs so cm 2k noisy=0
cls so 0 2p

.control
set num_threads=1
save all @n.xout.xmn.nsg13_lv_nmos[ids]

* sweep vi 150 mV each side of x, ibias 20 uA
op
let xlo = v(xout.x) - 0.15
let xhi = v(xout.x) + 0.15
alter vsi dc=$&v(xout.x)
dc vvi $&xlo $&xhi 0.5m
let imp = -i(vddo)
let imn = @n.xout.xmn.nsg13_lv_nmos[ids]
let iload = imp - imn
let dgp = -deriv(v(xout.gp))
let dgn = -deriv(v(xout.gn))

* balance: MP and MN carry the same current, the vo source none
meas dc vibal_nominal when iload=0
meas dc iq_nominal find imp at=vibal_nominal
meas dc mu_p find dgp at=vibal_nominal
meas dc mu_n find dgn at=vibal_nominal
let iq_nominal_ua = iq_nominal*1e6
print iq_nominal_ua
set iq_value = $&iq_nominal
set mu_p_value = $&mu_p
set mu_n_value = $&mu_n
alter vvi dc=$&vibal_nominal
alter vsi dc=$&vibal_nominal

* hand estimate, T = (mu_p gmp + mu_n gmn) RL / G, RL 560 ohm, G 5
op
let t_formula = ($mu_p_value*@n.xout.xmp.nsg13_lv_pmos[gm] + $mu_n_value*@n.xout.xmn.nsg13_lv_nmos[gm])*560/5
print t_formula

* differential drive: sides in antiphase, so vr carries no signal
* loop gain, Tian: inject voltage, then current
alter vpr acmag=1
alter vps acmag=-1
ac dec 40 100k 3g
let tv = -v(vo)/v(vsp)
set tvplot = $curplot
alter vpr acmag=0
alter vps acmag=0
alter ipr acmag=1
alter ips acmag=-1
ac dec 40 100k 3g
let ti = 1/(-i(vpr)) - 1
let tvi = {$tvplot}.tv
let tmag = mag((tvi*ti - 1)/(tvi + ti + 2))
meas ac t_1mhz find tmag at=1meg
alter ipr acmag=0
alter ips acmag=0

* closed loop vo/vi, loaded, and its -3 dB point from 100 kHz
alter vvi acmag=1
alter vsi acmag=-1
ac dec 40 100k 3g
let gmag = mag(v(vo))
meas ac g_closed find gmag at=1meg
meas ac g_100k find gmag at=100k
let gcut = g_100k/sqrt(2)
meas ac fcut when gmag=gcut fall=1
let bw_closed_mhz = fcut/1e6
print bw_closed_mhz

* common drive: both sides in phase, vr's own impedance joins R2
alter vvi acmag=0
alter vsi acmag=0
alter vpr acmag=1
alter vps acmag=1
ac dec 40 100k 3g
let tv = -v(vo)/v(vsp)
set tvplot = $curplot
alter vpr acmag=0
alter vps acmag=0
alter ipr acmag=1
alter ips acmag=1
ac dec 40 100k 3g
let ti = 1/(-i(vpr)) - 1
let tvi = {$tvplot}.tv
let tmag = mag((tvi*ti - 1)/(tvi + ti + 2))
meas ac t_1mhz_cm find tmag at=1meg
alter ipr acmag=0
alter ips acmag=0
alter vvi acmag=1
alter vsi acmag=1
ac dec 40 100k 3g
let gmag = mag(v(vo))
meas ac g_closed_cm find gmag at=1meg
alter vvi acmag=0
alter vsi acmag=0

* scale ibias for Iq = 130 uA: first step
let ibias_step = 20u*130u/$iq_value
set ibias_value = $&ibias_step
alter iib dc=$ibias_value
op
let xlo = v(xout.x) - 0.15
let xhi = v(xout.x) + 0.15
alter vsi dc=$&v(xout.x)
dc vvi $&xlo $&xhi 0.5m
let imp = -i(vddo)
let imn = @n.xout.xmn.nsg13_lv_nmos[ids]
let iload = imp - imn
meas dc vibal_step when iload=0
meas dc iq_step find imp at=vibal_step
set iq_value = $&iq_step

* second step, Iq is not quite proportional to ibias
let ibias_step = $ibias_value*130u/$iq_value
set ibias_value = $&ibias_step
alter iib dc=$ibias_value
op
let xlo = v(xout.x) - 0.15
let xhi = v(xout.x) + 0.15
alter vsi dc=$&v(xout.x)
dc vvi $&xlo $&xhi 0.5m
let imp = -i(vddo)
let imn = @n.xout.xmn.nsg13_lv_nmos[ids]
let iload = imp - imn
let dgp = -deriv(v(xout.gp))
let dgn = -deriv(v(xout.gn))
meas dc vibal_scaled when iload=0
meas dc iq_scaled find imp at=vibal_scaled
meas dc mu_p_scaled find dgp at=vibal_scaled
meas dc mu_n_scaled find dgn at=vibal_scaled

* peak device currents at the sweep ends
let ibias_scaled_ua = $ibias_value*1e6
let iq_scaled_ua = iq_scaled*1e6
let isrc_peak_ma = vecmax(imp)*1e3
let isink_peak_ma = vecmax(imn)*1e3
print ibias_scaled_ua iq_scaled_ua isrc_peak_ma isink_peak_ma
.endc
.end
