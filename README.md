# rivet-baseband

rivet-baseband is a fully differential baseband transimpedance amplifier for the current-mode
receive path of a radio, on IHP SG13G2. It takes the current of a passive mixer and returns a
voltage at 66 dBohm (2 kohm feedback, 3 pF in parallel), from one 1.08 to 1.32 V supply over
-40 to 125 C. A folded-cascode PMOS input stage drives a class-AB output stage of
common-source transistors whose gates are driven by error amplifiers, so the output swings
close to both rails while the quiescent current stays set by replica ratios. A
continuous-time common-mode loop holds the outputs at 0.4 V from a bench reference. The
circuits are hand-written ngspice netlists on the kit's sg13_lv MOS, rppd resistors and
cap_cmim capacitors.

```
            tia_fb (Rf 2 kohm || Cf 3 pF), one per side
        +------------------/\/\/--||------------------+
        |                                             |
 inp ---+--[ tia_inp ]-- o1p --[ tia_out ]------------+--- outp
 inn ---+--[ folded  ]-- o1n --[ tia_out ]------------+--- outn
        |   PMOS pair  ^        EA_P, EA_N, MP, MN    |
        |   cascode    | cmc    x = vr + (vo - vr)/5  |
        |              +------[ tia_cmfb ]------------+   senses outp, outn
        |                          ^ vcm 0.4 V
 ibias --[ tia_bias ]-- nb pb nbi pbi ncas pcas vr (to every block)
```

## Results

Every row of the specification as locked, from `signoff run signoff/tia.toml` on 2026-12-25
(the whole sign-off, five corners, 30 fixed-seed mismatch samples for the Iq rows). Every
figure is from the schematic: no block is drawn yet. The worst corner is the one that comes
closest to the limit.

| row | limit | tt | worst (corner) | status |
|---|---|---|---|---|
| zt: transimpedance error at 100 kHz | within ±1 % | -0.45 % | -0.95 % (ss_hot) | met |
| bw: -3 dB bandwidth | ≥ 10 MHz | 25.3 MHz | 14.7 MHz (ss_hot) | met |
| pm: main-loop phase margin | ≥ 50 deg | 62.4 deg | 54.1 deg (ff_cold) | met |
| iq: output-stage Iq, 1.08 / 1.32 V | 130 to 270 uA | 203.1 / 229.3 uA | 264.1 uA (ff_hot, 1.32 V) | met |
| iq_mismatch: Iq over 30 samples at tt | 130 to 270 uA | 180.8 to 256.3 uA | 256.3 uA | met |
| thd: THD at 1 MHz, 1.0 Vpp | ≤ -50 dB | -75.5 dB | -54.9 dB (ss_hot) | met |
| noise: input current noise at 1 MHz | ≤ 20 pA/rtHz | 19.7 pA/rtHz | 24.9 pA/rtHz (ss_hot) | pending: missed at ss_hot and ff_hot (23.8) |
| power: supply power at typical | ≤ 3.6 mW | 3.15 mW | tt only | met |
| thd_typ (stretch): THD at typical | ≤ -60 dB | -75.5 dB | tt only | met |
| zin (stretch): input impedance at 1 MHz | ≤ 30 ohm | 16.3 ohm | 28.7 ohm (ss_hot) | met |
| function_typ: transimpedance at tt | 65.8 to 66.2 dBohm | 65.98 dBohm | tt only | met |
| function: fundamental against Id·Rf | within ±3 % | -0.54 % | -1.25 % (ss_hot) | met |
| vocm: output common mode | within ±20 mV | -1.9 mV | -4.3 mV (ff_hot) | met |
| ea_pm_idle: local loops at idle | ≥ 45 deg | 58.2 deg | 49.6 deg (ff_cold) | met |
| ea_pm_source: local loops sourcing 0.39 mA | ≥ 45 deg | 57.8 deg | 50.1 deg (ff_cold) | met |
| ea_pm_sink: local loops sinking 0.39 mA | ≥ 45 deg | 57.8 deg | 48.6 deg (ff_cold) | met |
| cm_pm: common-mode loop | ≥ 45 deg | 106.9 deg | 101.6 deg (ff_hot) | met |
| model: Verilog-A against transistors at 10 MHz | within ±0.5 dB | none | none | pending: no model yet |

