# Datasheet curves

Each plot comes from `make plots` (scripts/plots.py), run on 2026-12-26: `signoff sim` of the
project's benches with tia_out, tia_fb and tia_inp extracted from their drawings
(layout/tia_out.py, layout/tia_fb.py, layout/tia_inp.py; tia_inp's identical fingers as one
instance each, `make extract`) and tia_bias and tia_cmfb from their schematics, nominal devices
(`--samples 0`, no mismatch) but for the Iq histograms, at most two simulations at once
(`-j 2`). A bench whose deck holds no instance of a block simulates none of it: the iq bench
holds tia_out and tia_fb alone. The records stay under build/ and are
not committed; each plot's title names the view, read from the cells of its runs.

| file | shows | command | corners | view | run |
|---|---|---|---|---|---|
| doc/zt.png | closed-loop transimpedance Vod/Id, magnitude (dBohm) and phase, 10 kHz to 1 GHz, from the ac bench's ac_zt.dat | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | tia_out, tia_fb, tia_inp extracted; others schematic | 2026-12-26 |
| doc/loop_gain.png | main loop gain T, differential (Middlebrook probe at each output), magnitude and phase, 10 kHz to 2 GHz, from the loop bench's loop_dm.dat | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | tia_out, tia_fb, tia_inp extracted; others schematic | 2026-12-26 |
| doc/noise.png | input-referred current noise of Id (2·inoise, as the noise bench defines it), pA/rtHz, 10 kHz to 100 MHz, from the design bench noisespec (benches/noisespec.sp) | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | tia_out, tia_fb, tia_inp extracted; others schematic | 2026-12-26 |
| doc/iq_temp.png | output-stage quiescent current (the iq bench's iq_ua) against temperature, -40 to 125 C in 7 steps of 27.5 C, at 1.08 and 1.32 V | make plots | tt process, `--at temp=... --at vdd=1.08,1.32`, nominal | tia_out, tia_fb extracted; tia_bias schematic | 2026-12-26 |
| doc/thd_transistors.png | THD at 1 MHz against differential output amplitude, 0.2, 0.5, 1.0, 1.2 and 1.4 Vpp, from the thdamp bench (benches/thd.sp with `--at vpp=...`) measured by scripts/thd.py, with the model's curve from doc/sweeps.md dashed beside it | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | transistors: tia_out, tia_fb, tia_inp extracted, others schematic; the dashed curve: model | 2026-12-26, with the model's from make sweeps of the same day |
| doc/iq_mismatch.png | histograms of the output-stage quiescent current over the 30 fixed-seed mismatch samples at ss_cold 1.08 V and at ff_hot 1.32 V, the two corners where Iq sits lowest and highest, with the 130 to 270 uA window dotted and each corner's nominal value dashed | make plots | ss_cold at 1.08 V, ff_hot at 1.32 V, `--samples 30` | tia_out, tia_fb extracted; tia_bias schematic | 2026-12-26 |
| doc/tia_out_layout.png | the drawing of tia_out, 74 x 62 um: the output stage with one shared error-amplifier pair | make layout-png | none | layout | 2026-12-25 |
| doc/tia_fb_layout.png | the drawing of tia_fb, 195 x 90 um: the feedback network of both sides and both steps | make layout-png | none | layout | 2026-12-26 |
| doc/tia_inp_layout.png | the drawing of tia_inp, 389 x 558 um: the input stage, its Cc and the low step's input network | make layout-png | none | layout | 2026-12-26 |

The ac, loop and noisespec runs take each row's own corners, which are the five; a `--corner`
list would also judge the tt-only row function_typ at the other four and fail the run. noisespec
is the noise bench's deck (source, load and wiring) with a sweep of 20 points a decade; its point
at 1 MHz prints as in_pa_1m: 13.615 pA/rtHz at tt in that run and 17.458 at ss_hot, against
13.6 and 17.5 in the README's sign-off run. The Iq sweep of that run lies from 192.8 uA (-40 C,
1.08 V) to 224.0 uA (125 C, 1.32 V). The Iq histograms come from the iq bench with 30 samples
(`signoff sim signoff/tia.toml iq --corner ss_cold --at vdd=1.08 --samples 30`, and the same at
ff_hot and 1.32 V): 140.6 to 220.0 uA at ss_cold (mean 173.8, sigma 16.7) and 208.5 to
260.5 uA at ff_hot (mean 231.8, sigma 11.4), the same seeds and figures as the
iq_mismatch_corners row of the README's sign-off run.

## THD against amplitude

The transistor curve is the thd bench at each amplitude: its drive is set from the feedback
resistance measured in the same run, so each point sits at its amplitude within 1 %. The
bench is listed a second time in signoff/tia.toml as thdamp, which no row reads, so the
specification's -50 dB is not judged off 1.0 Vpp. The model's curve is the THD table of
doc/sweeps.md (`make sweeps`), read by scripts/plots.py rather than simulated again. The model
has no point at 0.5 Vpp (its amplitudes are 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2 and 1.4 Vpp).

The model's THD is its output clip alone. It has no distortion below the clip and no floor, so
it reads -134 to -157 dB at 0.2 Vpp and -150 to -158 dB at 0.1 Vpp, which is the numerical
floor of the record and not a property of the amplifier. Below its clip, the model's figure
says nothing about the amplifier.

THD (dB) from `make plots` on 2026-12-26, transistors (tia_out, tia_fb and tia_inp extracted,
tia_bias and tia_cmfb schematic, nominal devices) / model (make sweeps, 2026-12-26), and in
brackets the transistors' figure less the model's:

| corner | 0.2 Vpp | 0.5 Vpp | 1.0 Vpp | 1.2 Vpp | 1.4 Vpp |
|---|---|---|---|---|---|
| tt | -118.8 / -153.2 (+34.4) | -103.8 / - | -77.7 / -74.3 (-3.4) | -63.2 / -62.6 (-0.6) | -48.8 / -52.1 (+3.3) |
| ss_cold | -106.5 / -152.4 (+45.9) | -104.1 / - | -84.0 / -79.9 (-4.1) | -69.0 / -66.6 (-2.4) | -52.2 / -54.6 (+2.4) |
| ss_hot | -105.8 / -134.0 (+28.2) | -90.3 / - | -62.6 / -61.0 (-1.6) | -51.0 / -52.1 (+1.1) | -40.0 / -43.9 (+3.9) |
| ff_cold | -125.7 / -156.9 (+31.2) | -109.0 / - | -86.9 / -84.2 (-2.7) | -72.6 / -70.8 (-1.8) | -56.0 / -58.7 (+2.7) |
| ff_hot | -111.2 / -135.2 (+24.0) | -92.1 / - | -65.7 / -64.4 (-1.3) | -54.2 / -55.9 (+1.7) | -42.8 / -47.9 (+5.1) |

At 1.0 Vpp the model reads 1.3 to 4.1 dB more distortion than the transistors, and at 1.2 Vpp
it lies within 2.4 dB of them. At 1.4 Vpp, deep in the clip, it reads 2.4 to 5.1 dB less, so
there the model is the optimistic one. At 1.4 Vpp the transistors are at -48.8 dB at tt and
-40.0 dB at ss_hot, above the specification's -50 dB, which holds at 1.0 Vpp only. Below the
clip the transistors have a floor of their own, -106 to -126 dB at 0.2 Vpp, which the model
lacks. scripts/plots.py prints this table as it draws the plot.
