# Design failures

Each failure met while the amplifier was designed, with its cause and fix. Figures are from
`signoff sim signoff/tia.toml BENCH --corner CORNER` on the schematic.

## Outputs latched at ground on the first operating point
The first folded stage 1 settled with both outputs at 0 V and o1 at 0.14 V. The cmfb diodes
carried a fixed 60 uA besides the pair current, which lowered the pair gain as intended but
left the steered sink current only a 50 to 80 uA range. The fixed sinks alone took more than
the pair and the top sources gave, so no cmfb output could lift o1. The fix was a pair that
is degenerated between split tails, with no fixed current in the diodes, and a steered part
of the sinks that spans 0 to about 300 uA.

## Mirrors 13 % off their ratio
Sinks of 7 um fingers mirrored from a 2 um-finger reference carried 637 uA where 585 uA was
meant. The narrow-width shift of VT differs between the two finger widths. Every mirror now
keeps its reference's finger width and length.

## Output common mode 30 mV off
With the degenerated cmfb pair alone the common mode settled 30 mV above vcm at tt. The loop
crossover (near 15 MHz, under the main loop) fixes the gain of that pair, and the sink change
that the corner needs, divided by that gain, is the offset. An integrating path was added in
tia_cmfb: a slow pair whose high-impedance output steals part of the cmc diode current, with
its zero near 0.5 MHz. The offset fell to -1.9 mV.

## Main-loop phase margin of 34 deg
With 0.34 pF Miller capacitors the closed output stage reached only about 50 MHz, so it added
36 deg at the 33 MHz main crossover. The Miller capacitors went to 0.1 pF (later 0.13 pF) and
the compensation at o1 from 10 to 16 pF: 66 deg at tt.

## Common-mode local loop peaking near 1 MHz
In the ealoop bench the common-mode loop gain peaked 17 dB near 1 MHz, with a phase that rose
through 180 deg. The stage-1 tail (1200 um) and the cmfb tails shared the pmos bias line with
the output-stage replicas. Their drains follow the input and output common mode, so Cgd moved
pb, and pb moved Iq and vr. Stage 1 and the cmfb now have lines of their own (pbi, nbi), and
every bias line is decoupled.

## Noise of 23.7 pA/rtHz at tt
Flicker noise at 1 MHz was 64 % of the thermal noise of the 0.5 um pair, and the L = 1 um
sinks and L = 0.5 um top sources each added about 40 % of the pair's noise power. The sinks
went to L = 2 um, the top sources to L = 1 um at 100 uA, each with a reference of its own
length, and the pair to 800 um by 0.6 um: 19.7 pA/rtHz at tt. At ss_hot it is still above the
limit and stays in signoff/pending.

## Local loops at 41 deg at ff_cold
After the output devices grew by half for a local loop gain T near 4, the common-mode local
loop crossed at 89 MHz at ff_cold with 41 deg. The Miller capacitors went from 0.1 to 0.13 pF:
47 deg at ff_cold, with the main loop at 53 deg there.

## Iq above 270 uA at ff_hot
The larger output devices raised Iq to 310 uA at ff_hot and 1.32 V, since the same gate
offsets from the replicas now move more current. The replica currents were cut by about a
fifth: 168 to 260 uA over the corners and both supplies.

## Margins of 1 deg left at ff_cold
The estimated wire loads on the output gates (20 fF each) took the sinking local loop to
45.6 deg and the main loop to 51.0 deg at ff_cold. The compensation at o1 went from 16 to
18 pF, which lowers the main crossover, and that left room for Miller capacitors of 0.15 pF:
48.6 and 54.1 deg at ff_cold.

## Typical Iq of 216.7 uA, and a replica VSD fixed at VSG + 0.33 V
The PMOS replica's drain hung a fixed 0.33 V under its gate through a resistor, so its VSD
did not follow MP's (vdd less the 0.4 V output level), and Iq rose from 203 to 229 uA between
the supplies at tt. The resistor gave way to a flipped follower: an NMOS from vr puts the
replica drain one VGS under vr, 0.32 to 0.43 V over the corners, so both drains move with vdd
alike. The replica sink was then trimmed to put typical Iq on 199.4 uA
(`signoff sim signoff/tia.toml iq --corner tt --samples 0`, schematic).

