# rivet-baseband datasheet

rivet-baseband is a fully differential baseband transimpedance amplifier for the current-mode
receive path of a radio, on IHP SG13G2 (sg13_lv MOS, rppd resistors, cap_cmim capacitors). You
feed it the current of a passive mixer and it returns a differential voltage at 66 dBohm,
set by a 2 kohm rppd feedback resistor with 3 pF of cap_cmim in parallel, on one 1.08 to
1.32 V supply from -40 to 125 C. A folded-cascode PMOS input stage drives a class-AB output
stage of common-source transistors whose gates are driven by error amplifiers, so the outputs
swing close to both rails while the quiescent current of the output devices stays set by
replica ratios. A continuous-time common-mode loop holds the outputs at the level of the vcm
pin. The IP has no digital part, so no logic bench or digital flow belongs to it.

## Block diagram

```
             tia_fb (Rf 2 kohm || Cf 3 pF)
         +------------/\/\/\--||------------+
         |                                  |
 inp o---+---+-----------+ o1p +---------+  |
             | tia_inp   |---->| tia_out |--+-----------o outp
             | folded    |     +---------+
             | cascode   | o1n +---------+
             | PMOS pair |---->| tia_out |--+-----------o outn
 inn o---+---+-----------+     +---------+  |
         |         ^ cmc                    |
         +---------|---/\/\/\--||-----------+
                   |   tia_fb
             +-----------+
             | tia_cmfb  |<---- senses outp, outn
             +-----------+<---------------------------o vcm

 ibias o---[ tia_bias ]---> bias lines and vr to every block
 vdd o, vss o
```

## Pins

| pin | direction | level | connects to |
|---|---|---|---|
| inp, inn | input, current | virtual ground at the output common mode, 0.398 V at tt | the passive mixer's outputs; characterised with 200 ohm and 20 pF per side to a floating midpoint |
| outp, outn | output, voltage | 0.40 V common mode, 1.0 Vpp differential full scale | the next stage; characterised with 2 kohm between them and 2 pF from each to ground |
| vcm | input, voltage | 0.40 V | the common-mode reference; it drives only gates of tia_cmfb, characterised through 1 kohm |
| ibias | input, current | 20 uA into the pin from vdd; the pin sits at 0.42 V at tt | a current reference that follows vdd at power-up |
| vdd | supply | 1.08 to 1.32 V | 2.88 mA at tt, ibias included |
| vss | ground | 0 V | ground and substrate |

The levels and the supply current at tt are those of the model bench's stage-1 operating
point (benches/model_stage1.sp, tia_out extracted, in `signoff run signoff/tia.toml`; the
bench prints them as ibias_v, input_v, output_v and idd).

## Operating conditions

