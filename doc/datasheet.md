# rivet-baseband datasheet

rivet-baseband is a fully differential baseband transimpedance amplifier for the current-mode
receive path of a radio, on IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors). You
feed it the current of a passive mixer and it returns a differential voltage at 66 dBohm,
set by a 2 kohm rppd feedback resistor with 3 pF of cap_cmim in parallel, on one 1.08 to
1.32 V supply from -40 to 125 C. A second gain step of 60 dBohm, for twice the input current
at the same output swing, is selected by the static pin glo. A folded-cascode PMOS input stage drives a class-AB output
stage of common-source transistors whose gates are driven by one error-amplifier pair through
copies of its currents, so the outputs swing close to both rails while the quiescent current
of the output devices stays set by replica ratios. A continuous-time common-mode loop holds the outputs at the level of the vcm
pin. The IP has no digital part: glo is a static select, buffered by inverters inside the
analog cells, so no logic bench or digital flow belongs to it.

## Block diagram

```
             tia_fb: Rf1 2 kohm || Cf1 3 pF, and Rf2 || Cf2 switched in by glo
         +------------/\/\/\--||------------+
         |     [sw]---/\/\/\--||---+        |
 inp o---+---+-----------+ o1p +---------+  |
             | tia_inp   |---->| tia_out |--+-----------o outp
             | folded    |     +---------+
             | cascode   | o1n +---------+
             | PMOS pair |---->| tia_out |--+-----------o outn
 inn o---+---+-----------+     +---------+  |
         |     Cc, and Cc                   |
         |     switched by glo              |
         +---------|---/\/\/\--||-----------+
                   |   tia_fb (the other side)
                   ^ cmc
             +-----------+
             | tia_cmfb  |<---- senses outp, outn
             +-----------+<---------------------------o vcm

 ibias o---[ tia_bias ]---> bias lines and vr to every block
 glo o---> select buffers in tia_fb and tia_inp
 vdd o, vss o
```

## Pins

| pin | direction | level | connects to |
|---|---|---|---|
| inp, inn | input, current | virtual ground at the output common mode, 0.398 V at tt | the passive mixer's outputs; characterised with 200 ohm from each input to a floating midpoint and 20 pF from each input to ground |
| outp, outn | output, voltage | 0.40 V common mode, 1.0 Vpp differential full scale | the next stage; characterised with 2 kohm between them and 2 pF from each to ground |
| vcm | input, voltage | 0.40 V | the common-mode reference; it drives only gates of tia_cmfb, characterised through 1 kohm |
| ibias | input, current | 20 uA into the pin from vdd; the pin sits at 0.42 V at tt | a current reference that follows vdd at power-up |
| glo | input, CMOS level | vss: the high step, 66 dBohm; vdd: the low step, 60 dBohm | a static gain select; it drives the gates of two small inverters and draws no static current |
| vdd | supply | 1.08 to 1.32 V | 2.92 mA at tt, ibias included |
| vss | ground | 0 V | ground and substrate |

