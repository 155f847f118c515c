* tia_fb switched feedback network
.subckt tia_fb ap bp an bn glo vdd vss

* high step, both sides
* 2.000 kohm at typical: 129.2 ohm/um + 35 ohm of heads at w = 2 um. Each resistor is two
* equal segments in series, as drawn (layout/tia_fb.py interleaves the segments of both sides
* and both steps in common centroid): 2 x (129.2 x 7.47 + 35) = 2000.2 ohm, where one
* 15.21 um device gave 2000.1 ohm; LVS compares the merged length
xrf1pa ap mf1p vss rppd w=2u l=7.47u
xrf1pb mf1p bp vss rppd w=2u l=7.47u
xrf1na an mf1n vss rppd w=2u l=7.47u
xrf1nb mf1n bn vss rppd w=2u l=7.47u
* 3.0 pF, 1.5 fF/um2 plus the perimeter term; Rf Cf matches the source's Rs Cs
xcf1p ap bp cap_cmim w=44.7u l=44.7u
xcf1n an bn cap_cmim w=44.7u l=44.7u

* low-step branches
* Rf2 equal to Rf1 (the same two segments each). Cf2 at 3.6 pF raises Rf Cf from
* 6.0 to 6.6 ns, towards the source's Rs Cs with bcs passives: with tia_inp's input network
* it moves margin from ff_cold to ff_hot, 58.3 and 57.2 deg where Cf2 = Cf1 gave 60.6 and
* 55.8; at 4 pF ff_cold falls to 55.8 deg
xrf2pa sp mf2p vss rppd w=2u l=7.47u
xrf2pb mf2p bp vss rppd w=2u l=7.47u
xrf2na sn mf2n vss rppd w=2u l=7.47u
xrf2nb mf2n bn vss rppd w=2u l=7.47u
xcf2p sp bp cap_cmim w=48.9u l=48.9u
xcf2n sn bn cap_cmim w=48.9u l=48.9u

* switches at the virtual-ground end
* both terminals sit within a few mV of the 0.4 V input level, so VGS is vdd - 0.4 V
* and Ron stays flat over the swing: 22 ohm at ss_cold, the worst corner, against 25 ohm.
* The drain junction and overlap at the input cost the high step's margin 0.04 deg for
* every 40 um, so the width stops there; the drain holds only the inner diffusions
xswp ap lo sp vss sg13_lv_nmos w=200u l=0.13u ng=20
xswn an lo sn vss sg13_lv_nmos w=200u l=0.13u ng=20

* select buffer
* glo drives one small gate; the second inverter drives both switch gates together
xi1n glob glo vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xi1p glob glo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xi2n lo glob vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xi2p lo glob vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends tia_fb