## Local loops and Iq mismatch pull the EA mirrors opposite ways
To win margin at ff_cold the EA PMOS mirrors were shortened from 12u/0.5u to 7.2u/0.3u and a
feed-forward capacitor put across R1: the sinking local loop went from 48.6 to 53.8 deg. An
NMOS mirror shortened the same way (3u/0.5u) left the sinking loop with no gain at ss_cold,
and went back. The small mirrors then failed the Iq mismatch row at tt: sample 3 at 276.8 uA
against 270 (`signoff sim signoff/tia.toml iq --corner tt --samples 30`). Iq moves 8.5 uA per
mV of offset between the two EAs (mu times half the output gm), and a sweep of 5 mV on each
gate in turn showed every EA device at 6 to 9 uA per sigma, the folded NMOS side with eight
of them. The mirrors went to 10.2u/0.42u (4.3 um2) and the NMOS mirror to 8.4u/1.4u, the
feed-forward capacitor to 55 fF and the Miller capacitors to 90 fF: Iq 150.8 to 257.2 uA
over the 30 samples (12.6 % at 1 sigma), local loops 52.5 deg and main loop 56.0 deg at
ff_cold. Tried and dropped, each at ff_cold: mirrors four times larger (sigma about 10 %,
local loops 43 deg), EA pairs twice as wide (local loops 38 deg), and pairs of 28u/1.4u with
the feed-forward capacitor grown to keep the local loops (main loop 52 to 53 deg). After the
stage-1 rework gave the main loop room (63.8 deg at ff_cold on the schematic), pairs of
28u/1.4u, mirrors of 12.4u/0.52u, 120 fF across R1 and Miller capacitors of 0.11 pF gave
54.7 deg local and 57.0 deg main at ff_cold and Iq sigma 10.0 % against 11.7 % over the 30
samples at tt (schematic): too little to bring the extreme corners inside, so it was not
drawn.

## Iq over mismatch at the extreme corners
Design runs over the 30 fixed seeds (`make iqdesign`), first on the schematic with the first
stage 1: at ff_hot and 1.32 V Iq spread 201.2 to 277.7 uA, three samples above 270 uA; at
ss_cold and 1.08 V, 109.7 to 232.8 uA, two under 130 uA. With the reworked stage 1 and tia_out
extracted: 205.5 to 280.2 uA (one over) and 111.5 to 224.4 uA (five under); at the crossing
x_ss_cold_bcs and 1.08 V, 105.1 to 198.1 uA (eight under; `doc/crossings.md`). The
specification's mismatch row is at tt, where all 30 hold. The cause is the spread above (EA
offset times mu, 12.4 % at 1 sigma in the hand budget) on top of the corner drift of -27 to
+21 %. Twice the EA area at the same speed is not there (previous note), so the case stays
listed in signoff/pending as iq_room.

## Drawn tia_out: vss joined only through the substrate
The first drawing of tia_out matched in netgen, but sign-off's LVS refused it: the vss spine
and the vss tracks of the nmos column met the labelled vss strap over MN only through the
substrate. The spine stopped at MNR's track, below the strap, and the substrate tie on the
left edge ended more than 1 um short of the strap's cut stack. The spine now runs into the strap, and
the tie runs up to the rail over MN.

## Noise above 20 pA/rtHz at 125 C, third attempt
Stage 1 as it stood after the fix above (800 um by 0.6 um pair at 540 uA, 107 uA folded
branch, cascode gates from fixed diodes) gave 19.7, 16.8, 24.9, 16.3 and 23.8 pA/rtHz at
tt, ss_cold, ss_hot, ff_cold and ff_hot. The pair's gm1 fell by a fifth at 125 C, the
PMOS cascodes sat in triode at ss_hot, so A1 (gain bench) was 50.9 dB there, and the sinks
and top sources added 40 % of the pair's noise power. The third attempt runs the pair at
2000 um by 0.5 um on a 1.53 mA tail (gm1 11.6 mS at ss_hot), keeps the sinks and top
sources undegenerated, cuts the folded branch to 63 uA, and moves both cascodes and the
top sources into weak inversion. The cascode gates now come from replicas over a
resistor, so the folding nodes sit at 0.32 to 0.36 V and the top sources at 0.16 to
0.18 V at every corner. The stage-1 reference branches run at half current. Noise from
`signoff sim signoff/tia.toml noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` is now
13.6, 11.4, 17.3, 11.1 and 16.6 pA/rtHz, and A1 is 55.9 dB or more at every corner. At
the high swing peak of ss_hot the PMOS cascode and top source keep only 10 and 24 mV
above vdss, because the 0.33 V left above o1 is short of two weak-inversion vdss
(0.15 V each) plus 30 mV each.