The levels and the supply current at tt are those of the model bench's stage-1 operating
point (benches/model_stage1.sp, the three drawn blocks extracted, in `signoff run signoff/tia.toml`; the
bench prints them as ibias_v, input_v, output_v and idd).

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.20 V typical) |
| temperature | -40 to 125 C |
| source | 200 ohm to a floating midpoint and 20 pF to ground, per side (a passive mixer's Norton equivalent) |
| load | 2 kohm differential and 2 pF from each output to ground |
| vcm | 0.40 V |
| ibias | 20 uA |
| glo | vss or vdd, static; it may move during a signal (see the mode change) |
| corners signed off | tt at 1.20 V and 27 C; ss at 1.08 V with wcs passives, at -40 and 125 C; ff at 1.32 V with bcs passives, at -40 and 125 C |

## Performance

Each row of the specification, with its limit, at the high step (glo at vss), at tt and at its
worst corner. The three views are:
- **schematic**: every block from its schematic (`make schematic`, that is
  `signoff sim signoff/tia.toml ... --schematic --samples 0`, 2026-12-26);
- **extracted**: tia_out, tia_fb and tia_inp extracted from their drawings, tia_bias and
  tia_cmfb from their schematics (`signoff run signoff/tia.toml`, 2026-12-26, which ends
  SIGNOFF PASS); signoff's own table calls these rows "met on the schematic", because two of
  the five blocks are schematics;
- **model**: the Verilog-A model with parameters fitted to block simulations at each corner,
  the three drawn blocks extracted in them (the model bench in the same sign-off run, and `make sweeps` for
  THD).

Figures are tt / worst (corner). A dash means that the view does not give the figure; the
reason is under the table.

| row | limit | schematic | extracted | model |
|---|---|---|---|---|
| zt: transimpedance at 100 kHz against Rf | within ±1 % | -0.34 / -0.54 % (ss_hot) | -0.34 / -0.54 % (ss_hot) | -0.34 / -0.54 % (ss_hot) |
| function_typ: transimpedance at 100 kHz, tt | 65.8 to 66.2 dBohm | 65.99 dBohm | 65.99 dBohm | 65.99 dBohm |
| bw: -3 dB bandwidth | ≥ 10 MHz | 22.7 / 13.9 MHz (ss_hot) | 23.6 / 14.4 MHz (ss_hot) | 23.6 / 14.3 MHz (ss_hot) |
| pm: main-loop phase margin | ≥ 50 deg | 66.4 / 59.3 deg (ff_hot) | 64.1 / 57.0 deg (ff_hot) | - (a) |
| iq: output-stage quiescent current, 1.08 / 1.32 V | 130 to 270 uA | 200.7 / 214.7, 177.6 to 234.9 uA | 200.7 / 214.7, 177.6 to 234.9 uA | - (b) |
| iq_mismatch: the same over 30 samples at tt | 130 to 270 uA | - (c) | 174.7 to 244.4 uA | - (b) |
| iq_mismatch_corners: the same over 30 samples at ss_cold 1.08 V and ff_hot 1.32 V | 130 to 270 uA | - (c) | 140.6 to 220.0 uA (ss_cold), 208.5 to 260.5 uA (ff_hot) | - (b) |
| thd: THD at 1 MHz, 1.0 Vpp differential | ≤ -50 dB | -77.7 / -62.7 dB (ss_hot) | -77.7 / -62.6 dB (ss_hot) | -74.3 / -61.0 dB (ss_hot) |
| function: 1 MHz fundamental against Id·Rf | within ±3 % | -0.42 / -0.78 % (ss_hot) | -0.41 / -0.76 % (ss_hot) | -0.4 / -0.8 % (ss_hot) (d) |
| noise: input current noise at 1 MHz | ≤ 20 pA/rtHz | 13.6 / 17.5 pA/rtHz (ss_hot) | 13.6 / 17.5 pA/rtHz (ss_hot) | - (e) |
| power: supply power at tt | ≤ 3.6 mW | 3.50 mW | 3.50 mW | 3.50 mW (f) |
| vocm: output common mode against vcm | within ±20 mV | -2.5 / -3.7 mV (ss_hot) | -2.5 / -3.7 mV (ss_hot) | - (g) |
| ea_pm_idle: local loops at idle | ≥ 45 deg | 64.4 / 55.6 deg (ff_cold) | 62.8 / 54.2 deg (ff_cold) | - (a) |
| ea_pm_source: local loops sourcing 0.39 mA | ≥ 45 deg | 62.1 / 54.2 deg (ff_cold) | 60.5 / 52.7 deg (ff_cold) | - (a) |
| ea_pm_sink: local loops sinking 0.39 mA | ≥ 45 deg | 64.9 / 55.5 deg (ff_cold) | 63.6 / 54.4 deg (ff_cold) | - (a) |
| cm_pm: common-mode loop | ≥ 45 deg | 84.8 / 81.1 deg (ff_cold) | 84.4 / 80.8 deg (ff_cold) | - (a) |
| model: the model's \|Zt\| at 10 MHz less the transistors' | within ±0.5 dB | +0.006 / +0.024 dB (ff_hot) | +0.021 / +0.051 dB (ff_hot) | this row compares the two |
| thd_typ (stretch): THD at tt | ≤ -60 dB | -77.7 dB | -77.7 dB | -74.3 dB |
| zin (stretch): input impedance at 1 MHz | ≤ 30 ohm | 14.8 / 26.6 ohm (ss_hot) | 14.9 / 26.7 ohm (ss_hot) | 14.8 / 26.6 ohm (ss_hot) |

The project's own rows at the high step, in the same runs:

| row | limit | schematic | extracted | model |
|---|---|---|---|---|
| iq_ratio: Iq over its mismatch-free typical value (208.3 uA) | 0.65 to 1.35 | 0.85 to 1.13 | 0.85 to 1.13 | - (b) |
| iq_ratio_mismatch: the same over 30 samples at tt | 0.65 to 1.35 | - (c) | 0.84 to 1.17 | - (b) |
| thd_mismatch: THD, each of 30 samples at tt | ≤ -50 dB | - (c) | -79.1 to -75.5 dB | - |
| vocm_mismatch: output common mode, each of 30 samples at tt | within ±20 mV | - (c) | -5.6 to +1.8 mV | - (g) |
| offset_mean (printed): untrimmed output offset, mean of 30 samples | ±5 mV | +0.01 mV (h) | +0.81 mV | - |
| offset_sigma (printed): the same, sigma of 30 samples | ≤ 5 mV | 2.40 mV (h) | 2.99 mV | - |
| model_bw: the model's -3 dB bandwidth | ≥ 10 MHz | 22.5 / 13.7 MHz (ss_hot) | not a transistor figure | 23.6 / 14.3 MHz (ss_hot) |

Notes on the tables:
- (a) The model holds Rf and the output stages inside one module, so no probe can open its
  loops; every margin is a transistor figure.
- (b) The model has no output devices. Iq is set by the replica ratios in tia_bias and
  tia_out and is simulated on transistors only.
- (c) The schematic column runs without mismatch; the mismatch rows are signed off on the
  extracted view.
- (d) From the measured fundamental of `make sweeps` at 1.0 Vpp (doc/sweeps.md).
- (e) The model is noiseless.
- (f) The model's supply current is the one measured in its stage-1 block simulation, so it
  equals the transistors' by construction.
- (g) The model places its outputs on vcm: its common mode is ideal.
- (h) The same 30 seeds with every block from its schematic (`signoff sim signoff/tia.toml idle
  --corner tt --schematic --samples 30`).
- cm_pm and the ea_pm rows, at both steps: the common-mode figures hold with the source's
  20 pF to ground; a source whose capacitance lies only between the inputs leaves their common
  mode undamped, and the glo-edge excursion and the common-mode loop margins are then worse.

The noise comes from ngspice's `.noise` with the source and load resistors noiseless
(noisy=0), referred to the mixer's Norton current Id. The offset is untrimmed. Over the 30
fixed-seed mismatch samples at tt its mean is +0.81 mV and its sigma 2.99 mV (extracted,
`signoff run signoff/tia.toml`); in tia_inp's extraction each group of identical fingers draws
one mismatch sample (the README's layout section), and with every block from its schematic the
same seeds give +0.01 and 2.40 mV.

## Quiescent current over mismatch

Both gates of the output stage are driven by one error-amplifier pair (cells/tia_out.spice):
one nmos input pair compares the divided output with stage 1's output vi, pmos copies of its
load currents source into both gates and nmos copies sink from both, and the far copy of each
kind sits behind a cascode, so that both copies of a kind see one drain voltage and their
output conductance does not set Iq. An offset of the pair moves both gates alike, which the
loop takes out, so Iq no longer moves with the offset between two amplifiers (about 8.5 uA per
mV in the stage with one amplifier a gate); what remains is the mismatch of the copies of each
kind, of the replicas and of the ratio devices.
Iq over the 30 fixed-seed mismatch samples (extracted, `signoff run signoff/tia.toml`, rows
iq_mismatch and iq_mismatch_corners; at x_ss_cold_bcs `make iqdesign` of 2026-12-25, with
tia_out extracted and the input side then from its schematics; the iq rows read the same to
the digit before and after the input side was drawn, 177.64 uA at ss_cold 1.08 V in both
sign-off runs):

| corner, supply | nominal | 30 samples | mean, sigma |
|---|---|---|---|
| ss_cold, 1.08 V (lowest Iq) | 177.6 uA | 140.6 to 220.0 uA | 173.8, 16.6 uA |
| tt, 1.20 V | 208.3 uA | 174.7 to 244.4 uA | 204.7, 14.8 uA |
| ff_hot, 1.32 V (highest Iq) | 234.9 uA | 208.5 to 260.5 uA | 231.8, 11.4 uA |
| x_ss_cold_bcs, 1.08 V (crossing, bcs passives) | 174.2 uA | 141.5 to 211.1 uA | sigma 14.6 uA |

Every sample lies inside the 130 to 270 uA window. The histograms of the two extreme corners
are doc/iq_mismatch.png (`make plots`, the same seeds and figures). The copies' match is what
holds Iq: a planted fault that draws the far pmos copy one finger short
(tests/faults/short_far_copy.patch) moves Iq at ss_cold 1.08 V to 106.2 uA on the schematic,
where the iq row catches it (`signoff run signoff/tia.toml`, faults).

![Iq over the mismatch run at ss_cold and ff_hot](iq_mismatch.png)

## Gain steps

| step | glo | Zt at 100 kHz, tt | feedback per side |
|---|---|---|---|
| high, the specification's | vss | 65.99 dBohm | Rf1 = 2.000 kohm with Cf1 = 3 pF across it |
| low | vdd | 60.00 dBohm | Rf1 and Cf1, in parallel with Rf2 = Rf1 and Cf2 = 3.6 pF behind an nmos switch |

At the low step you get the same 1.0 Vpp full scale from twice the input current. The switch
(200u/0.13u, one a side) sits at the virtual-ground end of its branch, where both of its
terminals stay within a few mV of the input level, so its resistance does not move with the
signal: 22.4 ohm at ss_cold, the worst corner, and 4.6 to 16.6 ohm elsewhere (design bench
fbstep, schematic). Cf2 is 3.6 pF, a little above Cf1 (Rf Cf 6.6 ns at the low step against
6.0 ns), which balances the main loop's margin between ff_cold and ff_hot. To bring the main
loop's crossover back down, glo also switches in a series RC across the inputs (tia_inp): per
side 52 pF from the input to a far plate and 200 ohm to a switch node, the two switch nodes
joined by one nmos switch, a point that is ground to the differential signal. Above the
network's zero (15 MHz) the feedback factor falls back to the high step's. Each far plate is
tied to its own input through a few Mohm, so each capacitor holds about 0 V in both steps and
the glo edge moves no differential charge. The locked rows are signed off at the high step.

The project's rows at the low step, every corner, with the views as above (the schematic
column from `make schematic`, the extracted one from `signoff run signoff/tia.toml`, the model
from the model bench in that run):

| row | limit | schematic | extracted | model |
|---|---|---|---|---|
| zt_lo: Zt at 100 kHz against a tia_fb instance with glo at vdd | within ±1 % | -0.20 / -0.33 % (ss_hot) | -0.20 / -0.33 % (ss_hot) | -0.20 / -0.32 % (ss_hot) |
| step: Zt(high) over Zt(low) at 100 kHz, one run | 6.02 ± 0.10 dB | 5.99 / 5.967 dB (ss_cold) | 5.99 / 5.967 dB (ss_cold) | - |
| bw_lo: -3 dB bandwidth | ≥ 10 MHz | 23.3 / 16.3 MHz (ss_hot) | 24.5 / 17.0 MHz (ss_hot) | 24.3 / 16.8 MHz (ss_hot) |
| pm_lo: main-loop phase margin | ≥ 50 deg | 65.5 / 55.5 deg (ff_hot) | 62.3 / 52.8 deg (ff_hot) | - (a) |
| ea_pm_idle_lo: local loops at idle | ≥ 45 deg | 66.4 / 58.1 deg (ff_cold) | 64.9 / 56.7 deg (ff_cold) | - (a) |
| ea_pm_source_lo: local loops sourcing 0.52 mA | ≥ 45 deg | 61.9 / 54.9 deg (ff_cold) | 60.7 / 53.6 deg (ff_cold) | - (a) |
| ea_pm_sink_lo: local loops sinking 0.52 mA | ≥ 45 deg | 67.0 / 57.9 deg (ff_cold) | 65.8 / 56.8 deg (ff_cold) | - (a) |
| cm_pm_lo: common-mode loop | ≥ 45 deg | 80.0 / 75.1 deg (ff_cold) | 79.5 / 74.8 deg (ff_cold) | - (a) |
| thd_lo: THD at 1 MHz, 1.0 Vpp | ≤ -50 dB | -81.5 / -65.3 dB (ss_hot) | -81.4 / -65.2 dB (ss_hot) | - |
| noise_lo: input current noise at 1 MHz | ≤ 20 pA/rtHz | 15.4 / 19.5 pA/rtHz (ss_hot) | 15.4 / 19.5 pA/rtHz (ss_hot) | - (e) |
| vocm_lo: output common mode after a power-up with glo at vdd | within ±20 mV | -2.5 / -3.7 mV (ss_hot) | -2.5 / -3.7 mV (ss_hot) | - (g) |
| model_lo: the model's \|Zt\| at 10 MHz less the transistors' | within ±0.5 dB | +0.007 / +0.023 dB (ff_hot) | +0.025 / +0.054 dB (ff_hot) | this row compares the two |

The same benches at the low step also give, where no row judges them (extracted, the same
run): Zin 7.9 ohm at tt and 14.4 ohm at ss_hot (the input network lowers it at 1 MHz), the
1 MHz fundamental within -0.14 % at tt and -0.21 % at ss_hot of Id·Rf, and 3.50 mW at tt. The
low step keeps less main-loop margin than the high step: its feedback factor is 0.167 against
0.091, and the input network brings the crossover back down only above its zero, so the margin
is thinnest where that zero sits lowest against the crossover, at ff_hot (52.8 deg) and at the
crossing x_ff_hot_low (52.2 deg, `signoff sim benches/crossings.toml loop --corner
x_ff_hot_low --at lo=1 --samples 0`, the three drawn blocks extracted). The model gives no THD at
the low step, since `make sweeps` runs the high step only.

## Mode change

You may move glo while a signal is present. The modechange bench drives a 1 MHz tone of
0.5 Vpp at the output of the high step, moves glo with 1 ns edges from a 1 kohm driver on a
peak of the tone, from high to low and back, and measures each edge (scripts/modechange.py):

| figure | limit | tt | worst |
|---|---|---|---|
| settle: time until the output stays within 1 % of the new tone's amplitude | ≤ 1 us | 0.051 us | 0.072 us (ss_hot) |
| glitch_dm (printed): differential DC step, the mean over the period after the edge less the period before | ±5 mV | +1.6 mV | +2.3 mV (ss_hot) |
| glitch_cm (printed): largest excursion of the output common mode, with its sign | ±50 mV | +22.9 mV | +24.6 mV (ff_cold) |

Figures are the worse of the two directions, from the modechange bench at the five corners
with tia_out, tia_fb and tia_inp extracted, as in the sign-off run (`signoff sim
signoff/tia.toml modechange --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`,
2026-12-26). The output common mode is read at the simulator's own time points. Its largest
excursion is a rise under 2 ns wide at the high-to-low edge (glo rising): +22.9 mV at tt and
+24.6 mV at ff_cold. At the low-to-high edge it dips, -18.1 mV at tt and -21.1 mV at ff_cold.
The common-mode figures hold with the source's 20 pF to ground; a source whose capacitance
lies only between the inputs leaves their common mode undamped, and the glo-edge excursion and
the common-mode loop margins are then worse.

## Receive-path figures

Each is a plain bench at the high step and a printed row (it gates nothing), extracted, from
`signoff run signoff/tia.toml`. doc/receive_path.md gives the definitions in full and the path
that sets the common-mode supply rejection.

| row | limit | tt | worst |
|---|---|---|---|
| psrr_dm: supply to differential output at 1 MHz, 30 samples at tt | ≥ 40 dB | 57.5 dB (worst sample) | - |
| psrr_cm: supply to output common mode at 1 MHz | ≥ 20 dB | 9.6 dB | 9.3 dB (ss_cold), unmet |
| oip3: output intercept from two tones at 1.0 and 1.2 MHz, 0.5 Vpp each, the worse IM3 side | ≥ +15 dBV | +28.0 dBV | +20.9 dBV (ss_hot) |
| recovery: from an input current twice full scale to within 10 mV of the final output | ≤ 1 us | 140 ns | 180 ns (ss_hot) |

The output common mode follows the supply at 1 MHz: the supply reaches it through the common
mode of stage 1's outputs, as current in the stage-1 tail, and the common-mode loop, which
crosses 0 dB at 0.6 to 1.5 MHz, removes little of it at 1 MHz. This row stays on
signoff/pending.

## Curves

| curve | file | view | command |
|---|---|---|---|
| \|Zt\| and phase at the five corners | doc/zt.png | extracted | make plots |
| main loop gain at the five corners | doc/loop_gain.png | extracted | make plots |
| input current noise spectrum, 10 kHz to 100 MHz | doc/noise.png | extracted | make plots |
| Iq against temperature at 1.08 and 1.32 V, tt | doc/iq_temp.png | extracted | make plots |
| THD against output amplitude, 0.2 to 1.4 Vpp at 1 MHz, five corners, with the model's beside it | doc/thd_transistors.png | extracted; model dashed | make plots, make sweeps |
| THD against output amplitude, 0.1 to 1.4 Vpp at 1 MHz | doc/thd_amplitude.png | model | make sweeps |
| \|Zt\| and phase of the model, 1 kHz to 1 GHz | doc/model_zt.png | model | make sweeps |
| Iq over the 30 fixed-seed mismatch samples at ss_cold 1.08 V and ff_hot 1.32 V | doc/iq_mismatch.png | extracted | make plots |
| layout of tia_out | doc/tia_out_layout.png | layout | make layout-png |
| layout of tia_fb | doc/tia_fb_layout.png | layout | make layout-png |
| layout of tia_inp | doc/tia_inp_layout.png | layout | make layout-png |

Every curve is at the high step. doc/curves.md lists the transistor curves with their runs and
the THD table behind doc/thd_transistors.png, and doc/sweeps.md holds the model's records in
tables, with their misses.

![Zt at the corners](zt.png)
![Main loop gain](loop_gain.png)
![Input current noise](noise.png)
![Iq against temperature](iq_temp.png)
![Iq over the mismatch run](iq_mismatch.png)
![THD against amplitude, transistors and model](thd_transistors.png)
![tia_out layout](tia_out_layout.png)
![tia_fb layout](tia_fb_layout.png)
![tia_inp layout](tia_inp_layout.png)

THD from the transistors (extracted, `make plots`) rises from -118.8 dB at 0.2 Vpp to
-77.7 dB at 1.0 Vpp and -48.8 dB at 1.4 Vpp at tt, and from -105.8 to -62.6 and -40.0 dB at
ss_hot. Above 1.0 Vpp the output stage nears its clip; the specification's -50 dB holds at
1.0 Vpp. The model's distortion comes only from the output stage's clip, so it has no floor
under the clip: it reads -134 to -157 dB at 0.2 Vpp (`make sweeps`, 2026-12-26), the
numerical floor of its record, where the transistors read -106 to -126 dB. Near full scale it
follows the transistors: at 1.0 Vpp it reads 1.3 to 4.1 dB more distortion, at 1.2 Vpp within
2.4 dB, and at 1.4 Vpp 2.4 to 5.1 dB less.

## Behavioural model

model/tia.va is a Verilog-A model of the whole amplifier, with the same pins as the
transistor top cell (inp inn outp outn vcm ibias glo vdd vss). It is continuous-time, with no
events. `make model` compiles it with OpenVAF into build/model/tia.osdi. Its equations:
- the select s = (1 + tanh((V(glo) - V(vdd)/2) / 20 mV)) / 2, 0 at the high step and 1 at
  the low step, smooth between;
- the feedback network of each side: Rf in parallel with Cf, with the shunt capacitance of
  each end, and the low step's branch, rf_lo in parallel with cf_lo and its shunts, scaled
  by s;
- stage 1: the pair's differential input capacitance cin, with the low step's input network
  across the inputs (cn_lo in series with rn_lo, its capacitor scaled by s), a
  transconductance gm1 with its next pole f2 (the folding node) into each side's output node,
  whose impedance is r1 in parallel with c1 and with the compensation cc in series with rz;
- the output stage of each side: its closed gain gain_out with its pole f_out, a soft clip
  u / (1 + |u / swing|^order)^(1/order) with its own swing and order above and below the
  common mode, and the output impedance rout in series with lout;
- a quiescent supply current idd, and the ibias pin as a resistance r_ibias that sets its
  level at 20 uA.

The model bench (`scripts/model_bench.py`, bench `model` in signoff/tia.toml) runs the block
simulations at each corner: stage 1 read across the stage in the closed loop (its gain, its
output impedance from a current injected at o1, its input admittance), both output stages
alone with their load (a drive and a current injection for the closed gain and the output
impedance, a DC sweep for the clip), and the feedback network alone. Stage 1 and the network
run at both steps: the low step's branch is what the network's admittances gain from the high
step to the low one, and the input network what stage 1's input admittance gains. `scripts/model_fit.py`
fits the parameters and writes them into a `.model` card (tia_fit.spice in the run folder).
The model and the transistors are then simulated in the ac bench's source and load at both
steps. To use the model in your own deck, include a card and load the compiled module:

```
.include tia_fit.spice
ndut inp inn outp outn vcm ibias glo vdd 0 tia_fit
.control
pre_osdi build/model/tia.osdi
...
.endc
```

Fitted parameters at tt and ss_hot (extracted, `signoff run signoff/tia.toml`):

| parameter | meaning | tt | ss_hot |
|---|---|---|---|
| rf | feedback resistance | 2000.6 ohm | 2230.7 ohm |
| cf | feedback capacitance | 3.032 pF | 3.333 pF |
| rf_lo, cf_lo | the low step's branch, its switch included | 2008.3 ohm, 3.543 pF | 2247.3 ohm, 3.868 pF |
| cin | differential input capacitance | 5.65 pF | 5.14 pF |
| gm1 | pair transconductance, per device | 12.28 mS | 9.25 mS |
| f2 | next pole of stage 1 | 152 MHz | 112 MHz |
| r1 | stage-1 output resistance, per side | 66.6 kohm | 67.5 kohm |
| c1 | stage-1 output capacitance besides cc | 0.66 pF | 0.67 pF |
| cc, rz | compensation, per side | 27.8 pF, 62.1 ohm | 30.6 pF, 68.0 ohm |
| cn_lo, rn_lo | input network switched in at the low step, across the inputs | 25.8 pF, 418 ohm | 28.5 pF, 473 ohm |
| gain_out | output stage's closed gain | 4.79 | 4.71 |
| f_out | its pole | 54.7 MHz | 38.0 MHz |
| rout, lout | output impedance | 144 ohm, 0.25 uH | 219 ohm, 0.25 uH |
| swing_up, order_up | clip above the common mode | 0.555 V, 7.1 | 0.590 V, 6.2 |
| swing_down, order_down | clip below the common mode | 0.470 V, 7.2 | 0.520 V, 5.1 |
| idd | supply current | 2.92 mA | 2.77 mA |

The model's |Zt| at 10 MHz lies within 0.051 dB of the transistors' at every corner at the high
step, and within 0.054 dB at the low step (extracted, worst at ff_hot), against the
specification's 0.5 dB.

A planted fault shows that the model follows the cells: with each compensation capacitor
drawn at the size of one capacitor for both sides (tests/faults/shared_cc.patch), the model's
bandwidth at ss_hot falls to 6.8 MHz, and the model_bw row catches it (`signoff run
signoff/tia.toml`, faults; the command runs the model bench on the patched schematic, since
tia_inp is simulated from its drawing).
