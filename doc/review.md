# Closure of the design review

Each finding of the review (see `doc/design_review.rst`) with the test or run that shows it
closed, and its figure. Runs, all of 2026-12-25:
- "sign-off run" is `signoff run signoff/tia.toml`: tia_out extracted from its drawing, the
  other blocks from their schematics, five corners, 30 fixed seeds at tt for the mismatch rows.
- "tia_out sign-off" is `signoff run signoff/tia_out.toml`: DRC, LVS and the iq row of the
  drawn block, extracted; "tia_fb sign-off" and "tia_inp sign-off" are the same for the
  feedback network (the step row) and the input stage (the gm row), 2026-12-26.
- "budget" is `make budget` (`scripts/budget.py`, which runs the headroom, gain, ealoop, ac and
  noisesplit benches at each corner, noisesplit and headroom at x_ff_hot_low too, iq at each
  corner and supply with 30 fixed seeds at tt, ss_cold 1.08 V and ff_hot 1.32 V, and the power
  bench at tt, on the schematic of every block).
- "outblock" is `make outblock` (`signoff sim signoff/tia.toml outblock --corner
  tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`), on the schematic, since it reads devices by
  name.
- "crossings" is `make crossings` (`doc/crossings.md`), tia_out extracted.
- "iqdesign" is `make iqdesign`, tia_out extracted.
- "plots" is `make plots`, tia_out extracted, nominal devices.

The rows DR6, R3-4, R4-1, R4-3, G1, G4 and R5-1 to R5-4 give the figures of the sign-off run
after the shared error-amplifier pair and the low step's input network (2026-12-25, SIGNOFF
PASS, the run of README.md), and of `make budget`, `make crossings` and `make iqdesign` on
that circuit. The other DR to R3 rows give the figures of the sign-off run before the second gain step. The
gain step's switch and its switched Cc moved the high step's figures by at most 0.2 deg and
0.1 dB in the sign-off run after it (pm 60.9 deg at ff_hot, ea_pm_sink 52.5 deg at ff_cold,
noise 17.33 pA/rtHz at ss_hot, THD -79.4 dB at tt), which README.md gives in full. The R4 and
G rows come from that later run, in which every row also runs at the low step (glo at vdd)
where the configuration asks for it.

