# Crossings of the specification's ranges

The specification's ranges (process, supply 1.08 to 1.32 V, -40 to 125 C, passives) allow
corners that the five sign-off corners do not take. Each bench of the amplifier was run once,
outside CI, at the crossings below, on 2026-12-25, before the second gain step; the runs after
it and after the shared error-amplifier pair are the sections that follow, and the last one
gives the loop and noise benches after the input side was drawn. The mode change's
common-mode excursion (glitch_cm) is not given at the crossings: the two runs that took it read
it on a 1 ns grid, which cuts its spike of under 2 ns at the glo edge, and they were not run
again.

```
make crossings
# = signoff sim benches/crossings.toml ac loop ealoop cmloop noise thd idle iq \
#     --corner x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_sf,x_fs --samples 0
```

`benches/crossings.toml` includes `signoff/tia.toml` and adds the five corners; it is not a
sign-off configuration of its own. View: tia_out extracted from its drawing
(`layout/tia_out.py`, `make layout`), every other block from its schematic.

| corner | process | vdd | temp | passives | what it crosses |
|---|---|---|---|---|---|
| x_ss_cold_bcs | ss | 1.08 V | -40 C | bcs | slow and cold at low supply, passives against the transistors |
| x_ff_hot_low | ff | 1.08 V | 125 C | bcs | fast and hot at low supply |
| x_ff_cold_wcs | ff | 1.32 V | -40 C | wcs | fast and cold at high supply, passives against the transistors |
| x_sf | sf | 1.20 V | 27 C | typical | slow NMOS, fast PMOS: the output devices against each other |
| x_fs | fs | 1.20 V | 27 C | typical | fast NMOS, slow PMOS |

## Figures

| figure | limit | x_ss_cold_bcs | x_ff_hot_low | x_ff_cold_wcs | x_sf | x_fs |
|---|---|---|---|---|---|---|
| zt error at 100 kHz (%) | ±1 | -0.246 | -0.477 | -0.279 | -0.343 | -0.330 |
| bandwidth (MHz) | ≥ 10 | 32.8 | 25.5 | 17.6 | 21.9 | 21.7 |
| zin at 1 MHz (ohm) | ≤ 30 (stretch) | 10.9 | 17.3 | 12.5 | 14.8 | 14.6 |
| zt at 100 kHz (dBohm) | 65.8 to 66.2 at tt only | 65.03 | 65.24 | 66.74 | 65.99 | 65.99 |
| main loop pm (deg) | ≥ 50 | 59.3 | 61.3 | 78.3 | 68.2 | 69.0 |
| local loops at idle (deg) | ≥ 45 | 60.7 | 68.5 | 55.9 | 62.7 | 61.8 |
| local loops sourcing (deg) | ≥ 45 | 60.8 | 68.5 | 56.8 | 62.8 | 62.1 |
| local loops sinking (deg) | ≥ 45 | 58.8 | 66.9 | 54.9 | 61.5 | 60.6 |
| common-mode loop pm (deg) | ≥ 45 | 96.7 | 86.6 | 81.6 | 85.5 | 84.9 |
| input noise at 1 MHz (pA/rtHz) | ≤ 20 | 11.7 | 16.9 | 10.9 | 13.5 | 13.6 |
| THD at 1 MHz, 1.0 Vpp (dB) | ≤ -50 | -92.7 | -71.3 | -80.5 | -80.5 | -78.7 |
| fundamental against Id Rf (%) | ±3 | -0.27 | -0.50 | -0.42 | -0.42 | -0.42 |
| supply power (mW) | ≤ 3.6 at tt only | 2.65 | 3.23 | 4.23 | 3.44 | 3.48 |
| output common mode less vcm (mV) | ±20 | -1.1 | -4.0 | -2.9 | -1.8 | -2.9 |
| Iq at 1.08 V (uA) | 130 to 270 | 145.0 | 227.3 | 215.8 | 182.1 | 196.9 |
| Iq at 1.32 V (uA) | 130 to 270 | 164.6 | 241.2 | 240.1 | 199.4 | 214.8 |
| Iq over its typical value, 1.08 / 1.32 V | 0.65 to 1.35 | 0.730 / 0.828 | 1.144 / 1.214 | 1.086 / 1.208 | 0.916 / 1.003 | 0.991 / 1.081 |

