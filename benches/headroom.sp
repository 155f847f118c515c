* headroom operating points at idle and at both swing peaks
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

* list every device by show, so no name is typed here; headroom.py matches the
* truncated names against the cell netlists
set points = ( idle low high )
set currents = ( 0 125u -125u )
echo "headroom operating points" > headroom.txt
let k = 1
repeat 3
  set point = $points[$&k]
  set current = $currents[$&k]
  alter iin dc=$current
  op
  let vod = v(outp) - v(outn)
  echo "point $point" >> headroom.txt
  print vod >> headroom.txt
  show all : vds vdss >> headroom.txt
  let k = k + 1
end
.endc
.end
