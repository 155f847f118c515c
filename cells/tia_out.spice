* tia_out class-AB output stage
.subckt tia_out vi vo vs vr nb pb vdd vddo vss

* output devices
* Iq about 200 uA each at gm/ID 17 (MP 1.0 A/m, MN 3.5 A/m, L = 0.3 um), so that
* T = mu (gmp + gmn) RL / G reaches 4 at tt; MP alone on vddo
xmp vo gp vddo vddo sg13_lv_pmos w=216u l=0.3u ng=24
xmn vo gn vss vss sg13_lv_nmos w=66u l=0.3u ng=12

* divider, G = 1 + R1/R2 = 5
* five equal 4 kohm segments, so the ratio holds over the sheet and head resistance:
* R1 is four in series from the sensed output, R2 one to vr
xr1a vs x1 vss rppd w=1u l=15.3u
xr1b x1 x2 vss rppd w=1u l=15.3u
xr1c x2 x3 vss rppd w=1u l=15.3u
xr1d x3 x vss rppd w=1u l=15.3u
xr2 x vr vss rppd w=1u l=15.3u
* about 55 fF across R1: its zero cancels the pole of the divider tap at the EA pair gates
xcff vs x cap_cmim w=6u l=6u

* pmos-side error amplifier
* nmos pair at the 0.67 V interface level, 32 uA each at gm/ID 15.5, WL = 20 um2 for
* offset; its pmos mirror (gm/ID 10) sits near the MP gate level, so it needs no folding.
* Iq moves 8.5 uA per mV of offset between the two amplifiers (mu gm/2 of the output
* devices), so the mirrors take 4.3 um2 each: shorter ones leave 15 % sigma in Iq, longer
* ones cost the local loops their margin at ff_cold
xpt pt nb vss vss sg13_lv_nmos w=12u l=1u ng=6
xpa pd x pt vss sg13_lv_nmos w=20u l=1u ng=4
xpb gp vi pt vss sg13_lv_nmos w=20u l=1u ng=4
xpc pd pd vdd vdd sg13_lv_pmos w=10.2u l=0.42u ng=4
xpe gp pd vdd vdd sg13_lv_pmos w=10.2u l=0.42u ng=4

* nmos-side error amplifier
* the same pair, folded through two pmos mirrors and an nmos mirror (all gm/ID 10)
* down to the MN gate level; the nmos mirror at L = 1.4 um keeps the sink loop's gain at
* ss_cold and its offset share as small as the pmos mirrors'
xnt nt nb vss vss sg13_lv_nmos w=12u l=1u ng=6
xna na x nt vss sg13_lv_nmos w=20u l=1u ng=4
xnb nc vi nt vss sg13_lv_nmos w=20u l=1u ng=4
xnc na na vdd vdd sg13_lv_pmos w=10.2u l=0.42u ng=4
xnd nc nc vdd vdd sg13_lv_pmos w=10.2u l=0.42u ng=4
xne gn na vdd vdd sg13_lv_pmos w=10.2u l=0.42u ng=4
xnf nm nc vdd vdd sg13_lv_pmos w=10.2u l=0.42u ng=4
xng nm nm vss vss sg13_lv_nmos w=8.4u l=1.4u ng=3
xnh gn nm vss vss sg13_lv_nmos w=8.4u l=1.4u ng=3

* gain resistors
* mu = gm_EA Rmu, about 0.45 mS times 11.2 kohm = 5 at tt; gm_EA falls with temperature
xrmp gp gpr vss rppd w=1u l=43.3u
xrmn gn gnr vss rppd w=1u l=43.3u

* pmos replica, k = 4
* 31 uA at gm/ID 19: the 44 uA sink less the 13 uA that the follower passes. The 2 uA
* that the follower's source leaves flows through Rmu into the amplifier output and sets
* gp 30 mV below gpr, so MP carries 6.4 times the replica current, not 4
xmpr ap gpr vdd vdd sg13_lv_pmos w=54u l=0.3u ng=6
xpsk ap nb vss vss sg13_lv_nmos w=8.4u l=1u ng=4

* replica drain held near the output level
* a flipped follower: vr less one VGS puts ap at 0.32 to 0.43 V over the corners, so
* the replica's VSD follows vdd as MP's does; the sink width trims typical Iq to 200 uA
xpls gpr pb vdd vdd sg13_lv_pmos w=8.4u l=0.5u ng=4
xmlc gpr vr ap vss sg13_lv_nmos w=2u l=0.5u ng=1

* nmos replica, k = 4
* 40 uA at gm/ID 18 in a diode: VDS = VGS, 0.35 V against the 0.4 V of MN at idle
xmnr gnr gnr vss vss sg13_lv_nmos w=16.5u l=0.3u ng=3
xnsr gnr pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10

* miller capacitors
* about 90 fF each: with the feed-forward capacitor across R1 the local loops keep
* 52 deg at ff_cold, and the closed stage stays fast enough for the main loop (56 deg)
xcmp gp vo cap_cmim w=7.5u l=7.5u
xcmn gn vo cap_cmim w=7.5u l=7.5u

.ends tia_out
