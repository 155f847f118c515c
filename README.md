# rivet-baseband

rivet-baseband is a fully differential baseband transimpedance amplifier for the current-mode
receive path of a radio, on IHP SG13G2. It takes the current of a passive mixer and returns a
voltage at 66 dBohm (2 kohm feedback, 3 pF in parallel), or at 60 dBohm when the gain-step pin
glo is high, from one 1.08 to 1.32 V supply over -40 to 125 C. A folded-cascode PMOS input
stage drives a class-AB output stage of common-source transistors whose gates are driven by
one error-amplifier pair through copies of its currents, so the output swings close to both
rails while the quiescent current stays set by replica ratios. A continuous-time common-mode loop holds the outputs at 0.4 V from a
bench reference. The circuits are hand-written ngspice netlists on the kit's sg13_lv MOS,
rppd resistors and cap_cmim capacitors.

```
        tia_fb, both sides: Rf1 2 kohm || Cf1 3 pF, and Rf2 || Cf2 switched in by glo
        +------------------/\/\/--||------------------+
        |                 [sw]-/\/\/--||--+            |
 inp ---+--[ tia_inp ]-- o1p --[ tia_out ]------------+--- outp
 inn ---+--[ folded  ]-- o1n --[ tia_out ]------------+--- outn
        |   PMOS pair  ^     one EA pair, MP, MN      |
        |   cascode,   | cmc    x = vr + (vo - vr)/5  |
        |   Cc; RC     +------[ tia_cmfb ]------------+   senses outp, outn
        |   inp-inn, switched      ^ vcm 0.4 V
 ibias --[ tia_bias ]-- nb pb nbi pbi ncas pcas vr (to every block)
 glo ----> tia_fb switches (both sides), tia_inp's input-network switch
```

| pin | function |
|---|---|
| inp, inn | current inputs from the mixer, virtual ground near 0.4 V |
| outp, outn | differential voltage output, 0.4 V common mode, 1.0 Vpp full scale |
| vcm | output common-mode reference, 0.4 V |
| ibias | 20 uA bias current into the pin |
| glo | gain step, a CMOS level: at vss the high step (66 dBohm), at vdd the low step (60 dBohm) |
| vdd, vss | supply, 1.08 to 1.32 V, and ground |

## Results

Every row of the specification as locked, and the project's own rows, from
`signoff run signoff/tia.toml` on 2026-12-26, which ends SIGNOFF PASS: the whole sign-off at
five corners and both gain steps, with 30 fixed-seed mismatch samples at tt for the mismatch
rows and at ss_cold 1.08 V and ff_hot 1.32 V for iq_mismatch_corners. Every figure below is
**extracted**: tia_out, tia_fb and tia_inp from their drawings (`layout/tia_out.py`,
`layout/tia_fb.py`, `layout/tia_inp.py`, extracted by signoff), tia_bias and tia_cmfb from
their schematics. signoff's own table prints "on the schematic" for these rows, since two of
the five blocks are schematics, while the netlists it simulates for the three drawn blocks are
the extracted ones (build/signoff/tia/netlists/). The **high step** (glo at vss, 66 dBohm) is
the specification's; the locked rows are judged there. The **low step** (glo at vdd, 60 dBohm)
column gives the project's row of the same bench at that step, or, in italics, the same bench's
figure at the low step where no row judges it. The **model** column is the Verilog-A model
(model/tia.va) with its parameters fitted to block simulations at each corner in the same run,
at the high step / the low step, and `make sweeps` for THD (doc/sweeps.md). Figures are tt /
worst (corner); a dash means that the view does not give the figure, for the reason in
doc/datasheet.md.

