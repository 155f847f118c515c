# Closure of the design review

Each finding of the review of the plan (see `doc/design_review.rst`) with the test or run that
shows it closed, and its figure. Every figure is from the schematic, from the run named in its
row. "sign-off run" is `signoff run signoff/tia.toml` of 2026-12-25. "outblock" is
`make outblock` (`signoff sim signoff/tia.toml outblock --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`)
of the same day. "budget" is `make budget` (`scripts/budget.py`, which runs the headroom and
noisesplit benches at each corner) of the same day.

| ID | test or run | figure | state |
|---|---|---|---|
| DR1 | outblock, DC sweep of vi - x at Iq = 130 uA | peak device current 2.69 mA (ff_hot, sinking) to 14.4 mA (ff_cold, sourcing); 6.89 mA sourcing and 5.66 mA sinking at tt | closed |
| DR2 | outblock, slope of the gates at balance and Tian probe at 1 MHz | mu 4.94 (PMOS side) and 4.82 (NMOS side), T 4.04 at tt; mu 5.85 / 5.76 and T 6.04 at ff_cold; mu 3.5 to 4.0 and T 2.5 to 2.9 at the hot corners; closed stage 93 MHz at tt, 55 MHz at ss_hot | open at ss_hot and ff_hot |
| DR3 | EA topology; ea_pm_source row (sign-off run) | interface level 0.67 V at tt, so both EAs have NMOS inputs; the NMOS-side EA is folded through two PMOS mirrors and an NMOS mirror; ea_pm_source 50.1 deg at ff_cold | closed |
| DR4 | budget: headroom bench at five corners, both swing peaks; zt row | stage 1 folded; zt -0.95 % at ss_hot; smallest VDS - vdss -12.7 mV at tt (output NMOS at the low peak), -144 mV at ss_hot (stage-1 PMOS cascodes at the high peak); only ff_cold has 30 mV everywhere | open: headroom under 30 mV at four corners |
| DR5 | bw and pm rows, sign-off run | bw 14.7 MHz at ss_hot with wcs passives; pm 54.1 deg at ff_cold with bcs Cf | closed |
| DR6 | iq, iq_mismatch, iq_ratio rows; budget Iq table | Iq 171 to 264 uA over corners and supplies, 181 to 256 uA over 30 samples (8.3 % at 1 sigma, 24.9 % at 3 sigma); replicas k = 4 at L = 0.3 um, the PMOS replica VDS-matched by a 0.33 V level shift; the hand 3-sigma sum is 45 %, led by EA offset times mu (12.3 % at 1 sigma) | simulated spread within ±30 %; hand budget open |
| DR7 | ealoop bench, differential and common drive (sign-off run) | R2 returns to vr; worse of the two modes 48.6 deg (ff_cold, sinking, common drive); outblock reads T of 9.0 in common drive against 4.0 differential at tt, because vr is not an ac ground below a few MHz | closed for stability; vr impedance open |
| DR8 | noise row; budget noise table | 19.7 pA/rtHz at tt, 24.9 at ss_hot, 23.8 at ff_hot; at ss_hot the pair gives 19.2, the folding sinks 11.7, the top sources 8.7, the output stage 3.6; gm1 6.8 mS at ss_hot | open, in signoff/pending |
| DR9 | tests/test_thd.py, test_phase_margin.py, test_quiescent.py; benches/ac.sp; benches/iq.sp | zin is V(inp,inn) over the current through the inp pin, which is Id/2; MP alone sits on vddo in the iq bench | closed |

## Open items

- DR2 and DR8 fall at 125 C. The EA pairs run in weak inversion, so gm_EA and mu fall with
  temperature, and with them T. The stage-1 noise at 125 C needs more gm1 than the 1 mA tail
  gives at ss_hot, and the folding branch adds 40 % of the pair's noise power.
- DR4: the stage-1 PMOS cascodes leave the top sources too little at ss_hot, the cmfb tails sit
  at their edge at both slow corners, and the output NMOS is in triode at the low swing peak.
- DR6: the simulated mismatch spread is within the ±30 % budget, but the hand sum is not. The
  hand EA offset is taken from the kit's Pelgrom figures for the EA pair alone, and the 30
  samples spread 1.5 times less.
- DR7: vr is fed by a diode and 4.2 kohm, so the common-mode feedback factor of the local loops
  is larger than 1/G below a few MHz.

These are the corner work of the next step, with the drawing of tia_out.
