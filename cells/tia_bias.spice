* tia_bias bias distribution
.subckt tia_bias ibias nb pb nbi pbi ncas pcas vr vdd vss

* input diode, kept off the bias lines
* 20 uA at 5 A/m, gm/ID 10 at L = 1 um
xmn0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xmn1 pb ibias vss vss sg13_lv_nmos w=4u l=1u ng=2
xmn3 pbi ibias vss vss sg13_lv_nmos w=4u l=1u ng=2

* output-stage pmos reference
* 20 uA at 1.67 A/m, gm/ID about 12 at L = 0.5 um; every pb mirror keeps this density
xmp0 pb pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6

* output-stage nmos reference
* 20 uA at 5 A/m; every nb mirror keeps this density and its 2 um finger
xmp1 nb pb vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6
xmnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2

* stage-1 pmos reference
* 20 uA at 0.83 A/m, gm/ID about 12 at L = 1 um, 4 um fingers; long for flicker.
* stage 1 and the cmfb have lines of their own: their drains follow the input and
* output common mode, and on a shared line that swing reaches the output-stage
* replicas through Cgd
xmp4 pbi pbi vdd vdd sg13_lv_pmos w=24u l=1u ng=6

* stage-1 nmos reference
* 20 uA at 2.5 A/m, gm/ID about 10 at L = 2 um, 2 um fingers; long for flicker
xmp5 nbi pbi vdd vdd sg13_lv_pmos w=24u l=1u ng=6
xmni nbi nbi vss vss sg13_lv_nmos w=8u l=2u ng=4

* cascode gates
* ncas: 20 uA in a narrow diode, VGS about 0.7 V, so the folding node keeps 0.3 V
xmp2 ncas pbi vdd vdd sg13_lv_pmos w=24u l=1u ng=6
xmnc ncas ncas vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1
* pcas: 20 uA in a narrow diode, VSG about 0.78 V, so the top sources keep 0.3 V
xmn2 pcas nb vss vss sg13_lv_nmos w=4u l=1u ng=2
xmpc pcas pcas vdd vdd sg13_lv_pmos w=1.4u l=0.5u ng=1

* divider reference vr
* 109 uA in, 33 uA leaves through the two dividers; the diode at gm/ID 11 plus the
* drop puts vr at 0.73 V and tracks the VGS of the EA pairs
xmp3 vr pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=30
xmnr vr vr nr vss sg13_lv_nmos w=20u l=1u ng=4
xrr nr vss vss rppd w=1u l=16.1u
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
xcnc ncas vss cap_cmim w=36.5u l=36.5u
.ends tia_bias
