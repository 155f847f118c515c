* ealoop output-stage local loops, Tian probes between vo and vs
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

* amplifier, wired as the top with probes between vo and vs of each side
xbias ibias nb pb nbi pbi ncas pcas vr vdd 0 tia_bias
xinp inp inn o1p o1n cmc nbi pbi ncas pcas glo vdd 0 tia_inp
xoutp o1p outp vsp vr nb pb vdd vdd 0 tia_out
xoutn o1n outn vsn vr nb pb vdd vdd 0 tia_out
xcmfb outp outn vcm cmc pbi vdd 0 tia_cmfb
xfb inp outp inn outn glo vdd 0 tia_fb

* gain step: lo=1 selects the low step, glo at vdd
.param lo=0
vglo glo 0 {lo*vdd}

* probe part: 1 F on each stage-1 output keeps the operating point and opens
* the main and common-mode loops for ac, so only the local loops are read
cop o1p 0 1
con o1n 0 1
vprp vsp outp dc 0 ac 0
vprn vsn outn dc 0 ac 0
iprp 0 outp dc 0 ac 0
iprn 0 outn dc 0 ac 0

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

* output current, 0 at idle, or the peak that each output sources or sinks at 1.0 Vpp:
* 0.39 mA at the high step, 0.52 mA at the low step, whose branch adds 0.125 mA
.csparam ipeak = {0.39m + lo*0.13m}
iop outp 0 dc 0
ion outn 0 dc 0

.nodeset v(outp)=0.4 v(outn)=0.4 v(inp)=0.4 v(inn)=0.4 v(o1p)=0.67 v(o1n)=0.67

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set cases = ( idle source sink )
set signs = ( 0 1 -1 )
let k = 1
repeat 3
  set case = $cases[$&k]
  let load = $signs[$&k]*ipeak
  alter iop dc=$&load
  alter ion dc=$&load

  * differential drive: voltage, then current
  alter iprp acmag=0
  alter iprn acmag=0
  alter vprp acmag=0.5
  alter vprn acmag=-0.5
  ac dec 40 100k 3g
  let tv = -v(outp,outn)/v(vsp,vsn)
  set tvplot = $curplot
  alter vprp acmag=0
  alter vprn acmag=0
  alter iprp acmag=0.5
  alter iprn acmag=-0.5
  ac dec 40 100k 3g
  let ti = 1/(-(i(vprp) - i(vprn))) - 1
  let tvi = {$tvplot}.tv
  let t = (tvi*ti - 1)/(tvi + ti + 2)
  wrdata ea_{$case}_dm.dat t

  * common drive: voltage, then current
  alter iprp acmag=0
  alter iprn acmag=0
  alter vprp acmag=0.5
  alter vprn acmag=0.5
  ac dec 40 100k 3g
  let tv = -(v(outp) + v(outn))/(v(vsp) + v(vsn))
  set tvplot = $curplot
  alter vprp acmag=0
  alter vprn acmag=0
  alter iprp acmag=0.5
  alter iprn acmag=0.5
  ac dec 40 100k 3g
  let ti = 1/(-(i(vprp) + i(vprn))) - 1
  let tvi = {$tvplot}.tv
  let t = (tvi*ti - 1)/(tvi + ti + 2)
  wrdata ea_{$case}_cm.dat t
  echo "# ealoop: $case, $&load A from each output"
  let k = k + 1
end
.endc
.end