Every row that holds at every corner holds at every crossing. Two rows are read at typical
only, and the run above prints them at every corner, since it names its corners: the power row
(the specification states supply power at typical; 4.23 mW at x_ff_cold_wcs, as at ff_cold)
and function_typ (the nominal 66 dBohm; elsewhere the rppd sheet moves it and the zt row,
which tracks it, holds). The idle bench powers the amplifier up from zero at each crossing, and
it comes up with its outputs at the common mode each time. No block stopped working, so no
block was mended and no row was added for a crossing.

x_ss_cold_bcs is the corner of lowest Iq (145.0 uA at 1.08 V, 0.73 of typical), below ss_cold
(159.4 uA with wcs passives): the passives alone move Iq by 9 % there. A 10 % lower Rmu alone
lowers Iq by 2.8 % at tt (schematic); the rest comes through the other rppd of the stage and
of the bias, which was not split further.

## Iq over mismatch at the corner of lowest Iq

```
signoff sim benches/crossings.toml iq --corner x_ss_cold_bcs --at vdd=1.08 --samples 30
```

105.1 to 198.1 uA over the 30 fixed seeds (sigma 20.2 uA): 8 of 30 under 130 uA. This is a
design run; the specification's mismatch row was then held at tt, where all 30 samples hold (see
`doc/failures.md`, "Iq over mismatch at the extreme corners"). It was listed in
`signoff/pending` as iq_room until the shared error-amplifier pair: the last section gives the
run after it.

## Headroom at the crossings

```
signoff sim benches/crossings.toml headroom --corner x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_sf,x_fs --samples 0 --schematic
```

The headroom table reads devices by their schematic names, so it runs on the schematic of every
block. VDS - vdss below 30 mV at a swing peak (Vod ±0.5 V):

| corner | devices under 30 mV (mV at the worse peak) |
|---|---|
| x_ss_cold_bcs | EA tails xpt 25.5, xnt 23.4; replica sink xpsk 2.0; cmfb tails xmta, xmtb 0 to 1 |
| x_ff_hot_low | stage-1 top sources xmu1, xmu2 14.0; output NMOS xmn -33.8; EA mirror output xpe 16.8; EA NMOS mirror output xnh -57.3 |
| x_ff_cold_wcs | output NMOS xmn -16.0 |
| x_sf | output NMOS xmn -11.3 |
| x_fs | output NMOS xmn -14.0 |

The output NMOS leaves saturation at the low peak at every corner, as a class-AB device at
0.15 V from its rail does; its error amplifier takes up the lost gain, and THD holds. In stage 1
only the top sources fall under 30 mV, at x_ff_hot_low (14 mV), where THD is -71.3 dB and A1
is 55.7 dB at idle and 55.5 dB at the high peak (54 dB or more is the budget). A1 at the other
crossings, idle / high peak: 60.3 / 60.3 (x_ss_cold_bcs), 59.8 / 59.8 (x_ff_cold_wcs),
58.2 / 58.2 (x_sf), 58.4 / 58.4 dB (x_fs), from
`signoff sim benches/crossings.toml gain --corner x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_sf,x_fs --samples 0`.

## After the second gain step

Every bench was run again at the crossings with the switched feedback network and the switched
Cc in place, at both gain steps where a row asks for the low one:

```
signoff sim benches/crossings.toml ac loop ealoop cmloop noise thd idle iq modechange \
    --corner x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_sf,x_fs --samples 0 -j 6
```

View as above: tia_out extracted, every other block from its schematic. The high step's rows
moved little from the table above, with one exception: THD at x_ff_hot_low is -66.3 dB against
-71.3 dB before, and -86.3 dB at x_ff_cold_wcs against -80.5 dB; the fundamental stays within
0.51 % of Id·Rf at both, so the drive is the same. The cause was not traced; both stay far
inside -50 dB. The low step's rows and the mode change:

