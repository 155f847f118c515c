# Receive-path figures

Besides gain, bandwidth and noise, you need four figures to place the amplifier in a
receiver: how much supply ripple reaches the differential output and the output common mode,
the third-order intercept of two in-band tones, and how fast the output comes back after an
overload. Each is a plain bench at the high gain step (glo at vss) in signoff/tia.toml, and a
printed row there (`stretch = true`), so it gates nothing. The limits are what a receiver
designer would ask of a baseband block of this swing; each row's `about` gives the reason.

## Benches and definitions

| row | bench | figure | limit |
|---|---|---|---|
| psrr_dm | benches/psrr.sp | supply over differential output at 1 MHz, every one of the 30 fixed seeds at tt | at least 40 dB |
| psrr_cm | benches/psrr.sp | supply over output common mode, (outp + outn)/2, at 1 MHz, every corner | at least 20 dB |
| oip3 | benches/oip3.sp, scripts/oip3.py | output third-order intercept, dBV rms, the worse side, every corner | at least +15 dBV |
| recovery | benches/recovery.sp, scripts/recovery.py | time to come back from twice full scale, the worse direction, every corner | at most 1 us |

The supply rejection is an ac analysis with the 1 V ac drive on vdd alone. The bias current
and vcm come from the bench, as in every other bench. With no mismatch the differential output
hardly sees the supply (about 208 dB), so psrr_dm is read over the mismatch run.

For the intercept, two Norton currents drive the mixer model at f1 = 1.0 MHz and f2 = 1.2 MHz.
Each is set from the feedback resistance measured in the same run for 0.25 V peak at the
differential output (0.5 Vpp, -15.05 dBV), so the two together peak at the 1.0 Vpp full scale.
The bench records 5 us (one period of the 200 kHz that both tones share, at 2 ns steps) after
2 us of settling. scripts/oip3.py takes an FFT of that record in Python, with every tone and
product on a whole bin and no window. ngspice's own `fft` zero-pads the record and spreads
the tones into the products' bins. With P in dBV rms, each side is

    OIP3(2 f1 - f2) = (2 P(f1) + P(f2) - P(2 f1 - f2)) / 2
    OIP3(2 f2 - f1) = (2 P(f2) + P(f1) - P(2 f2 - f1)) / 2

and the row takes the lower of the two. For equal tones this is P + (P - P_IM3)/2.

Full scale is 1.0 Vpp differential across 2 kohm, so Id = 250 uA peak. The recovery bench drives
twice that, Id = 500 uA, as a 1 us pulse with 10 ns edges that drives the output low, releases
it at 5 us, and then the same pulse of the other sign, released at 7.5 us. From the start of
each release edge, scripts/recovery.py finds the time after which the differential output
stays within 10 mV (1 % of full scale) of its final value. The final value is the mean of the
last 20 % of the 1.5 us window after each release, which must itself stay in the band.
The script also checks that the output at release lies beyond full scale on the driven side.

## Figures

