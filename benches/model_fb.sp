* model_fb feedback network alone, series and shunt admittances

* supply, select and the 0.4 V level of both ends; lo=1 selects the low step
.param lo=0
vdd vdd 0 {vdd}
vglo glo 0 {lo*vdd}
vlevel level 0 0.4

* drive one end, ammeters at both; the other side rests at the level
vdrive da level dc 0 ac 1
vama da a 0
vamb b db 0
vground db level dc 0 ac 0
xfb a b level level glo vdd 0 tia_fb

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
