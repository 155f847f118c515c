# Datasheet curves

Each plot comes from `make plots` (scripts/plots.py), run on 2026-12-25: `signoff sim` of the
project's benches with tia_out extracted from its drawing (layout/tia_out.py) and the other four
blocks (tia_bias, tia_inp, tia_cmfb, tia_fb) from their schematics, nominal devices (`--samples 0`,
no mismatch), at most two simulations at once (`-j 2`). The records stay under build/ and are
not committed; each plot's title names the view, read from the cells of its runs.

| file | shows | command | corners | view | run |
|---|---|---|---|---|---|
| doc/zt.png | closed-loop transimpedance Vod/Id, magnitude (dBohm) and phase, 10 kHz to 1 GHz, from the ac bench's ac_zt.dat | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | tia_out extracted, other blocks schematic | 2026-12-25 |
| doc/loop_gain.png | main loop gain T, differential (Middlebrook probe at each output), magnitude and phase, 10 kHz to 2 GHz, from the loop bench's loop_dm.dat | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | tia_out extracted, other blocks schematic | 2026-12-25 |
| doc/noise.png | input-referred current noise of Id (2·inoise, as the noise bench defines it), pA/rtHz, 10 kHz to 100 MHz, from the design bench noisespec (benches/noisespec.sp) | make plots | tt, ss_cold, ss_hot, ff_cold, ff_hot | tia_out extracted, other blocks schematic | 2026-12-25 |
| doc/iq_temp.png | output-stage quiescent current (the iq bench's iq_ua) against temperature, -40 to 125 C in 7 steps of 27.5 C, at 1.08 and 1.32 V | make plots | tt process, `--at temp=... --at vdd=1.08,1.32`, nominal | tia_out extracted, tia_bias and tia_fb schematic | 2026-12-25 |
| doc/tia_out_layout.png | the drawing of tia_out, 62 x 77 um | make layout-png | none | layout | as before, not redrawn here |

The ac, loop and noisespec runs take each row's own corners, which are the five; a `--corner`
list would also judge the tt-only row function_typ at the other four and fail the run. noisespec
is the noise bench's deck (source, load and wiring) with a sweep of 20 points a decade; its point
at 1 MHz prints as in_pa_1m: 13.574 pA/rtHz at tt in that run, the figure the signed-off noise
bench printed at tt on the same day (`signoff sim signoff/tia.toml noise --corner tt`), and
17.322 at ss_hot, against 17.3 in the README's sign-off run. The Iq sweep of that run lies from 177.2 uA (-40 C,
1.08 V) to 221.3 uA (125 C, 1.32 V).
