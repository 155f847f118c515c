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
* about 80 fF across R1: its zero cancels the pole of the divider tap at the EA pair gate
xcff vs x cap_cmim w=7.3u l=7.3u

* error amplifier, one input pair for both gates
* an offset of the pair moves both gates alike, which the loops take out, so Iq sees only
* the copies of each kind against each other
* tail: 67 uA from the nb line, 2 um fingers as its reference
xet et nb vss vss sg13_lv_nmos w=14u l=1u ng=7
* pair: 35 uA each at gm/ID 19; wider is quieter, but at ss_hot the pair then leaves
* saturation at the swing peaks (its drains sit one pmos VSG under vdd)
xea da x et vss sg13_lv_nmos w=40u l=1u ng=8
xeb db vi et vss sg13_lv_nmos w=40u l=1u ng=8
* pmos loads, diodes: gm/ID 12; L = 0.42 um keeps the mirror poles above 300 MHz
xla da da vdd vdd sg13_lv_pmos w=19.2u l=0.42u ng=6
xlb db db vdd vdd sg13_lv_pmos w=19.2u l=0.42u ng=6

* copies to the gates
* pmos copies of da source into both gates, nmos copies of db sink from both. The copy
* beside each gate sits at that gate's level; the far one sits behind a cascode whose
* source is held at the same level, so both copies of a kind see one VDS over the corners
* (gp lies 0.13 to 0.75 V above gn)
* pmos copies: gm/ID 12 as the loads, 8 um2 each for matching
xcpp gp da vdd vdd sg13_lv_pmos w=19.2u l=0.42u ng=6
xcpn pk da vdd vdd sg13_lv_pmos w=19.2u l=0.42u ng=6
xkpn gn cp pk vdd sg13_lv_pmos w=24u l=0.3u ng=4
xcpm nm db vdd vdd sg13_lv_pmos w=19.2u l=0.42u ng=6
* nmos copies: gm/ID 12.7, so the near one keeps 36 mV over vdss at gn = 0.24 V at
* ff_hot; 12 um2 each. Longer devices slow the nm node and cost the local loops
xdnm nm nm vss vss sg13_lv_nmos w=12u l=1u ng=4
xcnn gn nm vss vss sg13_lv_nmos w=12u l=1u ng=4
xcnp nk nm vss vss sg13_lv_nmos w=12u l=1u ng=4
xknp gp cn nk vss sg13_lv_nmos w=16u l=0.3u ng=4

* cascode gates
* each a stack of a diode at its output device's density and one at its cascode's, so the
* far copy's drain lies one output-device VGS from its rail, as the near copy's does. At
* ss_cold cp falls to 40 mV and its sink leaves saturation; the stack then runs on less
* current, which moves its level by a few mV
xbcn cn pb vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xlcn cn cn sn vss sg13_lv_nmos w=1.35u l=0.3u ng=1
xsn sn sn vss vss sg13_lv_nmos w=1.1u l=0.3u ng=1
xbcp cp nb vss vss sg13_lv_nmos w=1u l=1u ng=1
xlcp cp cp sp vdd sg13_lv_pmos w=3u l=0.3u ng=1
xsp sp sp vdd vdd sg13_lv_pmos w=4.5u l=0.3u ng=1

* gain resistors
* mu = gm_EA Rmu, 0.66 mS times 7.5 kohm = 4.9 at tt. The gate swing is the tail
* current times Rmu, 0.5 V, which carries the 0.52 mA sinking peak at ss_cold 1.08 V
xrmp gp gpr vss rppd w=1u l=28.75u
xrmn gn gnr vss rppd w=1u l=28.75u

* pmos replica, k = 4
* 55 uA at gm/ID 17: the 69 uA sink less the 14 uA that the follower passes. The sink
* width sets typical Iq to 208 uA, which centres the 30-seed runs at ss_cold 1.08 V and
* ff_hot 1.32 V in the 130 to 270 uA window
xmpr ap gpr vdd vdd sg13_lv_pmos w=54u l=0.3u ng=6
xpsk ap nb vss vss sg13_lv_nmos w=13.8u l=1u ng=6

* replica drain held near the output level
* a flipped follower from cn: ap lies near the nmos gate level, 0.47 V at ss_cold and
* 0.32 V at ff_hot, so the replica's VSD follows vdd as MP's does and the corner spread
* of the sink and of MP against MPR shrinks (Iq 0.85 to 1.13 of typical)
xpls gpr pb vdd vdd sg13_lv_pmos w=8.4u l=0.5u ng=4
xmlc gpr cn ap vss sg13_lv_nmos w=8u l=0.5u ng=4

* nmos replica, k = 4
* 47 uA at gm/ID 17.5 in a diode: VDS = VGS, 0.36 V against the 0.4 V of MN at idle
xmnr gnr gnr vss vss sg13_lv_nmos w=16.5u l=0.3u ng=3
xnsr gnr pb vdd vdd sg13_lv_pmos w=28u l=0.5u ng=14

* miller capacitors
* about 130 fF each: with the feed-forward capacitor across R1 the local loops keep
* 54 deg at ff_cold, and the closed stage stays fast enough for the main loop (59 deg)
xcmp gp vo cap_cmim w=9.2u l=9.2u
xcmn gn vo cap_cmim w=9.2u l=9.2u

.ends tia_out