From `signoff sim signoff/tia.toml psrr oip3 recovery psrrsplit thd --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on 2026-12-25, with tia_out extracted from its drawing
and the other blocks from their schematics. The psrr_dm row runs over the 30 fixed seeds at
tt in sign-off. Given a list of corners, this command ran the seeds at each corner, so the
table gives all five.

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit | status |
|---|---|---|---|---|---|---|---|
| psrr_dm, worst of 30 seeds (dB) | 55.1 | 51.1 | 54.3 | 55.9 | 57.6 | >= 40 | met |
| psrr_cm (dB) | 9.7 | 9.2 | 10.6 | 11.6 | 10.7 | >= 20 | unmet |
| oip3 (dBV) | +28.9 | +28.9 | +21.3 | +33.2 | +24.5 | >= +15 | met |
| IM3 at 2 f1 - f2 / 2 f2 - f1 (dBc) | -91.3 / -88.1 | -90.5 / -88.0 | -76.7 / -72.9 | -100.0 / -96.5 | -83.0 / -79.2 | | |
| recovery (ns), low / high | 130 / 130 | 176 / 176 | 172 / 170 | 110 / 110 | 114 / 114 | <= 1000 | met |

The upper product, 2 f2 - f1, is the worse at every corner. Over the seeds, psrr_cm stays
within 8.3 to 13.9 dB.

These runs were made on the output stage with one error amplifier a gate, before the shared
error-amplifier pair and the low step's input network; they were not repeated since. The
sign-off run after those changes (`signoff run signoff/tia.toml`, 2026-12-25, tia_out
extracted, nominal at each corner and 30 seeds at tt for psrr_dm) reads, at tt / ss_cold /
ss_hot / ff_cold / ff_hot: psrr_cm 9.7 / 9.2 / 10.5 / 11.7 / 10.6 dB, oip3 +28.0 / +28.2 /
+20.9 / +32.2 / +23.2 dBV, recovery 130 / 176 / 180 / 110 / 114 ns, and psrr_dm 56.5 dB for
the worst of the 30 seeds at tt. The path below, and its split, were not rerun after the
change.

## The supply's path to the output common mode

psrr_cm misses its 20 dB at every corner. The supply reaches the output common mode through
the common mode of stage 1's outputs (o1p, o1n), not through the output stages. The design
bench psrrsplit (`signoff sim signoff/tia.toml psrrsplit --corner tt`) drives each block's
supply pins through a probe of its own and splits the output common mode at 1 MHz (dB of
volts per volt of supply, same run as above):

| term | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| output common mode | -9.7 | -9.2 | -10.6 | -11.6 | -10.7 |
| 5 times the o1 common mode | +1.2 | +1.6 | +0.7 | -1.7 | +0.6 |
| 4 times vr | -0.5 | +0.3 | -1.0 | -3.2 | -1.4 |
| what 5 o1 - 4 vr leaves out | -36.8 | -37.0 | -29.8 | -44.4 | -35.4 |
| the output stages' own supply pins alone | -25.2 | -28.9 | -22.5 | -29.3 | -22.9 |

The output stage closes vo = 5 vi - 4 vr, so the output common mode is 5 times that of o1
less 4 times vr. These two terms are each near 0 dB and partly cancel, and what they leave out
is -30 dB or less. vr follows o1 through the two dividers and is not a supply path. Holding vr
in a trial makes the figure worse. The output stages' own supply pins (vdd and vddo), with
their bias lines held, pass -22 to -29 dB.

The common mode of o1 moves because the supply reaches stage 1 as a current, and the
common-mode loop that should remove it has almost no gain at 1 MHz. The tail figures below
come from the trials at the end of this section (a 0 V probe in series with the tail's drain,
and a 1 A ac current into the tail node with the supply quiet):
- The stage-1 tail (1.53 mA, gate on the pbi line) carries 0.42 mA per volt of supply at
  1 MHz. pbi follows the supply to 98.6 % there, and the tail's gm is about 18 mS (gm/ID 12).
  Its drain moves with the input common mode, so its source-drain voltage takes most of the
  ripple as well. The common-mode loop returns a current at the tail node to the output
  common mode at 1.5 kohm. That path alone would give 0.65 V/V. The cmfb's own tails, on the same
  line, move the other way and take back part of it.
- The common-mode loop gain (benches/cmloop.sp) crosses 0 dB at 0.6 to 1.5 MHz over the five
  corners (|T| = 1.05 at 1 MHz at tt, 0.57 at ss_hot, 1.77 at ff_cold). At tt it falls only
  to 0.53 at 3 MHz and 0.30 at 10 MHz, a shelf that the proportional path sets, so the gain
  at 1 MHz comes from the slow integral path (10 pF). |1 + T| at 1 MHz is only 2 to 4.5 dB,
  and the o1 common mode keeps nearly all of the disturbance.

These trials ran the psrr bench at tt (tia_out extracted) on hand-edited copies of the run's
netlist. The copies are not kept, and each trial moves one path:

| trial at tt | output common mode | psrr_cm |
|---|---|---|
| unchanged | 0.33 V/V | 9.7 dB |
| stage-1 tail held (1 H choke in its drain) | 0.28 V/V | 11.2 dB |
| stage-1 tail and cmfb tails held | 0.14 V/V | 16.9 dB |
| pb and pbi tied to vdd by 1 uF | 0.13 V/V | 18.1 dB |
| vr tied to ground by 1 uF | 0.43 V/V | 7.4 dB |
| cmfb proportional degeneration halved (xrdg) | 0.24 V/V | 12.4 dB |
| cmfb integral capacitor a quarter (xcci) | 0.14 V/V | 17.4 dB |
| pb and pbi tied to vdd, integral capacitor a quarter | 0.045 V/V | 26.9 dB |

No single path sets the figure, because the current sources on the pbi line push o1 both
ways. What sets it is that every such current reaches the outputs nearly unopposed at 1 MHz.
You raise it with two changes, which multiply:
- more common-mode loop gain at 1 MHz: a faster integral path or more proportional gain in
  tia_cmfb. cm_pm has 81 deg at ff_cold to spend, and the main loop's crossover (about 25 MHz)
  bounds it.
- less supply current into stage 1: a pbi line that follows the supply more closely (its
  diode and decoupling), or a cascoded tail whose drain no longer takes the ripple.

The trial with both reaches 26.9 dB at tt. Its stability and its other rows were not run, so it
is an estimate only. The circuit is not changed here. The change is a design step for later
and stays on signoff/pending (psrr_cm_design).
