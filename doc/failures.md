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

## Drawn tia_out: vss joined only through the substrate
The first drawing of tia_out matched in netgen, but sign-off's LVS refused it: the vss spine
and the vss tracks of the nmos column met the labelled vss strap over MN only through the
substrate. The spine stopped at MNR's track, below the strap, and the substrate tie on the
left edge ended more than 1 um short of the strap's cut stack. The spine now runs into the strap, and
the tie runs up to the rail over MN.