## Main-loop margin of 46 deg with the wider pair
With the 2000 um by 0.6 um pair and 28 pF at o1 the main loop had 46.5 deg at ff_cold.
The pair's drain overlap and junction took the folding node from 0.66 to 1.5 pF (its pole
at ff_cold from 410 to 210 MHz), and its Cgs, added to the 20 pF source, moved the feedback
network's pole towards its zero. A larger capacitor at o1 alone bought the margin with
bandwidth: 44 pF gave 58 deg but 10.5 MHz at ss_hot. The pair went to L = 0.5 um, and
61 ohm in series with each 28 pF capacitor adds a zero near 93 MHz: 61.7 deg at ff_cold
and 14.2 MHz at ss_hot.

## Common-mode loop through vr on the stage-1 line
Fed from pbi, the halved vr branch tracked the earlier vr best, but the ealoop bench
read 409 deg for the common-mode local loop. Its return ratio rose by 360 deg below
10 MHz, because the stage-1 and cmfb drains move pbi through Cgd and pbi now moved vr.
The margin at the crossover was unchanged, but the readout took the differential figure
as the worse one. vr now has a line of its own (xmn4, xmp6): 48.7 deg at ff_cold, the
common-mode figure again.

## vr 165 mV high in the iq bench
The iq bench holds one output stage, so vr fed one divider instead of two. With the
halved vr branch its impedance rose from about 5 to 21 kohm, and vr sat at 0.90 V
against 0.73 V in the amplifier (0.80 V with the earlier branch). The bench now carries
the other side's divider on vr, as the outblock bench does. Iq is 2 uA lower at every
corner with either bias block.

## Output common mode 5 mV low after the sinks grew
With the fixed sinks sized for the whole pair and top current, the steered sinks fell
from 158 to 115 uA and the cmfb integrator could not make up the difference:
-5.6 mV at tt. The fixed sinks now leave the steered part at its 156 uA: -2.4 mV.

## Iq over mismatch at seed 1
The 30-sample Iq run at tt reads 139 to 272 uA with the new bias block, one sample over
the 270 uA limit, against 178 to 253 uA before. The bias block's added devices reorder
the mismatch draws of the output stage. vr is not the cause: in the lowest, the highest
and the first sample it lies between 0.722 and 0.736 V.
With `--seed 7` the earlier bias block gives 160 to 315 uA and the new one 148 to
265 uA. The spread is the output stage's own (8 to 14 % at 1 sigma over these draws).
With the output stage frozen for drawing (larger EA mirrors) and its replica sink retrimmed
for the second divider on vr (typical 198.7 uA), the run at tt reads 154.0 to 254.1 uA on the
extracted stage (`signoff run signoff/tia.toml`): the row holds.


## A phase readout 360 deg too high
With vr briefly fed from the stage-1 line, the phase of the common-mode local loop rose by a
whole turn below 10 MHz, and the readout unwrapped it into a margin of 409 deg, which would
have passed any row. A margin outside -180 to 180 deg now fails the readout with the
crossover named (scripts/phase_margin.py, tests/test_phase_margin.py); every loop of the
amplifier reads as before.

## THD measured off 1.0 Vpp at the passive corners
The thd bench drove a fixed 125 uA peak, which is 1.0 Vpp differential only across 2 kohm.
Across each corner's feedback resistance (1789 to 2238 ohm) it gave 0.89 Vpp at the fast
corners and 1.12 Vpp at the slow ones, so ss_hot read -56.4 dB at 1.12 Vpp. The bench now
measures Rf in an operating point and sets the drive for 1.0 Vpp before the transient.
With tia_out extracted and no mismatch (`signoff sim signoff/tia.toml thd --samples 0`):
-79.5 dB at tt, -87.6 at ss_cold, -63.6 at ss_hot, -88.9 at ff_cold, -67.9 at ff_hot.