| figure | limit | x_ss_cold_bcs | x_ff_hot_low | x_ff_cold_wcs | x_sf | x_fs |
|---|---|---|---|---|---|---|
| zt_lo error at 100 kHz (%) | ±1 | -0.155 | -0.298 | -0.165 | -0.207 | -0.197 |
| step (dB) | 6.02 ± 0.10 | 5.959 | 5.981 | 6.002 | 5.991 | 5.994 |
| bw_lo (MHz) | ≥ 10 | 50.1 | 35.4 | 19.8 | 28.6 | 27.8 |
| pm_lo (deg) | ≥ 50 | 50.3 | 53.7 | 64.2 | 59.3 | 60.1 |
| local loops at idle, low step (deg) | ≥ 45 | 63.9 | 72.3 | 56.0 | 64.7 | 63.6 |
| local loops sourcing 0.52 mA (deg) | ≥ 45 | 62.1 | 70.1 | 56.6 | 63.4 | 62.8 |
| local loops sinking 0.52 mA (deg) | ≥ 45 | 61.0 | 70.1 | 54.5 | 62.8 | 61.8 |
| cm_pm_lo (deg) | ≥ 45 | 92.7 | 82.3 | 74.3 | 81.0 | 79.7 |
| thd_lo, 1.0 Vpp (dB) | ≤ -50 | -76.9 | -68.5 | -90.8 | -80.3 | -81.5 |
| noise_lo at 1 MHz (pA/rtHz) | ≤ 20 | 13.3 | 19.3 | 12.3 | 15.3 | 15.4 |
| vocm_lo (mV) | ±20 | -1.1 | -4.0 | -2.9 | -1.8 | -2.9 |
| settle (us) | ≤ 1 | 0.031 | 0.037 | 0.037 | 0.030 | 0.030 |
| glitch_dm (mV, printed) | ±5 | +1.2 | +1.5 | +1.6 | +1.5 | +1.5 |

Every row holds at every crossing. The thinnest is pm_lo at x_ss_cold_bcs, 50.3 deg, against
63.8 deg at ss_cold with wcs passives (sign-off run), so the bcs passives take about 13 deg
there, as at ff_cold (52.3 deg, also bcs). With bcs passives Rf Cf falls under the source's
Rs Cs, and the feedback factor lags at the low step's higher crossover, the case of design
review G1; no further split was run. It is not a sign-off corner, so no row guards it; the drawing of tia_inp and tia_fb, whose extraction adds capacitance at the inputs and at
o1, must keep it above 50 deg. The power-up with glo at vdd ends at the common mode at every
crossing.

## After the shared error-amplifier pair

Every bench was run again at the crossings with the output stage that shares one
error-amplifier pair between its gates (drawn and extracted), the low step's input network in
place of the switched Cc at o1, and Cf2 at 3.6 pF, at both gain steps where a row asks for the
low one:

```
make crossings
# = signoff sim benches/crossings.toml ac loop ealoop cmloop noise thd idle iq modechange \
#     psrr oip3 recovery --corner x_ss_cold_bcs,x_ff_hot_low,x_ff_cold_wcs,x_sf,x_fs --samples 0
```

View: tia_out extracted from its drawing, every other block from its schematic, nominal
devices. The high step:

| figure | limit | x_ss_cold_bcs | x_ff_hot_low | x_ff_cold_wcs | x_sf | x_fs |
|---|---|---|---|---|---|---|
| zt error at 100 kHz (%) | ±1 | -0.245 | -0.484 | -0.282 | -0.347 | -0.334 |
| bandwidth (MHz) | ≥ 10 | 34.7 | 26.8 | 18.4 | 23.3 | 23.0 |
| zin at 1 MHz (ohm) | ≤ 30 (stretch) | 10.8 | 17.5 | 12.6 | 14.9 | 14.7 |
| main loop pm (deg) | ≥ 50 | 56.4 | 58.7 | 73.9 | 65.0 | 65.7 |
| local loops idle / source / sink (deg) | ≥ 45 | 60.1 / 58.0 / 60.5 | 67.2 / 64.0 / 68.6 | 55.6 / 54.6 / 55.7 | 63.3 / 60.9 / 64.2 | 62.3 / 60.1 / 63.1 |
| common-mode loop pm (deg) | ≥ 45 | 96.4 | 86.3 | 81.8 | 85.4 | 84.9 |
| input noise at 1 MHz (pA/rtHz) | ≤ 20 | 11.7 | 17.0 | 10.9 | 13.6 | 13.7 |
| THD at 1 MHz, 1.0 Vpp (dB) | ≤ -50 | -84.7 | -64.7 | -85.6 | -78.1 | -77.5 |
| supply power (mW) | ≤ 3.6 at tt only | 2.74 | 3.25 | 4.20 | 3.49 | 3.51 |
| output common mode less vcm (mV) | ±20 | -1.1 | -4.0 | -2.9 | -1.8 | -3.0 |
| Iq at 1.08 / 1.32 V (uA) | 130 to 270 | 174.2 / 193.6 | 224.0 / 234.9 | 211.3 / 228.6 | 198.0 / 211.6 | 202.5 / 217.8 |
| OIP3 (dBV, printed) | ≥ +15 | +29.8 | +22.6 | +30.5 | +28.2 | +27.9 |
| recovery (ns, printed) | ≤ 1000 | 148 | 120 | 184 | 142 | 132 |
| psrr_cm (dB, printed) | ≥ 20 | 9.0 | 9.7 | 12.1 | 9.7 | 9.8 |