| row | limit | high step | low step | model | status |
|---|---|---|---|---|---|
| zt: transimpedance error at 100 kHz | within ±1 % | -0.34 / -0.54 % (ss_hot) | -0.20 / -0.33 % (ss_hot) | -0.34 / -0.54 %; -0.20 / -0.32 % | met |
| bw: -3 dB bandwidth | ≥ 10 MHz | 23.6 / 14.4 MHz (ss_hot) | 24.5 / 17.0 MHz (ss_hot) | 23.6 / 14.3 MHz; 24.3 / 16.8 MHz | met |
| pm: main-loop phase margin | ≥ 50 deg | 64.1 / 57.0 deg (ff_hot) | 62.3 / 52.8 deg (ff_hot) | - | met |
| iq: output-stage Iq, 1.08 / 1.32 V | 130 to 270 uA | 200.7 / 214.7 uA, 177.6 to 234.9 uA | - (glo moves no bias) | - | met |
| iq_mismatch: Iq over 30 samples at tt | 130 to 270 uA | 174.7 to 244.4 uA | - | - | met |
| iq_mismatch_corners: Iq over 30 samples at ss_cold 1.08 V and at ff_hot 1.32 V | 130 to 270 uA | 140.6 to 220.0 uA (ss_cold), 208.5 to 260.5 uA (ff_hot) | - | - | met |
| thd: THD at 1 MHz, 1.0 Vpp | ≤ -50 dB | -77.7 / -62.6 dB (ss_hot) | -81.4 / -65.2 dB (ss_hot) | -74.3 / -61.0 dB (ss_hot) | met |
| noise: input current noise at 1 MHz | ≤ 20 pA/rtHz | 13.6 / 17.5 pA/rtHz (ss_hot) | 15.4 / 19.5 pA/rtHz (ss_hot) | - | met |
| power: supply power at typical | ≤ 3.6 mW | 3.50 mW | *3.50 mW* | 3.50 mW | met |
| thd_typ (stretch): THD at typical | ≤ -60 dB | -77.7 dB | -81.4 dB | -74.3 dB | met |
| zin (stretch): input impedance at 1 MHz | ≤ 30 ohm | 14.9 / 26.7 ohm (ss_hot) | *7.9 / 14.4 ohm (ss_hot)* | 14.8 / 26.6 ohm; 7.9 / 14.4 ohm | met |
| function_typ: transimpedance at tt | 65.8 to 66.2 dBohm | 65.99 dBohm | *60.00 dBohm* | 65.99 dBohm; 60.00 dBohm | met |
| function: fundamental against Id·Rf | within ±3 % | -0.41 / -0.76 % (ss_hot) | *-0.14 / -0.21 % (ss_hot)* | -0.4 / -0.8 % (ss_hot) | met |
| vocm: output common mode | within ±20 mV | -2.5 / -3.7 mV (ss_hot) | -2.5 / -3.7 mV (ss_hot) | - | met |
| ea_pm_idle: local loops at idle | ≥ 45 deg | 62.8 / 54.2 deg (ff_cold) | 64.9 / 56.7 deg (ff_cold) | - | met |
| ea_pm_source: local loops sourcing the peak | ≥ 45 deg | 60.5 / 52.7 deg (ff_cold), 0.39 mA | 60.7 / 53.6 deg (ff_cold), 0.52 mA | - | met |
| ea_pm_sink: local loops sinking the peak | ≥ 45 deg | 63.6 / 54.4 deg (ff_cold), 0.39 mA | 65.8 / 56.8 deg (ff_cold), 0.52 mA | - | met |
| cm_pm: common-mode loop | ≥ 45 deg | 84.4 / 80.8 deg (ff_cold) | 79.5 / 74.8 deg (ff_cold) | - | met |
| model: model's \|Zt\| at 10 MHz less the transistors' | within ±0.5 dB | +0.021 / +0.051 dB (ff_hot) | +0.025 / +0.054 dB (ff_hot) | (the comparison) | met |
| iq of tia_out alone, 1.08 / 1.32 V (tia_out.limits) | 130 to 270 uA | 177.6 uA (ss_cold, 1.08 V) to 234.9 uA (ff_hot, 1.32 V) | - | - | met (signoff run tia_out.toml) |
| step of tia_fb alone (tia_fb.limits) | 6.02 ± 0.10 dB | 6.004 / 5.976 dB (ss_cold) | - | - | met (signoff run tia_fb.toml) |
| gm of tia_inp alone, delivered (tia_inp.limits) | ≥ 8.5 mS | 12.29 / 9.26 mS (ss_hot) | - | - | met (signoff run tia_inp.toml) |

