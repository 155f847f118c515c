* tia_inp input stage
.subckt tia_inp inp inn o1p o1n cmc nb pb ncas pcas vdd vss

* tail
* 1.08 mA, 50 units of the stage-1 pmos line at gm/ID 12; VSD down to 0.13 V at ss_cold
xmt ts pb vdd vdd sg13_lv_pmos w=1200u l=1u ng=300

* pmos pair
* 540 uA each at 0.67 A/m and gm/ID 15.6, so gm1 = 8.4 mS; 480 um2 each for flicker
xm1 f1 inp ts vdd sg13_lv_pmos w=800u l=0.6u ng=80
xm2 f2 inn ts vdd sg13_lv_pmos w=800u l=0.6u ng=80

* folding sinks
* 645 uA each at gm/ID 10, L = 2 um for flicker: 485 uA fixed and about 160 uA
* steered by cmc; mirrors keep the 2 um finger of the reference, since narrow-width
* effects move VT
xms1 f1 nb vss vss sg13_lv_nmos w=180u l=2u ng=90
xms2 f2 nb vss vss sg13_lv_nmos w=180u l=2u ng=90
xmk1 f1 cmc vss vss sg13_lv_nmos w=72u l=2u ng=36
xmk2 f2 cmc vss vss sg13_lv_nmos w=72u l=2u ng=36

* nmos cascodes
* 107 uA at gm/ID 12.6, L = 0.5 um
xmc1 o1p ncas f1 vss sg13_lv_nmos w=20u l=0.5u ng=4
xmc2 o1n ncas f2 vss sg13_lv_nmos w=20u l=0.5u ng=4

* pmos cascodes
* 107 uA at gm/ID 12.5, L = 0.5 um
xmd1 o1p pcas t1 vdd sg13_lv_pmos w=80u l=0.5u ng=8
xmd2 o1n pcas t2 vdd sg13_lv_pmos w=80u l=0.5u ng=8

* top sources
* 107 uA, 5 units of the stage-1 pmos line at gm/ID 12, L = 1 um
xmu1 t1 pb vdd vdd sg13_lv_pmos w=120u l=1u ng=30
xmu2 t2 pb vdd vdd sg13_lv_pmos w=120u l=1u ng=30

* compensation
* 18 pF per side sets the main-loop crossover near 24 MHz at tt
xcc1 o1p vss cap_cmim w=109.3u l=109.3u
xcc2 o1n vss cap_cmim w=109.3u l=109.3u

* estimated wire loads, until the block is drawn
* inputs across the pair, folding nodes across pair and sinks, outputs to tia_out
cwip inp vss 40f
cwin inn vss 40f
cwf1 f1 vss 20f
cwf2 f2 vss 20f
cwo1p o1p vss 30f
cwo1n o1n vss 30f
.ends tia_inp