The low step and the mode change:

| figure | limit | x_ss_cold_bcs | x_ff_hot_low | x_ff_cold_wcs | x_sf | x_fs |
|---|---|---|---|---|---|---|
| zt_lo error at 100 kHz (%) | ±1 | -0.151 | -0.295 | -0.159 | -0.202 | -0.194 |
| step (dB) | 6.02 ± 0.10 | 5.959 | 5.980 | 6.001 | 5.990 | 5.993 |
| bw_lo (MHz) | ≥ 10 | 36.1 | 30.0 | 18.3 | 24.0 | 23.7 |
| pm_lo (deg) | ≥ 50 | 55.2 | 53.7 | 65.3 | 63.6 | 64.4 |
| local loops idle / source / sink, low step (deg) | ≥ 45 | 63.2 / 59.1 / 63.4 | 71.1 / 65.3 / 72.8 | 57.1 / 54.6 / 57.2 | 65.5 / 61.1 / 66.3 | 64.4 / 60.3 / 65.2 |
| cm_pm_lo (deg) | ≥ 45 | 92.4 | 82.2 | 74.5 | 81.0 | 79.7 |
| thd_lo, 1.0 Vpp (dB) | ≤ -50 | -86.8 | -68.0 | -90.7 | -81.6 | -81.4 |
| noise_lo at 1 MHz (pA/rtHz) | ≤ 20 | 13.4 | 19.3 | 12.4 | 15.3 | 15.5 |
| vocm_lo (mV) | ±20 | -1.1 | -4.0 | -2.9 | -1.8 | -3.0 |
| settle (us) | ≤ 1 | 0.043 | 0.047 | 0.055 | 0.052 | 0.051 |
| glitch_dm (mV, printed) | ±5 | +1.2 | +1.5 | +1.6 | +1.5 | +1.5 |

Every row that holds at every corner holds at every crossing, at both steps; the run exits
non-zero only for the rows read at typical alone (power, function_typ, as above) and for the
printed psrr_cm, which stays on signoff/pending. The thinnest main-loop margin at the low step
is now x_ff_hot_low, 53.7 deg, where the input network's zero sits lowest against the crossover;
x_ss_cold_bcs, the thinnest before (50.3 deg), reads 55.2 deg. The low step's noise is 19.3
pA/rtHz at x_ff_hot_low, inside the 19.6 that the budget holds for the drawing of the input
side. Iq is lowest at x_ss_cold_bcs (174.2 uA at 1.08 V); its 30-sample run, `make iqdesign` with
tia_out extracted, reads 141.5 to 211.1 uA (sigma 14.6 uA), every sample inside 130 to 270 uA.

## After the input side was drawn

With tia_out, tia_fb and tia_inp extracted from their drawings, only the loop and noise
benches were run again, at the two crossings where the low step's loop and noise are thinnest
(not the whole list above):

```
signoff sim benches/crossings.toml loop noise --corner x_ss_cold_bcs,x_ff_hot_low --at lo=0,1 --samples 0
```

| figure | limit | x_ss_cold_bcs | x_ff_hot_low |
|---|---|---|---|
| pm, high step (deg) | ≥ 50 | 55.1 | 57.6 |
| pm_lo (deg) | ≥ 50 | 53.3 | 52.2 |
| noise, high step, at 1 MHz (pA/rtHz) | ≤ 20 | 11.68 | 17.03 |
| noise_lo at 1 MHz (pA/rtHz) | ≤ 20 | 13.35 | 19.30 |

The drawing took 1.9 deg of pm_lo at x_ss_cold_bcs and 1.5 deg at x_ff_hot_low against the run
above; x_ff_hot_low stays the thinnest point of the low step's loop.
