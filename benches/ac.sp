* ac transimpedance, bandwidth and input impedance
.include ../cells/tia.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
iin sn sp dc 0 ac 1
rsp sp mid 200 noisy=0
rsn sn mid 200 noisy=0
csp sp 0 20p
csn sn 0 20p
vip sp inp 0
vin sn inn 0

* amplifier; lo=1 selects the low step, glo at vdd
.param lo=0
xdut inp inn outp outn vcm ibias glo vdd 0 tia
vglo glo 0 {lo*vdd}

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

* feedback resistance in the same run: 10 mV across one side, whose a side sits at the
* 0.4 V input level as at the amplifier's inputs, so that a switch that is on has the VGS
* it has there; the other side rests at that level
xfbref fa fb fa fa glo vdd 0 tia_fb
vfin fa 0 0.4
vfa fb fa 0.01

.control
set num_threads=1
op
let rf_dc = -0.01/i(vfa)
set rf_value = $&rf_dc
let vsupply = v(vdd)
set vsupply_value = $&vsupply
ac dec 40 10k 1g
let zt = v(outp,outn)/2
let ztmag = mag(zt)
let ztdb = db(zt)
let zin = mag(v(inp,inn)/i(vip))
meas ac zt100k find ztmag at=100k
meas ac ztdb100k find ztdb at=100k
let ztcut = ztdb100k - 3
meas ac fcut when ztdb=$&ztcut fall=1
meas ac zin1m find zin at=1meg
let zt_db = ztdb100k
let rf_ohm = $rf_value
let zt_err_pct = 100*(zt100k/rf_ohm - 1)
let bw_mhz = fcut/1e6
let zin_ohm = zin1m
set wr_singlescale
set wr_vecnames
wrdata ac_zt.dat zt
print rf_ohm zt_db zt_err_pct bw_mhz zin_ohm

* gain step: Zt at 100 kHz at the high and at the low step, glo moved in this run
alter vglo dc=0
ac lin 1 100k 100k
let zthigh = mag(v(outp,outn)/2)
set zthigh_value = $&zthigh
alter vglo dc=$vsupply_value
ac lin 1 100k 100k
let ztlow = mag(v(outp,outn)/2)
let step_db = 20*log10($zthigh_value/ztlow)
print step_db
.endc
.end
