# Closure of the design review

Each finding of the review (see `doc/design_review.rst`) with the test or run that shows it
closed, and its figure. Runs, all of 2026-12-25:
- "sign-off run" is `signoff run signoff/tia.toml`: tia_out extracted from its drawing, the
  other blocks from their schematics, five corners, 30 fixed seeds at tt for the mismatch rows.
- "tia_out sign-off" is `signoff run signoff/tia_out.toml`: DRC, LVS and the iq row of the
  drawn block, extracted.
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

The DR to R3 rows give the figures of the sign-off run before the second gain step. The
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
| DR6 | iq, iq_mismatch, iq_ratio rows; budget Iq table; iqdesign | Iq 159.4 to 241.2 uA over corners and supplies, 154.0 to 254.1 uA over 30 samples at tt; typical 198.7 uA; hand 3-sigma sum 40 % against 30 %, led by EA offset times mu (12.4 % at 1 sigma; 30 samples give 11.7 % on the schematic) | rows met; hand budget and the extreme-corner design runs open (pending: iq_room) |
| DR7 | ealoop bench, differential and common drive (sign-off run) | worse of the two modes 52.6 deg (ff_cold, sinking); vr's impedance rose about four times with the stage-1 rework (vr follows the output common mode by 0.66 V/V, schematic) | closed for stability; vr impedance open, rows unaffected |
| DR8 | noise row; budget noise table | 13.6 pA/rtHz at tt, 17.3 at ss_hot (sign-off run) | closed |
| DR9 | tests/test_thd.py, test_phase_margin.py, test_quiescent.py; benches/ac.sp; benches/iq.sp | zin is V(inp,inn) over the current through the inp pin; MP alone sits on vddo in the iq bench | closed |
| R2-1 | ealoop bench; tests/test_wiring.py | stage-1 outputs grounded by 1 F in the local-loop bench alone | closed |
| R2-2 | sign-off run; tia_out sign-off | every row of signoff/tia.toml simulated with tia_out extracted at five corners, ea_pm rows included; tia_out SIGNOFF PASS (DRC clean, LVS match) | closed |
| R2-3 | iq_ratio and iq_ratio_mismatch rows | 0.80 to 1.21 over corners and supplies, 0.78 to 1.28 over 30 samples | closed |
| R3-1 | noise row at every corner (sign-off run); budget noise table at ss_hot | 13.6 pA/rtHz at tt, 11.4 at ss_cold, 17.3 at ss_hot, 11.1 at ff_cold, 16.6 at ff_hot; at ss_hot hand 17.00 against .noise 17.32: pair 13.91 / 13.79, folding sinks 7.52 / 7.48, top sources 3.57 / 4.57, Rf 4.69 / 4.43, output stage 1.90 / 3.54 (budget 2.5); gm1 11.6 mS per device at ss_hot; power 3.46 mW at tt | closed |
| R3-2 | headroom table; zt row at ss_hot | no degeneration in tia_inp; zt -0.54 % at ss_hot | closed |
| R3-3 | vocm and cm_pm rows; idle bench at the corners and crossings | the steered sinks xmk1/2 keep their sources at vss; vocm -3.7 mV worst (ss_hot), cm_pm 81.2 deg worst (ff_cold); power-up at every corner and crossing ends at the common mode | closed |
| R3-4 | iq, iq_mismatch, iq_ratio rows (sign-off run); iqdesign; crossings | typical Iq 198.7 uA; the PMOS replica drain follows vr less one VGS, 0.32 to 0.43 V, as MP's drain sits at the output level; 241.2 uA at ff_hot 1.32 V (10.6 % of room); 30 samples: ff_hot 1.32 V 205.5 to 280.2 uA (1 over), ss_cold 1.08 V 111.5 to 224.4 uA (5 under), x_ss_cold_bcs 1.08 V 105.1 to 198.1 uA (8 under) | rows met; design runs recorded, out of the window at the extreme corners (pending: iq_room) |
| R3-5 | pm and ea_pm rows on the extracted stage (sign-off run) | frozen for drawing at 52.5 deg (local, sinking) and 56.0 deg (main) at ff_cold on the schematic; with the reworked stage 1 and tia_out extracted: local 52.6 deg, main 62.6 deg at ff_cold | closed |
| R3-6 | headroom table; budget gain table | A1 56.0 dB at idle and 55.7 at the high peak at ss_hot (gain bench); PMOS cascodes xmd1/2 at 9 mV and top sources at 24 mV at the high peak of ss_hot | A1 closed; headroom under 30 mV for four stage-1 devices at ss_hot, stated |
| R3-7 | thd_mismatch, vocm_mismatch, offset_mean, offset_sigma rows (sign-off run); the datasheet's offset figure | THD -82.4 to -75.8 dB at 1.0 Vpp; vocm -7.4 to +3.1 mV; offset mean -0.38 mV, sigma 2.87 mV, stated untrimmed in doc/datasheet.md with its run | closed |
| R4-1 | budget Iq table; iqdesign | the landed output stage: ff_hot 1.32 V 205.5 to 280.2 uA, ss_cold 1.08 V 111.5 to 224.4 uA, x_ss_cold_bcs 105.1 to 198.1 uA; a fifth attempt (one error-amplifier pair shared by both gates, cascoded gate copies) met the window, 224.1 to 259.8, 144.3 to 195.2 and 147.8 to 193.7 uA (iqdesign, drawn and extracted, its own sign-off PASS), with a budget of 0.828 to 1.168 over corners and 16.1 % at 3 sigma, but cost the low step pm_lo 48.6 deg at ff_cold and noise_lo 20.09 pA/rtHz at ss_hot; degenerated mirrors found no room (`doc/failures.md`) | open: the attempt was not taken, iq_room stays in signoff/pending |
| R4-2 | plots: the thd bench at 0.2, 0.5, 1.0, 1.2 and 1.4 Vpp at five corners (`doc/thd_transistors.png`, `doc/curves.md`) | transistors -115.8 / -101.9 / -79.4 / -64.3 / -49.6 dB at tt, -110.3 / -95.9 / -63.5 / -51.6 / -40.4 dB at ss_hot; the model reads 1.0 to 5.5 dB more at 1.0 Vpp and 2.3 to 4.2 dB less at 1.4 Vpp; the model has no floor under its clip (-143 to -168 dB at 0.2 Vpp), which the datasheet states | closed |
| R4-3 | psrr_dm, psrr_cm, oip3 and recovery rows (sign-off run); `doc/receive_path.md` | psrr_dm 53.8 dB (worst of 30 samples at tt); psrr_cm 9.6 dB at tt, 9.1 dB at ss_cold against the printed 20 dB; oip3 +28.9 dBV at tt, +21.3 dBV at ss_hot; recovery 130 ns at tt, 176 ns at ss_cold; the supply reaches the output common mode through the stage-1 tail on the pbi line (0.42 mA per volt), which the common-mode loop, crossing at 0.6 to 1.5 MHz, does not remove at 1 MHz | figures closed; psrr_cm printed unmet, on signoff/pending |
| G1 | pm_lo at every corner (sign-off run) | Cf2 = Cf1 across Rf2 and 9.6 pF of Cc a side switched in: pm_lo 59.7 deg at tt, 52.3 deg at ff_cold; the plan's +60 % of Cc gave 60.1 deg at ff_cold but broke the low step's noise budget (G4), so the switched part is a third of Cc | closed, with less margin than the high step |
| G2 | the inpgm bench with the input stage's own sign-off | not built: it belongs to the drawing of tia_inp (signoff/pending, tia_inp_drawn) | open |
| G3 | zt_lo and step rows (sign-off run); fbstep design bench | zt_lo -0.20 % at tt, -0.33 % at ss_hot against a tia_fb instance with glo at vdd and its a side at 0.4 V; step 5.967 (ss_cold) to 6.001 dB; switch Ron 22.4 ohm at ss_cold, 16.6 ohm at ss_hot (fbstep, 200u/0.13u nmos) | closed |
| G4 | noise_lo at every corner (sign-off run); budget noise table at ss_hot for both steps (`make budget`, schematic) | noise_lo 15.4 pA/rtHz at tt, 19.46 at ss_hot; at ss_hot .noise 17.33 at the high step against a budget of 17.4, and 19.46 at the low step (hand 19.12) against 19.5 | closed, 0.54 pA/rtHz inside the row |

## Open items

- DR6, R3-4: Iq moves 8.5 uA per mV of offset between the two error amplifiers (mu times
  half the output gm). Larger EA devices lower that spread only at the cost of the local or
  the main loop's margin at ff_cold (`doc/failures.md`), so the design runs at the extreme
  corners stay outside the window and are listed as iq_room in `signoff/pending`.
- DR2: mu and T fall at 125 C with the EA pairs' gm; the THD cost at ss_hot is stated above.
- DR4, R3-6: above o1 at the high peak of ss_hot, the PMOS cascode and the top source share
  0.33 V; both run in weak inversion, and two of the four devices keep 9 mV over vdss.
- DR7: vr is fed by a diode and a resistor, and its impedance rose with the stage-1 rework.
- R4-1: the shared error-amplifier pair closes the Iq window but needs a faster and quieter
  amplifier around it to keep the low step's margin and noise; iq_room stays open with the
  fifth attempt's figures.
- R4-3: psrr_cm is a printed row at 9.1 to 11.6 dB against 20 dB; `doc/receive_path.md`
  names the path and the levers.
- G2: comes with the drawing of tia_inp.
