* tia_out class-AB output stage
.subckt tia_out vi vo vs vr nb pb vdd vddo vss

* output devices
* Iq about 215 uA each at gm/ID 17 (MP 1.0 A/m, MN 3.5 A/m, L = 0.3 um), so that
* T = mu (gmp + gmn) RL / G reaches 4 at tt; MP alone on vddo
xmp vo gp vddo vddo sg13_lv_pmos w=216u l=0.3u ng=24
xmn vo gn vss vss sg13_lv_nmos w=66u l=0.3u ng=12

* divider, G = 1 + R1/R2 = 5
* R1 16 kohm from the sensed output, R2 4 kohm to vr
xr1 vs x vss rppd w=1u l=62u
xr2 x vr vss rppd w=1u l=15.3u

* pmos-side error amplifier
* nmos pair at the 0.67 V interface level, 32 uA each at gm/ID 15.5, WL = 20 um2 for
* offset; its pmos mirror (gm/ID 10) sits near the MP gate level, so it needs no folding
xpt pt nb vss vss sg13_lv_nmos w=12u l=1u ng=6
xpa pd x pt vss sg13_lv_nmos w=20u l=1u ng=4
xpb gp vi pt vss sg13_lv_nmos w=20u l=1u ng=4
xpc pd pd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xpe gp pd vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4

* nmos-side error amplifier
* the same pair, folded through two pmos mirrors and an nmos mirror (all gm/ID 10)
* down to the MN gate level
xnt nt nb vss vss sg13_lv_nmos w=12u l=1u ng=6
xna na x nt vss sg13_lv_nmos w=20u l=1u ng=4
xnb nc vi nt vss sg13_lv_nmos w=20u l=1u ng=4
xnc na na vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xnd nc nc vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xne gn na vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xnf nm nc vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xng nm nm vss vss sg13_lv_nmos w=6u l=1u ng=3
xnh gn nm vss vss sg13_lv_nmos w=6u l=1u ng=3

* gain resistors
* mu = gm_EA Rmu, about 0.45 mS times 11.2 kohm = 5 at tt; gm_EA falls with temperature
xrmp gp gpr vss rppd w=1u l=43.3u
xrmn gn gnr vss rppd w=1u l=43.3u

* pmos replica, k = 4
* 37 uA at gm/ID 19; 11 uA through 35 kohm lifts the gate 0.33 V over the drain, so the
* replica sees VSD = VSG + 0.33 V, the 0.8 V of MP at idle and typical supply
xmpr ap gpr vdd vdd sg13_lv_pmos w=54u l=0.3u ng=6
xpls gpr pb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3
xrls gpr ap vss rppd w=0.5u l=68.6u
xpsk ap nb vss vss sg13_lv_nmos w=8u l=1u ng=4

* nmos replica, k = 4
* 40 uA at gm/ID 18 in a diode: VDS = VGS, 0.35 V against the 0.4 V of MN at idle
xmnr gnr gnr vss vss sg13_lv_nmos w=16.5u l=0.3u ng=3
xnsr gnr pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10

* miller capacitors
* 0.15 pF each: the local loops keep 45 deg at ff_cold, and the closed stage stays
* fast enough for the main loop
xcmp gp vo cap_cmim w=10u l=10u
xcmn gn vo cap_cmim w=10u l=10u

* estimated wire loads, until the block is drawn
* gate lines across the output devices, and the output to its pin
cwgp gp vss 20f
cwgn gn vss 20f
cwvo vo vss 50f
.ends tia_out