## A model clip too soft for THD
The model's clip was first a tanh, whose fit over the DC sweep of the output stages (plus
and minus 1 V of drive) left the swing limit above vdd. A limiter of fitted order, still
fitted over the whole sweep, followed the deep clip and let the knee start early: the model
gave -65.2 dB at tt and 1.0 Vpp against -79.4 dB on the transistors. The source behind rout is linear to within 1 mV up to 0.3 V either way,
then bends sharply. The clip is now fitted on each side only up to where the source has
fallen 10 % below the linear drive. That gives order 6 to 9 and -76.4 dB at tt on the model
(`make sweeps`), while the 10 MHz comparison is unchanged.

## Output-stage block at half its gain
The model's first output-stage block held one tia_out, with the other side's divider tied
to the common mode as in the iq bench. Driven alone, that stage pushed its divider current
into vr, which is decoupled only at high frequency, so the closed gain read 1.94 at 10 kHz
and 3.96 at 10 MHz. The block now holds both output stages, driven in opposite directions,
so vr stays quiet as in the amplifier: 3.96 loaded (4.81 open-circuit) and flat to 5 MHz.
An operating point with an integrator servo on vi had also settled with vi at -10 V; the
quiescent input now comes from the iq bench's power-up transient.

## Output common mode follows the supply at 1 MHz
The psrr bench reads 9.2 to 11.6 dB of supply rejection at the output common mode over the
five corners, against the 20 dB of its printed row (tia_out extracted). The output stages
pass little of it (-22 to -29 dB from their own supply pins). The supply reaches stage 1 as current,
0.42 mA per volt in the tail at tt, and the common-mode loop crosses 0 dB at 0.6 to 1.5 MHz,
so at 1 MHz it removes almost none of it. Holding any one path in a trial gains at most 8 dB,
since the current sources on the pbi line push both ways. A faster cmfb integral path with a
pbi line tied to the supply reached 26.9 dB at tt in a trial. The circuit is unchanged; the
cause and the levers are in doc/receive_path.md, and the row stays on signoff/pending.

## Outputs at ground for 60 ns at the gain-step edge
In the first cut of the second gain step, each switched Cc had an nmos from its far plate
to vss and a pmos that tied the far plate to o1 while the switch was open. The capacitor
then held 0 V at the high step and o1's level, about 0.67 V, at the low step, so each
edge moved Cc times 0.67 V into o1 on both sides at once. At the high-to-low edge the
output common mode fell to 0 V for about 60 ns (glitch_cm -394 mV at tt, `signoff sim
signoff/tia.toml modechange --corner tt`). The switched capacitors now meet at one pmos
switch between their far ends, which is ground to the differential signal, and each far
plate is tied to its own o1 through a few Mohm. Each capacitor holds about 0 V in both
steps, the common mode sees no switched capacitance, and the output settles within 50 ns at
every corner.

