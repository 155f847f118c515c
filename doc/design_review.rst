Design review of the plan
=========================

The plan was reviewed before any circuit was drawn, by reading the specification and the plan
side by side and working concrete cases through them by hand. A second reading of the plan
followed the first circuits, and a third (R3) reviewed the first whole circuit: its netlists
and benches read, its figures measured from a clean clone, and independent benches run beside
its own. A fourth reading (R4) measured the signed-off amplifier the same way, and the plan for
the second gain step was read by hand before it was built (G). A fifth reading (R5) measured
the amplifier with both gain steps and read by hand the revision that shares one
error-amplifier pair between the output gates. Each case below held for the plan as it then
stood. The table
gives the failing case, its severity, the fix, and the test or run that covers it. How each
case was closed in the circuit, with its figure, is in ``doc/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case in the plan
     - Severity
     - Fix
     - Test or run
   * - DR1
     - An error amplifier loaded by a diode replica caps each output device at twice Iq,
       0.26 mA at Iq = 130 uA, under the 0.39 mA peak; THD near -35 dB.
     - high
     - High-impedance EA output tied through Rmu to a replica bias node.
     - ``outblock`` bench, peak currents at Iq = 130 uA; thd and function rows.
   * - DR2
     - The same diode load gives mu of 0.5 to 2.5, a local loop gain of -2 to +5 dB and an
       interface swing of 120 to 160 mV.
     - high
     - mu = gm_EA Rmu of 4 to 6 and T of 4 or more.
     - ``outblock`` bench: mu, T at 1 MHz, closed-loop gain.
   * - DR3
     - A PMOS-input EA at a 0.4 V interface cannot hold the PMOS output gate near 0.75 V.
     - high
     - EA input type set by the interface level; an EA whose output level differs from its
       gate is folded.
     - headroom bench; ea_pm_source row.
   * - DR4
     - A telescopic stage 1 between a 0.4 V input and a 0.4 V output has no window for the
       interface level at ff_hot, and too little gain.
     - high
     - R2 returned to a reference vr that places the interface level; stage 1 chosen by a
       headroom table.
     - headroom bench at the five corners; zt row.
   * - DR5
     - Bandwidth taken from Rf Cf alone, with the pair's Cgg left out: 9.2 MHz at ss_hot.
     - medium
     - Cf = 3 pF, bandwidth from the closed loop, GBW kept at ss_hot.
     - bw and pm rows at every corner.
   * - DR6
     - Small replicas, a replica VDS far from the output device's and a large mu use up the
       whole Iq tolerance; a third of the mismatch samples fail.
     - high
     - Every Iq term budgeted; replicas VDS-matched, k of 4 or less, L of 0.3 um or more.
     - iq and iq_mismatch rows; the error budget's Iq table.
   * - DR7
     - With R2 returned to the other side's midpoint, the common-mode local loop has three and
       a half times the differential feedback and about 25 deg of margin.
     - high
     - R2 returned to the decoupled vr, both modes probed.
     - ealoop bench, differential and common drive.
   * - DR8
     - Stage-1 loads sized for headroom give 18 to 19 pA/rtHz before flicker.
     - medium
     - gm1 of 8 mS or more at ss_hot, loads at low gm/ID, flicker counted.
     - noise row; noise table of the error budget.
   * - DR9
     - Zin taken as V/Id rather than V/I, and I(vddo) counted as Iq with other devices on
       vddo: factors of 2.
     - low
     - Definitions fixed; MP alone on vddo.
     - pytest cases of the measurement code; the iq bench's netlist.
   * - R2-1
     - The local-loop bench keeps the main and common-mode loops closed, so the probe at vs
       reads about -47 dB at low frequency and crosses unity twice; the rows could pass with
       an unstable local loop.
     - high
     - 1 F from each stage-1 output to ground in the local-loop bench alone, counted as part
       of the probe in the wiring comparison.
     - ealoop bench; tests/test_wiring.py.
   * - R2-2
     - No configuration holds the binding rows with the extracted output stage; extracted
       wiring could lower the margins at ff_cold with sign-off still green.
     - high
     - tia_out drawn; its layout key in signoff/tia.toml puts the extracted stage in the
       whole circuit at every corner, and signoff/tia_out.toml (kind analog) holds its DRC,
       LVS and the block's own row.
     - ``signoff run`` of both configurations.
   * - R2-3
     - The Iq rows hold 130 to 270 uA, which is ±35 % only of a 200 uA typical value: 170 uA
       at tt and 265 uA at ff_hot pass while 56 % apart.
     - medium
     - The iq bench also prints each current over the mismatch-free typical value, and two
       project rows hold that ratio to 0.65 to 1.35.
     - iq_ratio and iq_ratio_mismatch rows.
   * - R3-1
     - Input noise 24.9 pA/rtHz at ss_hot and 23.8 at ff_hot against 20; the pair alone gives
       19.2 at ss_hot, where gm1 falls to 6.8 mS, the folding sinks 11.7 and the top sources
       8.7.
     - high
     - gm1 of 11.5 mS or more per device at ss_hot, the stage-1 budget set again at ss_hot,
       the power taken from the bias distribution.
     - noise row at every corner on the extracted tia_out; the error budget's noise table at
       ss_hot, hand beside .noise.
   * - R3-2
     - Degenerating the sinks and the top sources needs 0.78 V above o1 at the high swing peak
       at ss_hot, where 0.33 V is there; A1 then falls and the zt row fails.
     - high
     - No degeneration; the noise comes from gm1.
     - headroom table at every corner; zt row at ss_hot.
   * - R3-3
     - A sink resistor shared by the fixed and the steered sinks lifts the cmc level at ss_hot
       above what keeps the cmfb output device saturated and cuts the steering span to about a
       quarter.
     - high
     - The steered sinks keep their own sources at vss.
     - vocm and cm_pm rows at every corner; idle bench power-up at the corners and crossings.
   * - R3-4
     - Iq 264 uA at ff_hot and 1.32 V against 270; typical 216.7 uA; the PMOS replica's VSD
       fixed at VSG + 0.33 V while MP's follows vdd.
     - medium
     - Typical Iq on 200 uA; the replica's VSD follows MP's; 30-sample design runs at ff_hot
       1.32 V and at the corner of lowest Iq.
     - iq, iq_mismatch and iq_ratio rows on the extracted tia_out; ``make iqdesign``, recorded.
   * - R3-5
     - Margins that extraction will eat: main loop 54.1 deg and sinking local loop 48.6 deg at
       ff_cold on the schematic.
     - high
     - tia_out frozen for drawing only with local loops of 50 deg or more and the main loop
       of 56 deg or more at every corner on the schematic.
     - pm and ea_pm rows at every corner on the extracted tia_out.
   * - R3-6
     - Stage 1 lacks headroom at ss_hot: the PMOS cascode and top source up to 144 mV short
       of saturation at the high peak, A1 51.5 dB against 54.
     - medium
     - Cascodes nearer weak inversion; a smaller o1 swing from a higher local loop gain at
       125 C.
     - headroom table; the error budget's gain table at every corner.
   * - R3-7
     - Mismatch run on Iq alone: offset, THD and output common mode over mismatch unknown.
     - medium
     - Project rows over the same 30 fixed seeds at tt for THD and the output common mode;
       the offset's mean and sigma printed.
     - thd_mismatch, vocm_mismatch, offset_mean and offset_sigma rows in CI.
   * - R4-1
     - Over the 30 seeds Iq leaves 130 to 270 uA at the extreme corners: 111.5 uA at ss_cold
       1.08 V, 105.1 uA at x_ss_cold_bcs, 280.2 uA at ff_hot 1.32 V. The replica branch is
       not the cause; the difference of the two EA offsets times mu is (8.5 uA per mV).
     - medium
     - A fifth attempt with new levers: EA mirrors degenerated, one input pair shared by both
       EAs, each mirror diode at the VSG and VDS of the node it mirrors to; budget 0.85 to
       1.15 over corners and ±15 % at 3 sigma.
     - The error budget's Iq table; ``make iqdesign`` at ss_cold 1.08 V, ff_hot 1.32 V and
       x_ss_cold_bcs over the 30 seeds; iq_room in ``signoff/pending`` or closed.
   * - R4-2
     - THD against amplitude in the datasheet comes from the model alone, whose THD is its
       output clip alone: -160 dB at 0.1 Vpp, and 1 to 6 dB off the transistors at 1.0 Vpp.
     - low
     - THD against amplitude from the transistors with tia_out extracted, at the five corners,
       the model's curve beside it and the difference stated.
     - The thd bench at 0.2, 0.5, 1.0, 1.2 and 1.4 Vpp in ``make plots``.
   * - R4-3
     - No receive-path figures; the output common mode follows the supply at 1 MHz with about
       10 dB of rejection at tt, ss_hot and ff_cold.
     - medium
     - Supply rejection to the differential output (30 seeds) and to the output common mode,
       OIP3 and overload recovery as printed rows at every corner; a design note names the
       path that sets the common-mode figure.
     - Rows psrr_dm, psrr_cm, oip3 and recovery; ``doc/receive_path.md``.
   * - G1
     - Halving Rf with Cf kept breaks the match of Rf Cf with the source's Rs Cs: the feedback
       factor gets a pole before a zero and the main loop keeps about 44 deg at tt and 35 deg
       at ff_hot (a trial: 43.8 and 36.2 deg). Cf2 alone leaves 36 to 47 deg.
     - high
     - Cf2 = Cf1 across Rf2 keeps Rf Cf = Rs Cs; part of Cc switched in with glo; no
       capacitor at the inputs.
     - pm_lo at every corner; the loop bench at the low step.
   * - G2
     - The input stage's own row, as first written at 11.0 mS, measures the delivered
       transconductance alpha gm, which is 9.25 mS at ss_hot.
     - medium
     - The row holds the delivered transconductance at 8.5 mS or more at every corner; the
       stage-1 budget carries alpha gm beside the device gm.
     - The inpgm bench at the five corners before drawing; the input stage's own sign-off.
   * - G3
     - zt_lo against the rppd of Rf2 alone cannot be read from a feedback-cell instance, and a
       switch sized for a 20 ohm rise gives about +1.1 to +1.2 % at ss_cold and ss_hot.
     - medium
     - zt_lo against a feedback-cell instance with glo at vdd; Ron's spread held by the step
       row; Rf2 = Rf1 and Ron of 25 ohm or less at the worse of ss_cold and ss_hot.
     - zt_lo and step rows at every corner; the feedback cell's own step row.
   * - G4
     - The low step is the binding noise case: about 20.4 pA/rtHz at ss_hot by the budget,
       and the switched Cc adds to the output stage's term.
     - high
     - Budget at ss_hot of 17.4 pA/rtHz at the high step and 19.5 at the low one, with the
       switched Cc inside it.
     - noise_lo at every corner; the budget's noise table at ss_hot for both steps.
   * - R5-1
     - The shared pair reaches both gates alike and about doubles the output stage's noise
       term: 17.33 to 17.67 pA/rtHz at the high step and 19.46 to 20.09 at the low step at
       ss_hot. With the low step's switched Cc at o1, 53 deg of pm_lo takes about 12 pF and
       gives about 20.3 pA/rtHz; holding 19.6 needs a pair tail about twice as large, 3.69 mW.
     - high
     - The low step's added compensation moves from o1 to the inputs; the shared pair's
       noise from its width at the same current; a power table branch by branch.
     - The budget's noise table for both steps at ss_hot and x_ff_hot_low; noise_lo at every
       corner and at the crossings; the power row.
   * - R5-2
     - A plain capacitor across the inputs lags about 19 deg at the size needed; the thin
       corner is x_ss_cold_bcs, and extracting tia_out alone cost pm_lo 2.2 deg.
     - high
     - A series RC across the inputs (about 400 ohm with 26 pF, differential), its zero near
       the crossover; pm_lo aimed at 53 deg at the worse of ff_cold and x_ss_cold_bcs with
       bcs passives.
     - The loop bench at the low step at ff_cold and x_ss_cold_bcs; pm_lo at every corner.
   * - R5-3
     - Gate copies at a lower gm/ID put the nmos copy that drains gn into triode at ff_hot
       (2 mV over vdss at gn = 0.25 V); the copies' conductance then sets Iq and the top seed
       at ff_hot lands near 290 uA.
     - high
     - The copies keep or raise their gm/ID; both gate stacks hold 30 mV over vdss at ff_hot
       and x_ff_hot_low before any noise work.
     - The headroom table at ff_hot and x_ff_hot_low; iq_mismatch_corners at ff_hot.
   * - R5-4
     - Landing the shared pair alone fails CI: pm_lo and noise_lo are met rows, and the newly
       locked iq_mismatch_corners fails on the two-amplifier stage.
     - high
     - The shared pair lands together with the low step's new compensation; until the Iq row
       is met it stands in ``signoff/pending`` under its own key.
     - ``signoff run signoff/tia.toml``: iq_mismatch_corners met, no pm_lo or noise_lo row on
       ``signoff/pending``.
