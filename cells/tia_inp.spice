* tia_inp input stage
.subckt tia_inp inp inn o1p o1n cmc nb pb ncas pcas glo vdd vss

* tail
* 1.53 mA at the stage-1 pmos line density (gm/ID 12); the wide pair's small VSG
* leaves 43 mV above vdss at ss_cold
xmt ts pb vdd vdd sg13_lv_pmos w=1700u l=1u ng=425

* pmos pair
* 765 uA each at gm/ID 20, and 719 uA at gm/ID 16 at ss_hot, so gm1 = 11.6 mS at 125 C.
* L = 0.5 um: at 0.6 um (same W/L) the larger Cgs and drain overlap cost 3 deg of
* main-loop margin for 0.45 pA/rtHz less flicker noise at ss_hot
xm1 f1 inp ts vdd sg13_lv_pmos w=2000u l=0.5u ng=200
xm2 f2 inn ts vdd sg13_lv_pmos w=2000u l=0.5u ng=200

* folding sinks
* 830 uA each at gm/ID 10, L = 2 um for flicker: 673 uA fixed and about 156 uA
* steered by cmc, which keeps the cmfb at its balance point; mirrors keep the 2 um
* finger of the reference, since narrow-width effects move VT
xms1 f1 nb vss vss sg13_lv_nmos w=246u l=2u ng=123
xms2 f2 nb vss vss sg13_lv_nmos w=246u l=2u ng=123
xmk1 f1 cmc vss vss sg13_lv_nmos w=72u l=2u ng=36
xmk2 f2 cmc vss vss sg13_lv_nmos w=72u l=2u ng=36

* nmos cascodes
* 63 uA at gm/ID 24 (19 at ss_hot), L = 0.5 um; weak inversion keeps vdss at 0.15 V
* at 125 C and puts the folding-node pole (1.5 pF) at 160 MHz, 220 MHz at ff_cold
xmc1 o1p ncas f1 vss sg13_lv_nmos w=100u l=0.5u ng=10
xmc2 o1n ncas f2 vss sg13_lv_nmos w=100u l=0.5u ng=10

* pmos cascodes
* 63 uA at gm/ID 24 (19 at ss_hot), L = 0.5 um, vdss 0.15 V at 125 C
xmd1 o1p pcas t1 vdd sg13_lv_pmos w=400u l=0.5u ng=40
xmd2 o1n pcas t2 vdd sg13_lv_pmos w=400u l=0.5u ng=40

* top sources
* 63 uA at gm/ID 22 (18 at ss_hot), L = 1 um; a smaller branch current lowers their
* noise but also the cascodes' gm and the folding-node pole. Weak inversion gives
* vdss 0.15 V at 125 C against 0.20 V at the pbi density: above o1 the cascode and
* the top source share 0.33 V at the high swing peak of ss_hot
xmu1 t1 pt vdd vdd sg13_lv_pmos w=504u l=1u ng=126
xmu2 t2 pt vdd vdd sg13_lv_pmos w=504u l=1u ng=126

* top-source reference
* 6 uA from the sink line into a diode at the top sources' density, beside them
xmut pt pt vdd vdd sg13_lv_pmos w=48u l=1u ng=12
xmbt pt nb vss vss sg13_lv_nmos w=2u l=2u ng=1
xcpt pt vdd cap_cmim w=57u l=57u

* compensation
* 28 pF per side sets the main-loop crossover near 25 MHz at tt and 38 MHz at ff_cold;
* 61 ohm in series adds a zero near 93 MHz, which gives back the phase that the wider
* pair's folding-node capacitance and input capacitance take
xcc1 o1p z1 cap_cmim w=136.3u l=136.3u
xrz1 z1 vss vss rppd w=10u l=2.1u
xcc2 o1n z2 cap_cmim w=136.3u l=136.3u
xrz2 z2 vss vss rppd w=10u l=2.1u

* compensation switched in at the low step
* the low step's feedback factor is nearly twice the high step's, so the crossover
* would move up: about 60 % more Cc brings it back. Its own zero resistor keeps the
* zero where the fixed part has it, counting the switch's Ron
xcs1 o1p zs1 cap_cmim w=105.6u l=105.6u
xrs1 zs1 ds1 vss rppd w=10u l=2.1u
xss1 ds1 lo vss vss sg13_lv_nmos w=40u l=0.13u ng=4
xcs2 o1n zs2 cap_cmim w=105.6u l=105.6u
xrs2 zs2 ds2 vss rppd w=10u l=2.1u
xss2 ds2 lo vss vss sg13_lv_nmos w=40u l=0.13u ng=4

* far plates tied to o1 when switched out, so they never float
xts1 zs1 lo o1p vdd sg13_lv_pmos w=2u l=0.13u ng=1
xts2 zs2 lo o1n vdd sg13_lv_pmos w=2u l=0.13u ng=1

* select buffer
xi1n glob glo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p glob glo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n lo glob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi2p lo glob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* estimated wire loads, until the block is drawn
* inputs across the pair, folding nodes across pair and sinks, outputs to tia_out
cwip inp vss 100f
cwin inn vss 100f
cwf1 f1 vss 50f
cwf2 f2 vss 50f
cwo1p o1p vss 30f
cwo1n o1n vss 30f
.ends tia_inp
