* tia_cmfb common-mode feedback
.subckt tia_cmfb outp outn vcm cmc pb vdd vss

* sense pair
* 50 kohm each, so the outputs see 100 kohm in all
xrsp outp sc vss rppd w=0.5u l=98.2u
xrsn outn sc vss rppd w=0.5u l=98.2u

* proportional path, split tails
* 40 uA each, 2 units of the stage-1 pmos line; the pair is degenerated between the sources, so no drop
* is added under the tails, which keep 0.13 V at ss_cold
xmta sa pb vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xmtb sb pb vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xrdg sa sb vss rppd w=0.5u l=39u

* proportional pair
* 43 uA each at gm/ID 14; 20 kohm between the sources brings gm to 0.085 mS,
* a gain of 0.24 into the diodes, so the loop crosses near 1 MHz (0.6 to 1.5 MHz over
* the corners), far under the main loop
xma da sc sa vdd sg13_lv_pmos w=40u l=0.5u ng=8
xmb cmc vcm sb vdd sg13_lv_pmos w=40u l=0.5u ng=8

* diode loads
* 43 uA at 2.7 A/m and gm/ID 10, L = 2 um: the stage-1 sink density
xmda da da vss vss sg13_lv_nmos w=16u l=2u ng=8
xmdb cmc cmc vss vss sg13_lv_nmos w=16u l=2u ng=8

* integral path
* the proportional path alone leaves an offset of the needed sink change over
* 0.5 mS; a slow integrator steals part of the cmc diode current and removes it
* 3.6 uA tail, pair at gm/ID 19; zero of the loop near 0.5 MHz with 10 pF
xmti ti pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmia ia vcm ti vdd sg13_lv_pmos w=8u l=1u ng=2
xmib ci sc ti vdd sg13_lv_pmos w=8u l=1u ng=2
xmic ia ia vss vss sg13_lv_nmos w=2u l=2u ng=1
xmid ci ia vss vss sg13_lv_nmos w=2u l=2u ng=1
xcci ci vss cap_cmim w=81.6u l=81.6u
* steal device, about 6 uA of the 43 uA at balance
xmsi cmc ci vss vss sg13_lv_nmos w=2u l=1u ng=1

* estimated wire load, until the block is drawn
* cmc runs to the stage-1 sinks
cwcmc cmc vss 30f
.ends tia_cmfb