## Noise over the low step's budget with 60 % more Cc
With 60 % more Cc switched in (16.7 pF a side, its own zero resistor), the low step read
19.73 pA/rtHz at ss_hot against the error budget's 19.5 (`signoff sim signoff/tia.toml
noisesplit --corner ss_hot --at lo=1 --schematic`). The output stage's noise reaches the
input through the admittance at o1, so its term grew from 3.5 to 6.1 pA/rtHz with the
capacitance. A network at o1 whose admittance rises no faster than a capacitor's cannot
lower the crossover with less noise, so the switched part was cut to 9.6 pF (a third of
Cc) and its zero resistor raised to 278 ohm: 19.46 pA/rtHz, and pm_lo 52.3 deg at ff_cold
where 60 % more Cc gave 60.1 deg. The low step keeps less phase margin than the high step
(60.9 deg at ff_hot) because of this budget.

## Feedback resistance at the low step read 16 % high
The ac bench measured its reference tia_fb with 1 V from its a side to ground. At the low
step the switch then sat between 1 V and the branch node, far from its VGS in the
amplifier, and the reference read 1161.6 ohm at tt (zt_err_pct -13.9 %). The reference's
a side now sits at the 0.4 V input level with 10 mV across: 1001.9 ohm, -0.20 %.

## Local-loop operating point lost at ss_cold
With both new cells in place, the sinking case of the ealoop bench found no operating point
at ss_cold: gmin and source stepping failed, and the transient operating point that
ngspice falls back on cannot charge the bench's 1 F probe capacitors, so the loop read no
gain. A nodeset at the output, input and o1 levels lets the first iteration converge at
every corner and both steps, with the same margins where both converged before.

## THD at the low step measured at 0.5 Vpp
The thd bench sets its drive from an operating point taken at the start of the run, where
the ramped vdd and glo are still at zero. Its reference tia_fb then had its switch open at
the low step too, read Rf1 alone, and drove half the current the low step needs: thd_lo
read -89.2 dB at tt on a 0.50 Vpp output. The two-tone bench shared the same wiring and its
tones came out 6 dB low at the low step. The reference now has a steady supply and select
of its own, so the drive is set from the low step's resistance: 1.00 Vpp and -81.2 dB at tt
(`signoff sim signoff/tia.toml thd --corner tt --at lo=1 --samples 0`).

## Iq at the extreme corners, fifth attempt: window met, low step lost
The budget's Iq part showed the offset of the two error-amplifier pairs as the largest share
(4.8 % of Iq at 1 sigma for the pairs alone) and the systematic offset between the two
amplifiers as the corner drift. The attempt drew a new output stage: one input pair drives
both gates, so its offset moves them together; pmos and nmos copies carry its currents to gp
and gn; cascodes hold the copies of both gates at one level, since gp sits 0.14 to 0.74 V
above gn over the corners and the copies' output conductance otherwise set Iq at 1.12 to
1.64 of its replica prediction; the pmos replica's sink mirrors a local diode whose VGS also
sets the replica drain; mu falls to 3.4 (Rmu 6.8 kohm), whose gate swing of 0.43 V still
carries the sinking peak at ss_cold. Degenerating the amplifier mirrors by 0.1 V, the other
lever of the review, found no room: at ff_hot the gate copies sit at the MN gate level,
0.25 V, with 2 mV over vdss, and with 50 to 60 mV on the pmos mirrors the pair left
saturation at ss_hot (THD -38.9 dB there).

Drawn, extracted and signed off alone (SIGNOFF PASS), the stage put Iq inside the window over
the 30 seeds: 224.1 to 259.8 uA at ff_hot 1.32 V, 144.3 to 195.2 uA at ss_cold 1.08 V and
147.8 to 193.7 uA at x_ss_cold_bcs 1.08 V (`make iqdesign`), against 205.5 to 280.2, 111.5
to 224.4 and 105.1 to 198.1 uA. The budget's own aims were still missed (corner spread 0.828
to 1.168, 3-sigma mismatch 16.1 % against 15 %). Every locked row held at the high step, but
with less room: local loops 49.2 deg at ff_cold (54.2 before), THD -60.5 dB at ss_hot (-63.6),
noise 17.67 pA/rtHz at ss_hot (17.3), power 3.53 mW.

The low gain step did not survive it. The shared amplifier's noise reaches both gates alike,
where two amplifiers used to average theirs, and the slower closed stage lowers the main
loop's margin. With the low step's network as it is, pm_lo read 48.6 deg at ff_cold against
50 and noise_lo 20.09 pA/rtHz at ss_hot against 20 (`signoff sim signoff/tia.toml loop
--corner ff_cold --at lo=1` and `noise --corner ss_hot --at lo=1`, tia_out extracted). The
switched Cc trades one against the other and cannot meet both: 8.6 pF gave 20.02 pA/rtHz and
46.8 deg, 7.6 pF 19.95 pA/rtHz and 45.0 deg. The stage was therefore not taken, and the
signed-off output stage stays. The shared pair with cascoded copies is the lever that closed
the window; it needs a faster and quieter amplifier around it (more current than the 3.6 mW
row leaves, or a lower-noise fold), and iq_room stays open with this attempt's figures.
Its cells and drawing were not kept as a patch; the sixth attempt below rebuilt the stage
from this note, with the low step's compensation moved to the inputs, and was taken.

## The model's transient stalled at the start of a tone
With glo as a pin, the model first scaled its switched capacitors' currents by the select,
select * C * ddt(V). OpenVAF turns such a product into an implicit equation whose unknown is
the derivative itself, and at the start of the thd bench's tone, where the simulator cuts its
step at the breakpoint, that equation did not converge: 20 of the 40 THD runs of `make sweeps`
stopped with a timestep too small (2.5e-21 s), ngspice naming the reference's source or the
model's implicit equation. The switched capacitors are now charges, ddt(select * C * V), which
is the same at a fixed select, and every run of the sweeps completes.

## Cf2 matched to the source with bcs passives took ff_cold's margin
With the low step's input network in place of the switched Cc at o1 (52 pF and 200 ohm a
side across the inputs) and Cf2 = Cf1, pm_lo was 60.6 / 57.4 / 55.8 deg at ff_cold /
x_ss_cold_bcs / ff_hot (`signoff sim signoff/tia.toml loop --corner ff_cold --at lo=1
--samples 0`, and the crossings' configuration for x_ss_cold_bcs). Raising Cf2 towards
Rf Cf = Rs Cs with bcs passives (about 4.8 pF) lifted ff_hot but took ff_cold: at 4 pF,
55.8 / 57.2 / 58.0 deg. A larger Cf raises the feedback factor above the network's zero,
and the ff_cold crossover moved from 49 to 57 MHz. Cf2 is 3.6 pF, where the two corners
meet: 58.3 / 57.5 / 57.2 deg, noise_lo 19.35 pA/rtHz at ss_hot.

## The open input network took 0.36 deg from the high step
Switched off, the low step's input network took the high step's margin at ff_hot from
60.90 to 60.54 deg (ff_cold 62.46 to 62.24; `signoff sim signoff/tia.toml loop --corner
ff_hot --samples 0`), against the 0.3 deg that the design aimed at and the 0.1 deg of the first trial,
which had no wire loads on the new nodes. Each 52 pF capacitor ties its far plate to its
input at the loop's frequencies, so the input carries the far plate's load: the Metal5
plate over the substrate (270 fF estimated) costs 0.15 deg (60.69 without it) and the
tie's gate 0.05 deg (60.59 with an ideal 1.4 Mohm tie). A run with no tie at all read
60.84 deg, but its far plates sat at 0 V, where the open switch conducts (55 kohm at ff_hot
against 0.6 Gohm at the 0.4 V that the tie holds): that is not the open state. No fix was
kept: a tie of 10 um gives back 0.04 deg, a switch of half the width 0.03 deg. The high
step keeps 10.5 deg over its 50 deg row.

## Iq at the extreme corners, sixth attempt: the shared pair's corner spread
The output stage was rebuilt around one error-amplifier pair, as in the fifth attempt: pmos
copies of one load and nmos copies of the other drive both gates, the copy beside each gate
at that gate's level and the far one behind a cascode held at the same level. Its first cut
(a 60 um pair on an 80 uA tail, Rmu 5.6 kohm) read 148.9 uA at ss_cold 1.08 V and 238.2 uA
at ff_hot 1.32 V, 0.77 to 1.23 of typical, and over the 30 seeds 126.5 to 165.4 uA at
ss_cold, three under 130 (`signoff sim signoff/tia.toml iq --corner ss_cold --at vdd=1.08
--samples 30 --schematic`). Three terms of about 15 % each made the spread. The pb line's
source (xmn1 in tia_bias) had its drain one pmos VSG under vdd, so the pb and nb lines, and
the replica currents with them, rose 14 to 19 % from ss_cold 1.08 V to ff_hot 1.32 V. The
pmos replica's sink saw 0.29 V at ss_cold against the 0.48 V of its nb reference. The
replica's drain, one follower VGS under vr, lay 0.18 V under MP's at ss_cold. A cascode on
xmn1 from the ncas line holds its drain at the folding-node level at every supply, and the
follower's gate moved from vr to the cascode-gate stack cn, which puts the replica's drain
near the nmos gate level (0.47 V at ss_cold, 0.32 V at ff_hot). Both terms then move Iq the
right way at both ends: 172.5 and 229.7 uA at the two points, and over the 30 seeds 153.4 to
193.1 and 215.8 to 242.1 uA (schematic).

The stage, with the fixes of the notes below, was taken together with the low step's input
network. Drawn and extracted, in `signoff run signoff/tia.toml` (2026-12-25, SIGNOFF PASS):
Iq over the 30 seeds 140.6 to 220.0 uA at ss_cold 1.08 V and 208.5 to 260.5 uA at ff_hot
1.32 V (row iq_mismatch_corners), and 141.5 to 211.1 uA at x_ss_cold_bcs 1.08 V (`make
iqdesign`); pm_lo 55.7 deg at ff_cold and 54.3 deg at ff_hot, noise_lo 19.49 pA/rtHz at
ss_hot, bw_lo 16.5 MHz at ss_hot, power 3.50 mW at tt; at the crossings pm_lo 55.2 deg at
x_ss_cold_bcs and 53.7 deg at x_ff_hot_low, noise_lo 19.3 pA/rtHz there (`make crossings`).

## Shared pair: local loops at 43 deg and the pair out of saturation at ss_hot
With 90 fF Miller capacitors and the nmos copies at 10.5 um by 1.4 um, the local loops read
44.4 / 43.0 / 43.4 deg at ff_cold (idle, source, sink; `signoff sim signoff/tia.toml ealoop
--corner ff_cold --schematic`). The nm node carries its diode and both copies, 44 um2 of
gate, which puts its pole near 180 MHz by hand. The nmos copies went to L = 1 um and the Miller capacitors to 130 fF: 53.5 deg.
THD at ss_hot then read -53.8 dB (`thd --corner ss_hot`): the 60 um pair in weak inversion
sat 0.43 V above vss at 125 C and its drains one pmos VSG under vdd, 1 mV over vdss at idle
and 36 to 76 mV under it at the swing peaks. The pair went to 40 um and its pmos loads to
19.2 um (gm/ID 12, a lower VSG): 58 to 64 mV at idle and -60.6 dB; with Rmu at 7.5 kohm
(mu 4.9) and a 67 uA tail, 65 to 73 mV and -62.6 dB, where the two-amplifier stage
gave -63.5 dB.

## Shared pair: the near nmos copy 5 mV over vdss at ff_hot
With copies of 7.5 um by 1 um (gm/ID 9) the nmos copy that drains gn, at MN's gate level of
0.24 V, kept 5 mV over vdss at ff_hot (`headroom --corner ff_hot`), the case of the fifth
attempt. At 12 um (gm/ID 12.7) it keeps 36 mV at ff_hot and 35 mV at x_ff_hot_low; it falls
under vdss at the high swing peak there, where the gate it drains is pulled up by its other
copy.

## Shared pair: supply power at 3.585 mW
An 80 uA tail and 10 uA cascode-gate stacks took the amplifier to 3.585 mW at tt against the
3.6 mW row (`idle --corner tt`). The tail went to 67 uA (Rmu raised to keep mu) and the
stacks to 3 and 5 uA, whose level moves a few mV with it: 3.50 mW.

## Shared pair: high-step noise 0.05 pA/rtHz over its design target
At ss_hot the high step reads 17.45 pA/rtHz against the 17.4 that the budget aims at, with
the shared pair's loads 3.5 % of the noise power (`noisesplit --corner ss_hot`). Loads and
copies at L = 0.5 um (flicker) gave 17.40 but took the local loops to 51.0 deg at ff_cold,
so they stay at 0.42 um. The row's limit is 20 pA/rtHz.

## The narrow-Rf fault no longer reached the simulation
With tia_fb extracted in signoff/tia.toml, every bench simulates the network from its
drawing, so the planted slip in cells/tia_fb.spice (the high step's Rf at 1 um wide) left
the figure untouched. In a patched copy, `signoff sim signoff/tia.toml ac --corner tt
--samples 0` read 65.99 dBohm, function_typ met. The slip still shows as a mismatch in the
network's own LVS (`signoff extract signoff/tia_fb.toml tia_fb`: rppd W=1 in the schematic,
W=2 in the layout). The fault now runs the ac bench on the patched schematic by its own
command (`--schematic`): 71.94 dBohm, function_typ missed and a non-zero exit, where the
clean copy reads 65.99 dBohm and exits 0.

## The input stage's first drawing: three wiring slips
The first script for tia_inp drew a GDS that KLayout could not read: the guard ring's two
sides and the three substrate strips of one length each made a kit cell under one name. One
cell is now made for each tie size and placed as often as needed. LVS (`signoff extract
signoff/tia_inp.toml tia_inp`) then found three slips. The first sink row's cmc bar crossed
the axis over the Metal1 ties of the dummies at the rows' inner ends, so cmc was shorted to
vss. The sink rows' bars have been split, one pair of bars a side, and side 2's bars reach
the left spines on Metal2. With that split, side 2's nb and cmc bars went to right-hand
spines that no pin reached. The guard ring's cut to its vdd track lay beside the track's end,
so the pair's well floated. Each of these was fixed in the script, and LVS then matched.

## The input stage's first drawing: DRC
The kit's deck (`signoff run signoff/tia_inp.toml --only drc`) found 20 errors in the
drawing that LVS had matched. Each capacitor was one square MIM of up to 186 um a side, but
MIM.g allows 5625 um2 for one device. Cc is now 2 x 2 units of 68.15 um and the input
network's capacitor 3 x 3 units of 62 um. Their plates are joined on one Metal5 and one
TopMetal1 sheet, and the schematic lists the same units, so the area is the same and the
perimeter term (40 aF/um) adds 0.08 %. LU.a (every part of a pmos active within 20 um of a
well tie) failed in the tail, amid the pair and under the pmos cascodes. Well tie strips
were added under the tail, between the pair's two mirrored halves (which keeps the common
centroid) and under the cascodes. The ring's corners had Metal1 notches and the ring's sides
crowded the strips' contacts, so the sides now stop 0.6 um short and Metal1 bridges the gap.
Two Metal1 pads under 0.09 um2 and an inverter's gate contact that stood out of its poly were
also fixed. After these changes DRC was clean.

## The drawn input stage: pm_lo 0.14 deg under its design target
With tia_inp extracted beside tia_out, the low step's loop reads 54.03 deg at ff_cold and
52.86 deg at ff_hot (`signoff sim signoff/tia.toml loop --corner ff_cold,ff_hot --at lo=0,1
--samples 0`). With tia_inp from its schematic (the same configuration without its layout
key) it reads 56.18 and 54.69 deg. The row's limit is 50 deg and the design target 53.
Design runs on edited copies of the ff_hot extraction show where the loss comes from. With
all of tia_inp's wire capacitance struck the loop reads 54.39 deg. Striking f1 and f2 alone
gives 54.21 deg, ts 53.38, inp and inn 53.30, the input network's far plates and switch
nodes 52.96, and o1 52.82. The folding nodes carry most of the cost. Each holds 303 fF of
wiring against the 50 fF that the schematic estimated, 126 fF of it to ts. By estimate most
of that is the Metal1 that the kit's PCell draws over each of the pair's drain strips, beside
its source strips and gates. No fix was kept, and the row holds 2.86 deg over its limit.

## Merged fingers hid the gates' outer fringe
Magic extracts every finger of a kit MOS as a device of its own: the drawn input stage comes
out as 1,554 transistors where its schematic has 26 multi-finger ones, and every transient on
it ran about six times slower (`idle --corner tt`, 3 min 40 s against 37 s). A script that
merged the parallel fingers back into one device with ng fingers, the junction areas and
perimeters summed, ran as fast as the schematic but was not the same circuit: pm_lo at ff_hot
read 54.64 deg merged against 52.79 deg finger by finger (`signoff sim signoff/tia.toml loop
--corner ff_hot --at lo=1 --samples 0`, tia_out and tia_fb extracted too). A device-level run
showed why: for 20 fingers of the pair's 10 um by 0.5 um pmos the kit's PSP model gives 19 fF
less gate-drain overlap and fringe capacitance to one 200 um device with nf = 20 than to the 20
fingers one by one (cgdol 49.4 against 68.4 fF; its outer fringe term lp_cfr falls from 1.0 fF
a finger to 0.05 fF for the whole device). Each finger's gate has its fringe on both edges
whatever the count, so the finger-by-finger netlist is the physical one, and the schematic's
multi-finger devices carry the same shortfall. The merge was not kept. `make extract` now writes
identical fingers as one instance with m equal to their count (scripts/merge_fingers.py: 1,554
fingers as 42 instances), which the model multiplies finger for finger: the same loop reads
57.044 / 52.794 deg at the high / low step both ways, and `idle --corner tt` takes 43 s. The
drawing's cost against the schematic (the README's layout section) holds the fringe term as
well as the wiring.
