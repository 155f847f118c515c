* tia_fb feedback network
.subckt tia_fb a b vss
* 2.000 kohm at typical: 129.2 ohm/um + 35 ohm of heads at w = 2 um
xrf a b vss rppd w=2u l=15.21u
* 3.0 pF, 1.5 fF/um2 plus the perimeter term
xcf a b cap_cmim w=44.7u l=44.7u
.ends tia_fb
