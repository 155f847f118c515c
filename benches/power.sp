* power supply current of every branch at the end of a power-up
.include ../cells/tia.spice

* supply and bias, ramped from zero, as in the idle bench
vdd vdd 0 pwl(0 0 1u {vdd})
iib vdd ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0

* mixer model, 200 ohm and 20 pF per side, no signal
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p

* amplifier; lo=1 selects the low step, glo at vdd
.param lo=0
xdut inp inn outp outn vcm ibias glo vdd 0 tia
vglo glo 0 pwl(0 0 1u {lo*vdd})

* load, 2 kohm differential and 2 pF per side
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

.control
set num_threads=1
tran 5n 15u

* the supply, the bias source and every device at the last time point; power.py takes
* the devices on vdd from the netlist and adds their currents to the bench's total
let last = length(time) - 1
let vsupply = v(vdd)[last]
let idd = -i(vdd)[last]
let iibias = @iib[current]
echo "power at the end of a power-up" > power.txt
print vsupply idd iibias >> power.txt
show all : ids ibody >> power.txt
.endc
.end