The project holds two rows of its own beside the locked ones. The Iq limit of the
specification is relative to the typical value, so iq_ratio divides each Iq by the
mismatch-free value at tt, 27 C and 1.20 V (216.7 uA) and holds it to 0.65 to 1.35. It is
0.79 to 1.22 over the corners and supplies, and 0.83 to 1.18 over the mismatch samples.

The noise comes from `.noise`, with the source and load resistors noiseless. Offset is
untrimmed. Open items, with their reasons, are listed in `signoff/pending`, which CI prints.
The main curves at typical are `doc/loop_gain.png` and `doc/zt.png` (`make plots`).

## Layout

The output stage tia_out is drawn by a short gdstk script, `layout/tia_out.py`, from the kit's
own PCells (SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) made one at a time through the
klayout module; placement, matching and wiring are the script's, and the device sizes sit in
one table at its top. Each error-amplifier input pair and each of the amplifiers' pmos mirrors
is one active in common centroid (units A B B A, a dummy at each end); each replica stands beside its output device
with the same finger width, length and orientation; the five equal divider segments stand side
by side with R2 amid R1; the two Rmu lie side by side. The Miller capacitors lie over the
output devices, whose vo, vddo and vss straps are 7.2 to 8 um wide (2 mA/um on Metal2-5 in the kit's
process specification, for the 15 mA peak). `make layout` writes build/gds/tia_out.gds,
`make layout-png` the picture doc/tia_out_layout.png (generated, 62 x 77 um), and
`make signoff-out` runs `signoff run signoff/tia_out.toml`: DRC (the kit's KLayout deck),
LVS (Magic and netgen), extraction and the iq row on the extracted block at every corner and
both supplies, and the planted layout fault (tests/faults/pair_units_swapped.patch, caught by
LVS). On 2026-12-25 that run ended SIGNOFF PASS, with iq from 161.5 uA (ss_cold, 1.08 V) to
239.7 uA (ff_hot, 1.32 V) on the extracted layout, 189.8 / 208.0 uA at tt. The whole amplifier
does not yet run on the extracted stage (signoff/pending).

## Set-up

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2 with its ngspice models
and OSDI libraries), GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and the
`signoff` command, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the main job, every bench at typical and then the plots:

```
make
```

Run the tests and the whole sign-off (this is what CI runs, through `.ci/run`):

```
make test
```

While designing, one bench at one corner is `signoff sim signoff/tia.toml BENCH --corner tt`.
The layout needs the Python packages gdstk and klayout (from pip). `make gmid` writes the gm/ID tables, `make budget` prints the error budget, and `make headroom`
and `make outblock` run the design benches at every corner.

## Tree

| path | contents |
|---|---|
| cells/ | one block a file: tia_bias, tia_inp, tia_out, tia_cmfb, tia_fb (leaves), tia (top) |
| benches/ | ngspice benches: ac, loop, ealoop, cmloop, noise, thd, idle, iq; design benches headroom, gain, noisesplit, outblock |
| scripts/ | measurement code (thd.py, phase_margin.py, quiescent.py), the iq command bench, gm/ID tables, error budget, plots |
| tests/ | pytest cases of the measurement code and the bench wiring; inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | tia_out.py, the drawing of the output stage; plot.py, a picture of a GDS |
| signoff/ | tia.toml (the sign-off configuration), tia_out.toml (the drawn output stage alone), the locked limits and the pending list |
| doc/ | plots, design review (design_review.rst) and its closure (review.md), design failures (failures.md) |