| ID | test or run | figure | state |
|---|---|---|---|
| DR1 | outblock, DC sweep of vi - x at Iq = 130 uA | peak device current 3.10 mA (ss_hot, sourcing) to 15.2 mA (ff_cold, sourcing), against the 0.39 mA that the load needs; 7.43 mA sourcing and 6.80 mA sinking at tt | closed |
| DR2 | outblock: mu and T; budget: T at 100 kHz from ealoop | mu 4.72 (PMOS side) and 4.87 (NMOS side), T at 1 MHz 3.81 at tt; mu 3.82 / 3.86 and T 2.41 at ss_hot; 3.75 / 3.51 and T 2.68 at ff_hot; T 5.63 at ff_cold; closed stage 98 MHz at tt, 62 MHz at ss_hot (outblock); THD at ss_hot -63.6 dB against -79.5 dB at tt at 1.0 Vpp (sign-off run; -56.4 dB before the thd bench drove 1.0 Vpp at each corner's Rf, when ss_hot ran at 1.12 Vpp) | mu and T at 125 C stated: they cost 16 dB of THD at ss_hot, which stays 13.6 dB inside the limit |
| DR3 | EA topology; ea_pm_source row (sign-off run) | both EAs have NMOS inputs at the 0.67 V interface; the NMOS-side EA is folded; ea_pm_source 55.3 deg at ff_cold | closed |
| DR4 | budget: headroom table at five corners, both swing peaks; crossings; zt row | stage 1 folded; zt -0.54 % at ss_hot; stage-1 devices under 30 mV: PMOS cascodes xmd1/2 9 mV and top sources xmu1/2 24 mV at ss_hot, top sources 14 mV at x_ff_hot_low; A1 there 55.7 and 55.5 dB; the output NMOS leaves saturation at the low peak at every corner (-13 mV at tt, -90 mV at ss_hot), and at ss_hot the EA pairs reach -5 to -38 mV at one peak | stated in the headroom table; the cost is the THD at ss_hot (-63.6 dB at 1.0 Vpp) |
| DR5 | bw and pm rows, sign-off run | bw 13.5 MHz at ss_hot with wcs passives; pm 61.1 deg at ff_hot, 62.6 deg at ff_cold | closed |
| DR6 | iq, iq_mismatch, iq_mismatch_corners, iq_ratio rows (sign-off run); budget Iq table; iqdesign | one error-amplifier pair drives both gates, so the offset between two amplifiers leaves Iq: Iq 177.6 to 234.9 uA over corners and supplies, 174.7 to 244.4 uA over 30 samples at tt, 140.6 to 220.0 uA at ss_cold 1.08 V and 208.5 to 260.5 uA at ff_hot 1.32 V (extracted); typical 208.3 uA; hand 3-sigma sum 21.1 % against the review's 30 %, led by the nmos and pmos copies (4.7 and 3.3 % at 1 sigma); 30 samples give 5.7 % at 1 sigma at tt on the schematic | closed; the budget's own aim of 15 % at 3 sigma is missed (21.1 % hand, 17.1 % from the samples at tt), and stated there |
| DR7 | ealoop bench, differential and common drive (sign-off run) | worse of the two modes 52.6 deg (ff_cold, sinking); vr's impedance rose about four times with the stage-1 rework (vr follows the output common mode by 0.66 V/V, schematic) | closed for stability; vr impedance open, rows unaffected |
| DR8 | noise row; budget noise table | 13.6 pA/rtHz at tt, 17.3 at ss_hot (sign-off run) | closed |
| DR9 | tests/test_thd.py, test_phase_margin.py, test_quiescent.py; benches/ac.sp; benches/iq.sp | zin is V(inp,inn) over the current through the inp pin; MP alone sits on vddo in the iq bench | closed |
| R2-1 | ealoop bench; tests/test_wiring.py | stage-1 outputs grounded by 1 F in the local-loop bench alone | closed |
| R2-2 | sign-off run; tia_out sign-off | every row of signoff/tia.toml simulated with tia_out extracted at five corners, ea_pm rows included; tia_out SIGNOFF PASS (DRC clean, LVS match) | closed |
| R2-3 | iq_ratio and iq_ratio_mismatch rows | 0.80 to 1.21 over corners and supplies, 0.78 to 1.28 over 30 samples | closed |
| R3-1 | noise row at every corner (sign-off run); budget noise table at ss_hot | 13.6 pA/rtHz at tt, 11.4 at ss_cold, 17.3 at ss_hot, 11.1 at ff_cold, 16.6 at ff_hot; at ss_hot hand 17.00 against .noise 17.32: pair 13.91 / 13.79, folding sinks 7.52 / 7.48, top sources 3.57 / 4.57, Rf 4.69 / 4.43, output stage 1.90 / 3.54 (budget 2.5); gm1 11.6 mS per device at ss_hot; power 3.46 mW at tt | closed |
| R3-2 | headroom table; zt row at ss_hot | no degeneration in tia_inp; zt -0.54 % at ss_hot | closed |
| R3-3 | vocm and cm_pm rows; idle bench at the corners and crossings | the steered sinks xmk1/2 keep their sources at vss; vocm -3.7 mV worst (ss_hot), cm_pm 81.2 deg worst (ff_cold); power-up at every corner and crossing ends at the common mode | closed |
| R3-4 | iq, iq_mismatch, iq_mismatch_corners, iq_ratio rows (sign-off run); iqdesign; crossings | typical Iq 208.3 uA; the pmos replica's drain sits near the nmos gate level (0.47 V at ss_cold, 0.32 V at ff_hot), its follower's gate on the cascode-gate stack; 234.9 uA at ff_hot 1.32 V (13.0 % of room); 30 samples: ff_hot 1.32 V 208.5 to 260.5 uA, ss_cold 1.08 V 140.6 to 220.0 uA (sign-off run), x_ss_cold_bcs 1.08 V 141.5 to 211.1 uA (iqdesign), none outside | closed |
| R3-5 | pm and ea_pm rows on the extracted stage (sign-off run) | frozen for drawing at 52.5 deg (local, sinking) and 56.0 deg (main) at ff_cold on the schematic; with the reworked stage 1 and tia_out extracted: local 52.6 deg, main 62.6 deg at ff_cold | closed |
| R3-6 | headroom table; budget gain table | A1 56.0 dB at idle and 55.7 at the high peak at ss_hot (gain bench); PMOS cascodes xmd1/2 at 9 mV and top sources at 24 mV at the high peak of ss_hot | A1 closed; headroom under 30 mV for four stage-1 devices at ss_hot, stated |
| R3-7 | thd_mismatch, vocm_mismatch, offset_mean, offset_sigma rows (sign-off run); the datasheet's offset figure | THD -82.4 to -75.8 dB at 1.0 Vpp; vocm -7.4 to +3.1 mV; offset mean -0.38 mV, sigma 2.87 mV, stated untrimmed in doc/datasheet.md with its run | closed |
| R4-1 | budget Iq table; iqdesign; iq_mismatch_corners (sign-off run) | the sixth attempt (`doc/failures.md`) took the shared pair with cascoded copies together with the low step's input network: Iq inside the window over the 30 seeds at every extreme corner (figures in R3-4); budget corner spread 0.853 to 1.127 (0.836 with x_ss_cold_bcs), 3-sigma 21.1 % by hand and 17.1 % from the samples at tt; pm_lo 54.3 deg and noise_lo 19.49 pA/rtHz at their worst (R5-1, R5-2) | closed; iq_room left signoff/pending; the budget's own aims (0.85 to 1.15, 15 %) stated as missed |
| R4-2 | plots: the thd bench at 0.2, 0.5, 1.0, 1.2 and 1.4 Vpp at five corners (`doc/thd_transistors.png`, `doc/curves.md`) | transistors -115.8 / -101.9 / -79.4 / -64.3 / -49.6 dB at tt, -110.3 / -95.9 / -63.5 / -51.6 / -40.4 dB at ss_hot; the model reads 1.0 to 5.5 dB more at 1.0 Vpp and 2.3 to 4.2 dB less at 1.4 Vpp; the model has no floor under its clip (-143 to -168 dB at 0.2 Vpp), which the datasheet states | closed |
| R4-3 | psrr_dm, psrr_cm, oip3 and recovery rows (sign-off run); `doc/receive_path.md` | psrr_dm 56.5 dB (worst of 30 samples at tt); psrr_cm 9.7 dB at tt, 9.2 dB at ss_cold against the printed 20 dB; oip3 +28.0 dBV at tt, +20.9 dBV at ss_hot; recovery 130 ns at tt, 180 ns at ss_hot; the supply reaches the output common mode through the stage-1 tail on the pbi line (0.42 mA per volt), which the common-mode loop, crossing at 0.6 to 1.5 MHz, does not remove at 1 MHz | figures closed; psrr_cm printed unmet, on signoff/pending |
| G1 | pm_lo at every corner (sign-off run); loop at x_ss_cold_bcs and x_ff_hot_low (crossings) | Cf2 = 3.6 pF across Rf2, and a switched series RC across the inputs (52 pF and 200 ohm a side) in place of the switched Cc at o1: pm_lo 64.0 deg at tt, 55.7 at ff_cold, 54.3 at ff_hot, 55.2 at x_ss_cold_bcs, 53.7 at x_ff_hot_low | closed, with less margin than the high step (58.1 deg at ff_hot) |
| G2 | the inpgm bench with the input stage's own sign-off (tia_inp sign-off) | the stage's delivered transconductance on the extracted stage: 12.29 mS at tt, 13.65 at ss_cold, 9.26 at ss_hot (the lowest), 15.66 at ff_cold, 10.40 at ff_hot, against 8.5 mS; `signoff run signoff/tia_inp.toml` SIGNOFF PASS with DRC, LVS, the gm row and the planted layout fault | closed |
| G3 | zt_lo and step rows (sign-off run); fbstep design bench | zt_lo -0.20 % at tt, -0.33 % at ss_hot against a tia_fb instance with glo at vdd and its a side at 0.4 V; step 5.967 (ss_cold) to 6.001 dB; switch Ron 22.4 ohm at ss_cold, 16.6 ohm at ss_hot (fbstep, 200u/0.13u nmos) | closed |
| G4 | noise_lo at every corner (sign-off run); budget noise table at ss_hot and x_ff_hot_low for both steps (`make budget`, schematic) | noise_lo 15.4 pA/rtHz at tt, 19.49 at ss_hot, 18.9 at ff_hot; at x_ff_hot_low 19.30; at ss_hot .noise 17.45 at the high step against a budget of 17.4 (hand 17.41), and 19.49 at the low step (hand 19.58) against 19.6 | closed, 0.51 pA/rtHz inside the row; the high step 0.05 pA/rtHz over its budget (`doc/failures.md`) |
| R5-1 | budget noise table at ss_hot and x_ff_hot_low for both steps; power table (budget); noise_lo at every corner (sign-off run) and at the crossings | the low step's compensation moved from o1 to the inputs; the output stage's term at ss_hot is 4.14 pA/rtHz at the high step and 4.52 at the low step (3.54 with two amplifiers), the input network's 1.15; totals 17.45 / 19.49 at ss_hot and 17.02 / 19.30 at x_ff_hot_low (high / low); power 3.50 mW at tt, the stage-1 tail 52.5 %, each output stage's gate copies 3.5 %, its amplifier's loads 2.3 % | closed |
| R5-2 | loop at the low step at ff_cold, ff_hot (sign-off run) and x_ss_cold_bcs, x_ff_hot_low (crossings) | the series RC across the inputs, its zero near the crossover: pm_lo 55.7 deg at ff_cold, 54.3 at ff_hot, 55.2 at x_ss_cold_bcs, 53.7 at x_ff_hot_low, at or above the 53 deg target; a plain capacitor lost 8 to 18 deg (tia_inp's comment) ; with the input side drawn as well (sign-off run of 2026-12-26, three blocks extracted) 52.8 deg at ff_hot, and at the crossings 53.3 at x_ss_cold_bcs and 52.2 at x_ff_hot_low, 0.2 to 0.8 deg under the target and 2.2 deg or more over the 50 deg row | closed for the row; the drawing's cost is stated in README.md |
| R5-3 | headroom table at ff_hot and x_ff_hot_low (budget); iq_mismatch_corners at ff_hot (sign-off run) | copies at gm/ID 12.7 (pmos) and 12.5 (nmos), no lower than the loads; at idle the near nmos copy keeps 44 and 43 mV over vdss, the pmos copies 41 and 39 mV or more at every peak, the cascodes 238 mV or more; at the high swing peak the near nmos copy falls to -17 mV at ff_hot and -21 mV at x_ff_hot_low, where its gate is pulled up by the far copy; Iq at ff_hot 208.5 to 260.5 uA over 30 seeds | idle met; the swing peak open, on signoff/pending (gate_stack_headroom) with the stacks at ss_cold |
| R5-4 | signoff run signoff/tia.toml | SIGNOFF PASS: iq_mismatch_corners met (140.6 to 260.5 uA over both corners), and signoff/pending holds no pm_lo, noise_lo or Iq row | closed |

## Open items

- DR2: mu and T fall at 125 C with the EA pair's gm; the THD cost at ss_hot is stated above.
- DR4, R3-6: above o1 at the high peak of ss_hot, the PMOS cascode and the top source share
  0.33 V; both run in weak inversion, and two of the four devices keep 9 mV over vdss.
- DR6, R4-1: the rows hold, but the budget's own Iq aims are missed: 3-sigma 21.1 % by hand
  against 15 %, and a corner spread of 0.836 with the crossing x_ss_cold_bcs against 0.85.
- DR7: vr is fed by a diode and a resistor, and its impedance rose with the stage-1 rework.
- R4-3: psrr_cm is a printed row at 9.2 to 11.7 dB against 20 dB; `doc/receive_path.md`
  names the path and the levers.
- R5-2: with the input side drawn, pm_lo is 0.2 to 0.8 deg under its 53 deg design target
  (52.8 deg at ff_hot, 52.2 deg at x_ff_hot_low); the row's 50 deg holds.
- R5-3: the near nmos copy leaves saturation at the high swing peak at ff_hot and
  x_ff_hot_low, and the cascode-gate stacks sit under vdss at ss_cold; gate_stack_headroom in
  `signoff/pending`.