The project's own rows, in the same run:

| row | limit | figure | status |
|---|---|---|---|
| iq_ratio: Iq over its mismatch-free typical value (208.3 uA), corners and supplies | 0.65 to 1.35 | 0.85 to 1.13 | met |
| iq_ratio_mismatch: the same over 30 samples at tt | 0.65 to 1.35 | 0.84 to 1.17 | met |
| thd_mismatch: THD, every one of 30 samples at tt | ≤ -50 dB | -79.1 to -75.5 dB | met |
| vocm_mismatch: output common mode, every one of 30 samples at tt | within ±20 mV | -5.6 to +1.8 mV | met |
| offset_mean (printed): untrimmed differential output offset, mean of 30 samples | ±5 mV | +0.81 mV | printed |
| offset_sigma (printed): the same, sigma of 30 samples | ≤ 5 mV | 2.99 mV | printed |
| model_bw: the model's -3 dB bandwidth | ≥ 10 MHz | 23.6 / 14.3 MHz (ss_hot), model | met |
| step: Zt(high) over Zt(low) at 100 kHz | 6.02 ± 0.10 dB | 5.99 / 5.967 dB (ss_cold) | met |
| settle: glo moved during a 1 MHz, 0.5 Vpp tone, both directions | ≤ 1 us | 0.051 / 0.072 us (ss_hot) | met |
| glitch_dm (printed): differential DC step at the glo edge | ±5 mV | +1.6 / +2.3 mV (ss_hot) | printed |
| glitch_cm (printed): common-mode excursion at the glo edge | ±50 mV | +22.9 / +24.6 mV (ff_cold), a rise at the high-to-low edge (*) | printed |
| psrr_dm (printed): supply to differential output at 1 MHz, worst of 30 samples at tt | ≥ 40 dB | 57.5 dB | printed |
| psrr_cm (printed): supply to output common mode at 1 MHz | ≥ 20 dB | 9.6 / 9.3 dB (ss_cold) | printed, unmet (signoff/pending) |
| oip3 (printed): two tones at 1.0 and 1.2 MHz, 0.5 Vpp each | ≥ +15 dBV | +28.0 / +20.9 dBV (ss_hot) | printed |
| recovery (printed): from twice full scale to within 1 % | ≤ 1 us | 140 / 180 ns (ss_hot) | printed |

(*) From the modechange bench at the five corners, with the three drawn blocks extracted as in
the sign-off run (`signoff sim signoff/tia.toml modechange --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`, 2026-12-26), which reads the output common mode
at the simulator's own time points; the same run gives the settle and glitch_dm figures above.

The specification's Iq limit is relative to the typical value; the lock holds it as 130 to
270 uA, which is that only at 200 uA, so iq_ratio holds the ratio itself. The gates of the
output devices are driven by one error-amplifier pair through copies of its currents, so
the offset between two amplifiers no longer moves Iq; over the 30 seeds Iq spreads with a sigma
of 16.7 uA at ss_cold 1.08 V, 11.4 uA at ff_hot 1.32 V and 14.8 uA at tt (same run). The noise
comes from `.noise`, with the source and load resistors noiseless. The offset is untrimmed;
its mean and sigma come from the mismatch run named above. In tia_inp's extraction each group
of identical fingers is one instance with a multiplier (`make extract`, see Layout), whose
mismatch is one sample with the sigma of the group's whole area, as for the schematic's
multi-finger devices; with all blocks from their schematics the same 30 seeds give a mean of
+0.01 mV and a sigma of 2.40 mV (`signoff sim signoff/tia.toml idle --corner tt --schematic
--samples 30`). The receive-path rows, their
definitions and the path that sets psrr_cm are described in doc/receive_path.md. The datasheet,
doc/datasheet.md, gives the pins, the operating conditions, the gain steps and the mode change,
every row in its views and the main curves (`make plots` for the transistor curves, THD
against amplitude and the Iq histograms over the 30 seeds among them, `make sweeps` for the
model's, `make layout-png` for the layout).

Outside CI, recorded: the crossings of the specification's ranges (`make crossings`,
`doc/crossings.md`), run three times: before the gain step was added, after it, and after the
shared error-amplifier pair and the low step's input network (tia_out extracted, tia_fb and
tia_inp then schematics; every row that holds at every corner holds at every crossing; with
the input side drawn, only the loop and noise benches were run again, at x_ss_cold_bcs and
x_ff_hot_low, see Layout); the Iq design runs over the 30 seeds at ss_cold 1.08 V, ff_hot
1.32 V and the crossing x_ss_cold_bcs 1.08 V (`make iqdesign`, tia_out extracted: every
sample inside 130 to 270 uA, 141.5 to 211.1 uA at x_ss_cold_bcs); and the
long records on the model (`make sweeps`, doc/sweeps.md). Open items, with their figures and
reasons, are listed in `signoff/pending`, which CI prints. Design failures and their fixes are
in `doc/failures.md`, the design review and its closure in `doc/design_review.rst` and
`doc/review.md`.

