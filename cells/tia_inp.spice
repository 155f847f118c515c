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
* each Cc is four 68.15 um units (the kit allows 5625 um2 a MIM device), the
* area of one 136.3 um square
xcc1a o1p z1 cap_cmim w=68.15u l=68.15u
xcc1b o1p z1 cap_cmim w=68.15u l=68.15u
xcc1c o1p z1 cap_cmim w=68.15u l=68.15u
xcc1d o1p z1 cap_cmim w=68.15u l=68.15u
xrz1 z1 vss vss rppd w=10u l=2.1u
xcc2a o1n z2 cap_cmim w=68.15u l=68.15u
xcc2b o1n z2 cap_cmim w=68.15u l=68.15u
xcc2c o1n z2 cap_cmim w=68.15u l=68.15u
xcc2d o1n z2 cap_cmim w=68.15u l=68.15u
xrz2 z2 vss vss rppd w=10u l=2.1u

* input network switched in at the low step
* the low step's feedback factor is 0.167 against 0.091, which would move the main-loop
* crossover up by about 1.8 times. A series RC across the inputs brings the factor back
* down above the network's zero; capacitance at o1 did it by lowering stage 1's gain, which
* also referred the output stage's noise to the input. 52 pF a side (26 pF across the
* inputs) adds 0.33 mS at 1 MHz to the 6 mS that refer the stage's noise to the input:
* 19.35 pA/rtHz at ss_hot and 57 deg at the thinnest corner; 58 pF gives 19.39 for 0.4 to
* 1.2 deg more. The input is the top plate
* nine 62 um units a side, the area of one 186 um square
xcn1a inp zn1 cap_cmim w=62u l=62u
xcn1b inp zn1 cap_cmim w=62u l=62u
xcn1c inp zn1 cap_cmim w=62u l=62u
xcn1d inp zn1 cap_cmim w=62u l=62u
xcn1e inp zn1 cap_cmim w=62u l=62u
xcn1f inp zn1 cap_cmim w=62u l=62u
xcn1g inp zn1 cap_cmim w=62u l=62u
xcn1h inp zn1 cap_cmim w=62u l=62u
xcn1i inp zn1 cap_cmim w=62u l=62u
xcn2a inn zn2 cap_cmim w=62u l=62u
xcn2b inn zn2 cap_cmim w=62u l=62u
xcn2c inn zn2 cap_cmim w=62u l=62u
xcn2d inn zn2 cap_cmim w=62u l=62u
xcn2e inn zn2 cap_cmim w=62u l=62u
xcn2f inn zn2 cap_cmim w=62u l=62u
xcn2g inn zn2 cap_cmim w=62u l=62u
xcn2h inn zn2 cap_cmim w=62u l=62u
xcn2i inn zn2 cap_cmim w=62u l=62u

* zero resistors
* 200 ohm a side, as the source's: above the network's zero (15 MHz) the factor falls back
* to the high step's, under the low step's crossover (24 to 53 MHz). Without it the factor
* lags 8 to 18 deg more; 180 ohm costs ff_hot 0.7 deg and 220 ohm ff_cold 1.9 deg
xrn1 zn1 mn1 vss rppd w=10u l=7.47u
xrn2 zn2 mn2 vss rppd w=10u l=7.47u

* switch between the two sides
* their switch nodes meet at a point that is ground to the differential signal, and no
* charge moves at the edge: each capacitor holds about 0 V in both steps. Both terminals
* sit near the 0.4 V input level, so an nmos with its gate at vdd turns on at 1.08 V:
* 24 ohm at ss_cold and 6 ohm at ff_hot beside the 400 ohm of the two resistors
xsn mn1 lo mn2 vss sg13_lv_nmos w=200u l=0.13u ng=20

* ties to the inputs
* 0.7 to 2.6 Mohm (ff_cold to ss_hot) from each far plate to its own input, so that the
* plate never floats and the switch stays off at the high step; a capacitor then carries
* only the current of its far plate's parasitics. An nmos with its gate at vdd, since a
* pmos with its gate at vss is off at the inputs' 0.4 V (10 Mohm to 3 Gohm)
xtn1 zn1 vdd inp vss sg13_lv_nmos w=0.15u l=40u ng=1
xtn2 zn2 vdd inn vss sg13_lv_nmos w=0.15u l=40u ng=1

* select buffer
* glo drives one small gate; the second inverter drives the switch gate, on at the low step
xi1n glob glo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p glob glo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n lo glob vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi2p lo glob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends tia_inp
