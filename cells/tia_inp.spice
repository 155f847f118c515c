* tia_inp input stage
.subckt tia_inp inp inn o1p o1n cmc nb pb ncas pcas vdd vss

* tail
* 1 mA, 50 units of the stage-1 pmos line; VSD down to 0.13 V at ss_cold
xmt ts pb vdd vdd sg13_lv_pmos w=1200u l=1u ng=300

* pmos pair
* 500 uA each at about 0.6 A/m, gm/ID about 16, gm about 8 mS; 480 um2 each for flicker
xm1 f1 inp ts vdd sg13_lv_pmos w=800u l=0.6u ng=80
xm2 f2 inn ts vdd sg13_lv_pmos w=800u l=0.6u ng=80

* folding sinks
* 600 uA each at gm/ID about 10, L = 2 um for flicker: 450 uA fixed and about 150 uA
* steered by cmc; mirrors keep the 2 um finger of the reference, since narrow-width
* effects move VT
xms1 f1 nb vss vss sg13_lv_nmos w=180u l=2u ng=90
xms2 f2 nb vss vss sg13_lv_nmos w=180u l=2u ng=90
xmk1 f1 cmc vss vss sg13_lv_nmos w=72u l=2u ng=36
xmk2 f2 cmc vss vss sg13_lv_nmos w=72u l=2u ng=36

* nmos cascodes
* 100 uA, gm/ID about 13 at L = 0.5 um
xmc1 o1p ncas f1 vss sg13_lv_nmos w=20u l=0.5u ng=4
xmc2 o1n ncas f2 vss sg13_lv_nmos w=20u l=0.5u ng=4

* pmos cascodes
* 100 uA, gm/ID about 13 at L = 0.5 um
xmd1 o1p pcas t1 vdd sg13_lv_pmos w=80u l=0.5u ng=8
xmd2 o1n pcas t2 vdd sg13_lv_pmos w=80u l=0.5u ng=8

* top sources
* 100 uA, 5 units; a low gm/ID keeps their noise under the pair's
xmu1 t1 pb vdd vdd sg13_lv_pmos w=120u l=1u ng=30
xmu2 t2 pb vdd vdd sg13_lv_pmos w=120u l=1u ng=30

* compensation
* 16 pF per side sets the main-loop crossover near 30 MHz
xcc1 o1p vss cap_cmim w=103u l=103u
xcc2 o1n vss cap_cmim w=103u l=103u
.ends tia_inp