## Model

`model/tia.va` is a continuous-time Verilog-A model of the whole amplifier with the top
cell's pins, glo among them, compiled by OpenVAF (`make model`, into build/model/tia.osdi) and
loaded by ngspice as OSDI. Its parameters (stage 1's transconductance, poles and output
network, the output stage's closed gain, pole, output impedance and soft clip, the feedback
network, and the low step's feedback branch and input network) come from block
simulations at the same corner and at both gain steps, which the command bench `model`
(scripts/model_bench.py, scripts/model_fit.py) runs inside every sign-off. The low step's
parts are scaled by a smooth function of V(glo), so the model has no events. The bench then
compares the model's |Zt| at 10 MHz with the transistors' in the ac bench's source and load,
at both steps (rows model and model_lo). The planted fault tests/faults/shared_cc.patch (each
compensation capacitor drawn at the size of one shared capacitor) moves the model's bandwidth
to 6.8 MHz at ss_hot, where the model_bw row catches it; the function_typ row catches
tests/faults/narrow_rf.patch (the high step's feedback resistors drawn at half their width),
and the iq row at ss_cold tests/faults/short_far_copy.patch (the far pmos copy of the shared
error-amplifier pair one finger short). Each of the three is a slip in a drawn block's
circuit, which the extracted netlists that signoff/tia.toml simulates do not carry, so each
fault's command runs its bench on the patched schematic; the drawn blocks' own configurations
each plant a layout fault that LVS catches. The amplifier has no digital part: glo is
a static select, buffered by inverters inside the analog cells (two in tia_fb, two in
tia_inp), so it has no Icarus bench and goes through no OpenROAD flow.

## Layout

Three of the five blocks are drawn, each by a short gdstk script of its own: the output stage
tia_out, the feedback network tia_fb and the input stage tia_inp. tia_bias and tia_cmfb are
still schematics, and the top cell is a netlist (signoff/pending: macro). `make layout` draws
the three into build/gds/, `make layout-png` their pictures into doc/ (layout/plot.py), and
`make rules` runs the project's own check of LU.b and the wide-line spacing rules
(`scripts/layout_rules.py`) on each; it passes on all three, and `make test` runs it.

| block | view in signoff/tia.toml | drawn by | its own sign-off, locked row |
|---|---|---|---|
| tia_out | extracted | layout/tia_out.py, 74 x 62 um | signoff/tia_out.toml, iq |
| tia_fb | extracted | layout/tia_fb.py, 195 x 90 um | signoff/tia_fb.toml, step |
| tia_inp | extracted, identical fingers as one instance each (`make extract`) | layout/tia_inp.py, 389 x 558 um | signoff/tia_inp.toml, gm |
| tia_bias | schematic | not drawn | - |
| tia_cmfb | schematic | not drawn | - |

The output stage tia_out is drawn by a short gdstk script, `layout/tia_out.py`, from the kit's
own PCells (SG13_dev: nmos, pmos, rppd, cmim, ptap1, ntap1) made one at a time through the
klayout module; placement, matching and wiring are the script's, and the device sizes sit in
one table at its top. The shared error-amplifier pair is one active in common centroid (units
of two fingers A B B A A B B A, a dummy at each end). The pmos load da and its two copies, the
near one to gp and the far one to pk, whose mismatch moves Iq, are one active in common
centroid (units A B C C A B B C A, dummies at the ends); so are the nmos diode nm and its near
and far copies (A B C C B A). The pmos load db and its copy share one active as units of three
fingers (A A A B B B B B B A A A), so the row ends on db's drain and its end dummies are
shorted on db. The script checks that every device of these rows has its centroid at the
row's centre. Each replica stands beside its output device with the same finger width, length
and orientation; the five equal divider segments stand side by side with R2 amid R1; the two
Rmu lie side by side. The rows that drive the gates gp and gn stand next to the output
devices' gate bars, and each mirror diode is tied up to its gate bar on Metal1, so the mirror
nodes, whose poles the local loops see, carry no track of their own across their rows. The
Miller capacitors lie over the output devices, whose vo, vddo and vss straps are 7.2 to 8 um
wide (2 mA/um on Metal2-5 in the kit's process specification). `make layout` writes
build/gds/tia_out.gds, `make layout-png` the picture doc/tia_out_layout.png (generated by
layout/plot.py, 74 x 62 um), and `make signoff-out` runs `signoff run signoff/tia_out.toml`:
DRC (the kit's KLayout deck), LVS (netgen), extraction, the iq row on the extracted block at
every corner and both supplies, and the planted layout fault
(tests/faults/far_copy_drains_on_gp.patch: the far pmos copy drawn with its drains on gp,
caught by LVS). On 2026-12-25 that run ended SIGNOFF PASS, with Iq from 177.6 uA (ss_cold,
1.08 V) to 234.9 uA (ff_hot, 1.32 V). The
script draws through `layout/primitives.py`, the one small module of what the three drawing
scripts share: the layer table and grid, rectangles, contact and via cuts, via stacks, pin
labels, substrate and well ties, and a kit PCell made one at a time.

The feedback network tia_fb (`layout/tia_fb.py`, 195 x 90 um, doc/tia_fb_layout.png) has
its eight resistor segments, Rf1 and Rf2 of both sides as two equal segments each, in one row
in common centroid, each resistor's segments mirrored about the centre line and a dummy at each
end, so that a gradient moves both sides and both steps alike. Cf1 and Cf2 of both sides lie
side by side above the row (Cf2p Cf1p | Cf1n Cf2n), their top plates on the a and switch nodes
so that their substrate capacitance lands on the outputs; the two switches stand side by side
under the row, each under its branch, and the select inverters on the centre line beside the
glo pin. `make signoff-fb` runs `signoff run signoff/tia_fb.toml`: DRC, LVS, extraction, the
locked step row on the extracted network at five corners (6.004 dB at tt, 5.976 dB at ss_cold,
the lowest; the schematic gives the same figures to four digits, with 22.4 ohm of switch
resistance at ss_cold: `signoff sim signoff/tia_fb.toml fbstep --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`), and the planted layout fault (tests/faults/rf2_mid_strap_across.patch: the n
side's Rf2 mid strap drawn onto the p side's, caught by LVS); on 2026-12-26 it ended SIGNOFF
PASS.

The input stage tia_inp (`layout/tia_inp.py`, 389 x 558 um, doc/tia_inp_layout.png) has its
pair of 2 x 200 fingers in common centroid: four rows of ABBA units, the rows alternating ABBA
and BAAB so that every column reads A B B A, a dummy at each row end and one well-tie guard
ring around the four rows. The tail lies in the pair's well below the ring; the folding sinks,
the nmos and pmos cascodes and the top sources stand in mirrored pairs about the same axis, with
the top-source reference amid them. Cc of both sides (2 x 2 units each, since the kit allows
5625 um2 a MIM device) lies side by side above, the low step's input network (3 x 3 units a
side) below, with its switch, ties and the glo inverters between. `make signoff-inp` runs
`signoff run signoff/tia_inp.toml`: DRC, LVS, extraction, the locked gm row (the stage's
delivered transconductance, bench inpgm) on the extracted stage at five corners (12.29 mS at
tt, 9.26 mS at ss_hot, the lowest, against 8.5 mS; the schematic with its estimated wire loads,
run before the drawing, gave the same figures to four digits: `signoff sim
signoff/tia_inp.toml inpgm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`), and the
planted layout fault
(tests/faults/pair_inputs_by_bar.patch: the pair's gate bars taken to the inputs by their place
in the row rather than by their device, caught by LVS); on 2026-12-26 it ended SIGNOFF PASS.

Magic extracts every finger of a kit MOS as a device of its own, so tia_inp comes out as 1,554
transistors, and every transient on it ran about six times slower. `make extract` writes
Magic's netlist with each group of identical fingers (same nets, sizes and junction areas,
drain and source in either order) as one instance with m equal to their count
(`scripts/merge_fingers.py`, 42 instances); the kit's model multiplies each instance's currents
and charges by m, so the loop at ff_hot reads 57.044 / 52.794 deg at the two steps on either
netlist. signoff checks that this netlist matches the schematic and holds Magic's capacitance,
and simulates it in tia_inp's place. Merging the fingers into one wider device with ng fingers
instead would not be the same circuit: the kit's PSP model then drops most of each gate's outer
fringe capacitance (doc/failures.md), which the schematic's multi-finger devices also lack.

What the drawing costs, on the whole amplifier with the three drawn blocks extracted (`signoff
run signoff/tia.toml`, 2026-12-26) against every block from its schematic (`make schematic` and
`signoff sim signoff/tia.toml idle --corner tt --schematic --samples 30`, 2026-12-26), nominal
devices but for the offset:

| figure | schematic | extracted | cost |
|---|---|---|---|
| pm at ff_cold / ff_hot (deg) | 59.8 / 59.3 | 57.5 / 57.0 | -2.3 / -2.2 |
| pm_lo at ff_cold / ff_hot (deg) | 58.0 / 55.5 | 54.0 / 52.8 | -4.0 / -2.7 |
| ea_pm idle / source / sink at ff_cold (deg) | 55.6 / 54.2 / 55.5 | 54.2 / 52.7 / 54.4 | -1.4 / -1.6 / -1.1 |
| the same at the low step (deg) | 58.1 / 54.9 / 57.9 | 56.7 / 53.6 / 56.8 | -1.4 / -1.3 / -1.1 |
| bw / bw_lo at ss_hot (MHz) | 13.9 / 16.3 | 14.4 / 17.0 | +0.5 / +0.7 |
| noise / noise_lo at ss_hot (pA/rtHz) | 17.455 / 19.497 | 17.458 / 19.501 | +0.003 / +0.004 |
| zin at ss_hot, high / low step (ohm) | 26.62 / 14.37 | 26.71 / 14.42 | +0.09 / +0.05 |
| step at ss_cold / tt (dB) | 5.9669 / 5.9915 | 5.9669 / 5.9915 | 0 |
| offset over 30 seeds at tt, mean / sigma (mV) | +0.01 / 2.40 | +0.81 / 2.99 | |

With tia_out alone extracted the same runs read pm 58.1 deg and pm_lo 54.3 deg at ff_hot
(`signoff run signoff/tia.toml` of 2026-12-25), so the input side's drawing took 1.1 and 1.5 deg more there. The low
step's margin is the thinnest figure: 52.8 deg at ff_hot, and at the crossings 53.3 deg at
x_ss_cold_bcs and 52.2 deg at x_ff_hot_low, with noise_lo 19.30 pA/rtHz there (`signoff sim
benches/crossings.toml loop noise --corner x_ss_cold_bcs,x_ff_hot_low --at lo=0,1 --samples 0`),
against its 50 deg and 20 pA/rtHz. Of the loss at ff_hot, design runs on edited copies of the
extraction put most on the folding nodes f1 and f2, each with 303 fF of wiring, and on the
gates' outer fringe that the finger-by-finger netlist carries (doc/failures.md). The bandwidth
rises by 0.5 to 0.7 MHz at ss_hot, which was not traced further. The offset's sigma rises with
the one mismatch sample that each multiplied instance draws for its fingers, whose width and
length terms the kit sizes by one finger.

## Set-up

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2 with its ngspice models
and OSDI libraries), GNU make, Python 3.11 with its venv module, KLayout and netgen (signoff's
DRC and LVS), OpenVAF (the model), and the `signoff` command, the project's sign-off tool.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

The Python packages (numpy, scipy, matplotlib, pytest, gdstk, klayout and what they need) are
pinned in `requirements.txt`. The first `make` installs them into a virtual environment,
build/venv, and every recipe runs with build/venv/bin first on PATH, so the benches' `python3`
is that environment's too. To call `signoff` by hand, put it first yourself:
`export PATH=$PWD/build/venv/bin:$PATH`.

Run the main job, every bench at typical and then the plots:

```
make
```

Run the tests, the three drawings and tia_inp's extraction, the own rule check on each drawing,
the whole sign-off (signoff/tia.toml) and each drawn block's own (signoff/tia_out.toml,
signoff/tia_fb.toml, signoff/tia_inp.toml); this is what CI runs, through `.ci/run`:

