* gain stage-1 differential gain at idle and at the swing peaks
.include ../cells/tia.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias dc 20u
vcm vcmsrc 0 0.4
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, Norton current from inn to inp
iin inn inp dc 0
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

* tighten the tolerances: the loop leaves only microvolts across the inputs
option reltol=1e-7 vntol=1e-11 abstol=1e-15

* step the input current 10 uA either way of idle and of the high peak (Vod +0.5 V);
* A1 is the step of V(o1p,o1n) over the step of V(inp,inn); o1p falls as inp rises, so
* a gain of the wrong sign stops the run in db()
set lows = ( -10u -135u )
set highs = ( 10u -115u )
set names = ( a1_db a1_peak_db )
let k = 1
repeat 2
  alter iin dc=$lows[$&k]
  op
  let vin_low = v(inp) - v(inn)
  let vo1_low = v(xdut.o1p) - v(xdut.o1n)
  set vin_low = "$&vin_low"
  set vo1_low = "$&vo1_low"
  alter iin dc=$highs[$&k]
  op
  let $names[$&k] = db(-(v(xdut.o1p) - v(xdut.o1n) - $vo1_low)/(v(inp) - v(inn) - $vin_low))
  print $names[$&k]
  let k = k + 1
end
.endc
.end
