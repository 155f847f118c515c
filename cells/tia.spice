* tia transimpedance amplifier
.subckt tia inp inn outp outn vcm ibias glo vdd vss
xbias ibias nb pb nbi pbi ncas pcas vr vdd vss tia_bias
xinp inp inn o1p o1n cmc nbi pbi ncas pcas glo vdd vss tia_inp
xoutp o1p outp outp vr nb pb vdd vdd vss tia_out
xoutn o1n outn outn vr nb pb vdd vdd vss tia_out
xcmfb outp outn vcm cmc pbi vdd vss tia_cmfb
xfb inp outp inn outn glo vdd vss tia_fb
.ends tia
