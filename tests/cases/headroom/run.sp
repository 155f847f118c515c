* run at tt, 1.2 V, 27 C
.include cells.spice
.subckt pair in out bias vdd vss
xa in out bias vdd vss amp
xb in outb bias vdd vss amp
.ends pair
vdd vdd 0 1.2
xdut in out bias vdd 0 pair
.control
op
.endc
.end
