* model_fb feedback network alone, series and shunt admittances

* drive one end, ammeters at both
vdrive da 0 dc 0 ac 1
vama da a 0
vamb b db 0
vground db 0 dc 0 ac 0
* the other side at rest, at the high step
vdd vdd 0 {vdd}
xfb a b 0 0 0 vdd 0 tia_fb

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive the input end: series current at the output end, total at the input
ac dec 20 10k 1g
let ia = i(vama)
let ib = i(vamb)
wrdata fb_from_a.dat ia ib

* drive the output end
alter vdrive acmag=0
alter vground acmag=1
ac dec 20 10k 1g
let ia = i(vama)
let ib = i(vamb)
wrdata fb_from_b.dat ia ib
.endc
.end
