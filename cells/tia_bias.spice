* tia_bias bias distribution
.subckt tia_bias ibias nb pb nbi pbi ncas pcas vr vdd vss

* input diode, kept off the bias lines
* 20 uA at 5 A/m, gm/ID 10 at L = 1 um; the stage-1 line takes half of it
xmn0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xmn1 pbc ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
* cascode of the pb line's source: its drain sits at the folding-node level at every
* supply, where it followed vdd and moved the output stage's replica currents 8 %
* between 1.08 and 1.32 V
xmn1c pb ncas pbc vss sg13_lv_nmos w=20u l=0.5u ng=4
xmn3 pbi ibias vss vss sg13_lv_nmos w=2u l=1u ng=1

* output-stage pmos reference
* 20 uA at 1.67 A/m, gm/ID about 12 at L = 0.5 um; every pb mirror keeps this density
xmp0 pb pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6

* output-stage nmos reference
* 20 uA at 5 A/m; every nb mirror keeps this density and its 2 um finger
xmp1 nb pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6
xmnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2

* stage-1 pmos reference
* 10 uA at 0.83 A/m, gm/ID about 12 at L = 1 um, 4 um fingers; long for flicker.
* stage 1 and the cmfb have lines of their own: their drains follow the input and
* output common mode, and on a shared line that swing reaches the output-stage
* replicas through Cgd
xmp4 pbi pbi vdd vdd sg13_lv_pmos w=12u l=1u ng=3

* stage-1 nmos reference
* 10 uA at 2.5 A/m, gm/ID about 10 at L = 2 um, 2 um fingers; long for flicker
xmp5 nbi pbi vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xmni nbi nbi vss vss sg13_lv_nmos w=4u l=2u ng=2

* nmos cascode gate
* 7 uA through a replica of the nmos cascodes at 1.7 times their density, over 41 kohm:
* the folding nodes sit at the drop, 0.32 to 0.36 V at every corner, and the replica's
* source sees the cascodes' body bias
xmp2 ncas pbi vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmnc ncas ncas nc vss sg13_lv_nmos w=7u l=0.5u ng=1
xrnc nc vss vss rppd w=1u l=160u

* pmos cascode gate
* 12 uA from the nb line through 14 kohm, then a replica of the pmos cascodes at their
* density: the top sources keep the drop, 0.16 to 0.18 V against a vdss of 0.15 V at
* 125 C, and the cascodes take what is left above o1
xmn2 pcas nb vss vss sg13_lv_nmos w=2u l=1u ng=1
xrpc vdd pc vss rppd w=1u l=54.5u
xmpc pcas pcas pc vdd sg13_lv_pmos w=70u l=0.5u ng=7

* divider reference vr
* 55 uA in from a line of its own, 33 uA leaves through the two dividers. The 21 uA
* diode at gm/ID 16 and the 18 kohm drop keep vr within 8 mV of the earlier 109 uA
* branch (0.73 V at tt) at every corner; on pbi the stage-1 and cmfb drain swing
* reached vr through the shared line and closed a common-mode loop around the
* output stages
xmn4 pr ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmp6 pr pr vdd vdd sg13_lv_pmos w=12u l=1u ng=3
xmp3 vr pr vdd vdd sg13_lv_pmos w=60u l=1u ng=15
xmnr vr vr nr vss sg13_lv_nmos w=16u l=1u ng=4
xrr nr vss vss rppd w=1u l=69.3u
* 20 pF decoupling
xcr vr vss cap_cmim w=115u l=115u

* estimated wire load, until the block is drawn
* vr runs to both output stages
cwvr vr vss 50f

* bias line decoupling
* the lines feed drains that swing with the outputs; without these the common-mode
* output loop couples into the lines through Cgd and peaks near 1 MHz
xcpb pb vdd cap_cmim w=141u l=141u
xcpi pbi vdd cap_cmim w=141u l=141u
xcnb nb vss cap_cmim w=81.6u l=81.6u
xcni nbi vss cap_cmim w=81.6u l=81.6u
xcpc pcas vdd cap_cmim w=36.5u l=36.5u
xcpr pr vdd cap_cmim w=57u l=57u
xcnc ncas vss cap_cmim w=36.5u l=36.5u
.ends tia_bias
