* inpgm delivered transconductance of the input stage
* twice the short-circuit current into o1p per volt of differential input at 1 MHz, inputs
* at the 0.4 V common level, o1p, o1n and cmc held at the whole amplifier's idle levels,
* the stage biased by tia_bias. The amplifier and a second copy of the stage share one
* netlist but no node: the amplifier's power-up gives the idle levels, the copy the figure
.include ../cells/tia.spice
.include ../cells/tia_bias.spice
.include ../cells/tia_out.spice
.include ../cells/tia_cmfb.spice
.include ../cells/tia_fb.spice

* the whole amplifier at the high step (glo at vss), powered up from zero as in the idle
* bench: mixer model 200 ohm and 20 pF per side, load 2 kohm differential and 2 pF per side
vdda vdda 0 pwl(0 0 1u {vdd})
iiba vdda ibias pwl(0 0 1u 20u)
vcm vcmsrc 0 pwl(0 0 1u 0.4)
rcm vcmsrc vcm 1k noisy=0
rsp inp mid 200 noisy=0
rsn inn mid 200 noisy=0
csp inp 0 20p
csn inn 0 20p
xamp inp inn outp outn vcm ibias 0 vdda 0 tia
rl outp outn 2k noisy=0
clp outp 0 2p
cln outn 0 2p

* the stage alone, on a supply and a bias block of its own; the held levels are set from
* the power-up before the small-signal run
vdds vdds 0 {vdd}
iibs vdds ibs 20u
xbs ibs nbs pbs nbis pbis ncass pcass vrs vdds 0 tia_bias
xst sp sn hop hon hcmc nbis pbis ncass pcass 0 vdds 0 tia_inp
vsp sp 0 dc 0.4 ac 0.5
vsn sn 0 dc 0.4 ac 0.5 180
vhop hop 0 dc 0.6
vhon hon 0 dc 0.6
vhcmc hcmc 0 dc 0.5

.control
set num_threads=1
tran 10n 15u
meas tran o1p_idle avg v(xamp.o1p) from=12u to=15u
meas tran o1n_idle avg v(xamp.o1n) from=12u to=15u
meas tran cmc_idle avg v(xamp.cmc) from=12u to=15u
alter vhop dc = o1p_idle
alter vhon dc = o1n_idle
alter vhcmc dc = cmc_idle
* one point at 1 MHz; a run that gives no point there has no frequency vector, so it
* stops on an error and prints no figure
ac lin 1 1meg 1meg
if abs(frequency - 1e6) > 1
  echo inpgm: the small-signal run is not at 1 MHz
  quit 1
end
let gm_ms = 2*mag(i(vhop))*1e3
print gm_ms
.endc
.end