| condition | value |
|---|---|
| supply vdd | 1.08 to 1.32 V (1.20 V typical) |
| temperature | -40 to 125 C |
| source, per side | 200 ohm and 20 pF (a passive mixer's Norton equivalent) |
| load | 2 kohm differential and 2 pF from each output to ground |
| vcm | 0.40 V |
| ibias | 20 uA |
| corners signed off | tt at 1.20 V and 27 C; ss at 1.08 V with wcs passives, at -40 and 125 C; ff at 1.32 V with bcs passives, at -40 and 125 C |

## Performance

Each row of the specification, with its limit, at tt and at its worst corner. The three
views are:
- **schematic**: every block from its schematic (`make schematic`, that is
  `signoff sim signoff/tia.toml ... --schematic --samples 0`, 2026-12-25);
- **extracted**: tia_out extracted from its drawing, the other blocks from their schematics
  (`signoff run signoff/tia.toml`, 2026-12-25, which ends SIGNOFF PASS); signoff's own table
  calls these rows "met on the schematic", because four of the five blocks are schematics;
- **model**: the Verilog-A model with parameters fitted to block simulations at each corner,
  tia_out extracted in them (the model bench in the same sign-off run, and `make sweeps` for
  THD).

Figures are tt / worst (corner). A dash means that the view does not give the figure; the
reason is under the table.

| row | limit | schematic | extracted | model |
|---|---|---|---|---|
| zt: transimpedance at 100 kHz against Rf | within ±1 % | -0.34 / -0.54 % (ss_hot) | -0.34 / -0.54 % (ss_hot) | -0.34 / -0.54 % (ss_hot) |
| function_typ: transimpedance at 100 kHz, tt | 65.8 to 66.2 dBohm | 65.99 dBohm | 65.99 dBohm | 65.99 dBohm |
| bw: -3 dB bandwidth | ≥ 10 MHz | 21.4 / 13.3 MHz (ss_hot) | 21.8 / 13.5 MHz (ss_hot) | 22.0 / 13.5 MHz (ss_hot) |
| pm: main-loop phase margin | ≥ 50 deg | 69.6 / 62.0 deg (ff_hot) | 68.6 / 61.1 deg (ff_hot) | - (a) |
| iq: output-stage quiescent current, 1.08 / 1.32 V | 130 to 270 uA | 189.5 / 207.0, 159.4 to 241.2 uA | 189.5 / 207.0, 159.4 to 241.2 uA | - (b) |
| iq_mismatch: the same over 30 samples at tt | 130 to 270 uA | - (c) | 154.0 to 254.1 uA | - (b) |
| thd: THD at 1 MHz, 1.0 Vpp differential | ≤ -50 dB | -79.5 / -63.6 dB (ss_hot) | -79.5 / -63.6 dB (ss_hot) | -76.4 / -62.4 dB (ss_hot) |
| function: 1 MHz fundamental against Id·Rf | within ±3 % | -0.42 / -0.80 % (ss_hot) | -0.42 / -0.79 % (ss_hot) | -0.4 / -0.8 % (ss_hot) (d) |
| noise: input current noise at 1 MHz | ≤ 20 pA/rtHz | 13.6 / 17.3 pA/rtHz (ss_hot) | 13.6 / 17.3 pA/rtHz (ss_hot) | - (e) |
| power: supply power at tt | ≤ 3.6 mW | 3.46 mW | 3.46 mW | 3.46 mW (f) |
| vocm: output common mode against vcm | within ±20 mV | -2.4 / -3.7 mV (ss_hot) | -2.4 / -3.7 mV (ss_hot) | - (g) |
| ea_pm_idle: local loops at idle | ≥ 45 deg | 63.7 / 55.4 deg (ff_cold) | 62.3 / 54.2 deg (ff_cold) | - (a) |
| ea_pm_source: local loops sourcing 0.39 mA | ≥ 45 deg | 63.8 / 56.7 deg (ff_cold) | 62.4 / 55.3 deg (ff_cold) | - (a) |
| ea_pm_sink: local loops sinking 0.39 mA | ≥ 45 deg | 62.2 / 53.5 deg (ff_cold) | 61.1 / 52.6 deg (ff_cold) | - (a) |
| cm_pm: common-mode loop | ≥ 45 deg | 84.9 / 81.2 deg (ff_cold) | 85.0 / 81.2 deg (ff_cold) | - (a) |
| model: the model's \|Zt\| at 10 MHz less the transistors' | within ±0.5 dB | -0.007 / -0.036 dB (ss_hot) | +0.017 / +0.021 dB (ff_hot) | this row compares the two |
| thd_typ (stretch): THD at tt | ≤ -60 dB | -79.5 dB | -79.5 dB | -76.4 dB |
| zin (stretch): input impedance at 1 MHz | ≤ 30 ohm | 14.7 / 26.6 ohm (ss_hot) | 14.7 / 26.6 ohm (ss_hot) | 14.7 / 26.5 ohm (ss_hot) |

The project's own rows, in the same runs:

| row | limit | schematic | extracted | model |
|---|---|---|---|---|
| iq_ratio: Iq over its mismatch-free typical value (198.7 uA) | 0.65 to 1.35 | 0.80 to 1.21 | 0.80 to 1.21 | - (b) |
| iq_ratio_mismatch: the same over 30 samples at tt | 0.65 to 1.35 | - (c) | 0.78 to 1.28 | - (b) |
| thd_mismatch: THD, each of 30 samples at tt | ≤ -50 dB | - (c) | -82.4 to -75.8 dB | - |
| vocm_mismatch: output common mode, each of 30 samples at tt | within ±20 mV | - (c) | -7.4 to +3.1 mV | - (g) |
| offset_mean (printed): untrimmed output offset, mean of 30 samples | ±5 mV | - (c) | -0.38 mV | - |
| offset_sigma (printed): the same, sigma of 30 samples | ≤ 5 mV | - (c) | 2.87 mV | - |
| model_bw: the model's -3 dB bandwidth | ≥ 10 MHz | 21.5 / 13.2 MHz (ss_hot) | not a transistor figure | 22.0 / 13.5 MHz (ss_hot) |

Notes on the table:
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

The noise comes from ngspice's `.noise` with the source and load resistors noiseless
(noisy=0), referred to the mixer's Norton current Id. The offset is untrimmed. Over the 30
fixed-seed mismatch samples at tt its mean is -0.38 mV and its sigma 2.87 mV (extracted,
`signoff run signoff/tia.toml`).

At the extreme corners the Iq over mismatch leaves the window in design runs (`make iqdesign`,
tia_out extracted): 205.5 to 280.2 uA at ff_hot and 1.32 V, and 111.5 to 224.4 uA at ss_cold
and 1.08 V. The locked mismatch row at tt holds. This is listed as open in signoff/pending.

## Curves

| curve | file | view | command |
|---|---|---|---|
| \|Zt\| and phase at the five corners | doc/zt.png | extracted | make plots |
| main loop gain at the five corners | doc/loop_gain.png | extracted | make plots |
| input current noise spectrum, 10 kHz to 100 MHz | doc/noise.png | extracted | make plots |
| Iq against temperature at 1.08 and 1.32 V, tt | doc/iq_temp.png | extracted | make plots |
| THD against output amplitude, 0.1 to 1.4 Vpp at 1 MHz | doc/thd_amplitude.png | model | make sweeps |
| \|Zt\| and phase of the model, 1 kHz to 1 GHz | doc/model_zt.png | model | make sweeps |
| layout of tia_out | doc/tia_out_layout.png | layout | make layout-png |

doc/curves.md lists the transistor curves with their runs, and doc/sweeps.md holds the model's
records in tables, with their misses.

![Zt at the corners](zt.png)
![Main loop gain](loop_gain.png)
![Input current noise](noise.png)
![Iq against temperature](iq_temp.png)
![THD against amplitude, model](thd_amplitude.png)
![tia_out layout](tia_out_layout.png)

THD on the model rises from below -100 dB at 0.4 Vpp to -52.7 dB at 1.4 Vpp at tt, and
-43.8 dB at 1.4 Vpp at ss_hot (`make sweeps`). The model's distortion comes only from the
output stage's clip, so it leaves out the input stage's and the small-signal curvature of the
output devices. At 1.0 Vpp it reads 0.9 to 5.5 dB worse than the transistors at every corner
(-76.4 against -79.5 dB at tt, -62.4 against -63.6 dB at ss_hot).

## Behavioural model

model/tia.va is a Verilog-A model of the whole amplifier, with the same pins as the
transistor top cell (inp inn outp outn vcm ibias vdd vss). It is continuous-time, with no
events. `make model` compiles it with OpenVAF into build/model/tia.osdi. Its equations:
- the feedback network of each side: Rf in parallel with Cf, with the shunt capacitance of
  each end;
- stage 1: the pair's differential input capacitance cin, a transconductance gm1 with its
  next pole f2 (the folding node) into each side's output node, whose impedance is r1 in
  parallel with c1 and with the compensation cc in series with rz;
- the output stage of each side: its closed gain gain_out with its pole f_out, a soft clip
  u / (1 + |u / swing|^order)^(1/order) with its own swing and order above and below the
  common mode, and the output impedance rout in series with lout;
- a quiescent supply current idd, and the ibias pin as a resistance r_ibias that sets its
  level at 20 uA.

The model bench (`scripts/model_bench.py`, bench `model` in signoff/tia.toml) runs the block
simulations at each corner: stage 1 read across the stage in the closed loop (its gain, its
output impedance from a current injected at o1, its input admittance), both output stages
alone with their load (a drive and a current injection for the closed gain and the output
impedance, a DC sweep for the clip), and the feedback network alone. `scripts/model_fit.py`
fits the parameters and writes them into a `.model` card (tia_fit.spice in the run folder).
The model and the transistors are then simulated in the ac bench's source and load. To use the
model in your own deck, include a card and load the compiled module:

```
.include tia_fit.spice
ndut inp inn outp outn vcm ibias vdd 0 tia_fit
.control
pre_osdi build/model/tia.osdi
...
.endc
```

Fitted parameters at tt and ss_hot (extracted, `signoff run signoff/tia.toml`):

| parameter | meaning | tt | ss_hot |
|---|---|---|---|
| rf | feedback resistance | 2000.5 ohm | 2238.1 ohm |
| cf | feedback capacitance | 3.004 pF | 3.305 pF |
| cin | differential input capacitance | 5.74 pF | 5.25 pF |
| gm1 | pair transconductance, per device | 12.29 mS | 9.25 mS |
| f2 | next pole of stage 1 | 190 MHz | 144 MHz |
| r1 | stage-1 output resistance, per side | 66.9 kohm | 67.9 kohm |
| c1 | stage-1 output capacitance besides cc | 0.48 pF | 0.48 pF |
| cc, rz | compensation, per side | 27.9 pF, 61.3 ohm | 30.7 pF, 67.3 ohm |
| gain_out | output stage's closed gain | 4.81 | 4.75 |
| f_out | its pole | 66.0 MHz | 44.5 MHz |
| rout, lout | output impedance | 141 ohm, 0.29 uH | 223 ohm, 0.28 uH |
| swing_up, order_up | clip above the common mode | 0.552 V, 7.1 | 0.584 V, 6.3 |
| swing_down, order_down | clip below the common mode | 0.465 V, 7.9 | 0.509 V, 5.7 |
| idd | supply current | 2.88 mA | 2.71 mA |

The model's |Zt| at 10 MHz lies within 0.021 dB of the transistors' at every corner
(extracted), against the specification's 0.5 dB.

A planted fault shows that the model follows the cells: with each compensation capacitor
drawn at the size of one capacitor for both sides (tests/faults/shared_cc.patch), the model's
bandwidth at ss_hot falls to 6.7 MHz, and the model_bw row catches it.
