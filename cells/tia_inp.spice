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
* the low step's feedback factor is 0.167 against 0.091, which would move the main-loop
* crossover up by about 1.8 times. 9.6 pF more a side (a third of Cc) holds it to 1.3 to
* 1.4 times, 52 deg at ff_cold. Noise sets the size: the output stage's noise reaches the
* input through the admittance at o1, and +60 % of Cc gives 19.7 pA/rtHz at ss_hot, over
* the low step's budget of 19.5
xcs1 o1p zs1 cap_cmim w=80u l=80u
xcs2 o1n zs2 cap_cmim w=80u l=80u

* zero resistors
* 278 ohm and half the switch put each branch's zero at 49 to 56 MHz, near the low step's
* highest crossover (50 MHz at ff_cold); larger resistors cost ff_cold its margin
xrs1 zs1 ms1 vss rppd w=10u l=10.5u
xrs2 zs2 ms2 vss rppd w=10u l=10.5u

* switch between the two branches
* their far ends meet at a point that is ground to the differential signal, so the common
* mode sees no added capacitance, and no charge moves at the edge: each capacitor holds
* about 0 V in both steps. Both ends sit at o1's level (0.64 to 0.68 V), where an nmos
* would not turn on at 1.08 V; this pmos has 119 ohm at ss_cold, half of it in each branch
xss ms1 glob ms2 vdd sg13_lv_pmos w=200u l=0.13u ng=20

* ties to o1
* 1.5 to 3.6 Mohm from each far plate to its own o1, so that the plate never floats; at the
* high step a capacitor then carries only the current of its far plate's wiring
xtp zs1 vss o1p vdd sg13_lv_pmos w=0.15u l=10u ng=1
xtn zs2 vss o1n vdd sg13_lv_pmos w=0.15u l=10u ng=1

* select buffer
* one inverter: the switch is on with its gate low, at the low step
xi1n glob glo vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi1p glob glo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* estimated wire loads, until the block is drawn
* inputs across the pair, folding nodes across pair and sinks, outputs to tia_out
cwip inp vss 100f
cwin inn vss 100f
cwf1 f1 vss 50f
cwf2 f2 vss 50f
cwo1p o1p vss 30f
cwo1n o1n vss 30f
* switched branches to the switch between them, the select line
cwms1 ms1 vss 20f
cwms2 ms2 vss 20f
cwglob glob vss 10f
.ends tia_inp