```
make test
```

While designing, one bench at one corner is `signoff sim signoff/tia.toml BENCH --corner tt`.
`make gmid` writes the gm/ID tables, `make budget` prints the error budget (on the schematic:
noise at both steps at ss_hot and x_ff_hot_low, gain, headroom, Iq with its mismatch runs and
power branch by branch; about seven minutes on two cores once the gm/ID tables exist),
`make headroom` and `make outblock` run the design benches at every corner, `make sweeps` the
long records on the model, and `make schematic` every row with all blocks from their schematics.

## Tree

| path | contents |
|---|---|
| requirements.txt | the pinned Python packages, installed by make into build/venv |
| cells/ | one block a file: tia_bias, tia_inp, tia_out, tia_cmfb, tia_fb (leaves), tia (top) |
| benches/ | ngspice benches: ac, loop, ealoop, cmloop, noise, thd, idle, iq, the mode change (modechange) and the receive path (psrr, oip3, recovery); the drawn blocks' own, fbstep (tia_fb) and inpgm (tia_inp); the model's block benches model_stage1, model_out, model_fb; design benches headroom, gain, noisesplit, noisespec, outblock, psrrsplit, power; crossings.toml, the crossing corners |
| model/ | tia.va, the Verilog-A model of the whole amplifier (OpenVAF, `make model`) |
| scripts/ | measurement code (thd.py, phase_margin.py, quiescent.py, modechange.py, oip3.py, recovery.py, power.py), the iq and model command benches and the model's fit (model_fit.py), the long records on the model (sweeps.py), the own layout rule check (layout_rules.py), tia_inp's extraction with its identical fingers as one instance each (merge_fingers.py), gm/ID tables, error budget, plots |
| tests/ | pytest cases of the measurement code, the model's fit and the bench wiring; inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | tia_out.py, tia_fb.py and tia_inp.py, the drawings of the output stage, the feedback network and the input stage; primitives.py, what the three share (layers, cuts, via stacks, pins, ties, one kit PCell at a time); plot.py, a picture of a GDS |
| signoff/ | tia.toml (the sign-off configuration), tia_out.toml, tia_fb.toml and tia_inp.toml (each drawn block alone), the locked limits and the pending list |
| doc/ | the datasheet (datasheet.md), plots and the three layout pictures, design review (design_review.rst) and its closure (review.md), design failures (failures.md), the receive-path note (receive_path.md), the crossings (crossings.md), the list of curves (curves.md), the long records on the model (sweeps.md) |
