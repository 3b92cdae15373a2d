Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. Open ones say so.

Circuits
--------

Latch trip point 50 mV above the amplifier's
   The latch's input inverter used a 0.84 um lvt nMOS, whose threshold is higher than that of the
   amplifier's wide devices. The inverter now copies the amplifier's device ratio (1.26/0.63 um),
   and trips at 0.652, 0.618 and 0.688 V at tt, ss_cold and ff_hot, within 12 mV of V1.

Slice offset of +3.4 mV from early P1 release
   P1 opened about 30 ps after TRKP rose, while TRKN was still falling, so part of the sampling
   gate's charge was taken as signal. The slice's P1 gate now waits for TRKN low as well as TRKP
   high, and a two-inverter buffer gives it a sharp edge.

P1 dummy sized on the whole slice
   Tuned on the slice, the dummy soaked up the sampler's charge too, and at ss_cold a larger dummy
   raised the offset. It is now sized on the amplifier alone with ideal switches in place of the
   sampler: 2.2 um, leaving -0.37 mV (fast) and -0.06 mV (slow) at tt.

Sampling-gate dummies at exactly half size
   Half-size dummies left a level-dependent plate step of 5.2 mV (tt), 8.5 mV (ff_hot) and 5.1 mV
   (ss_cold), because more than half of each switch's channel charge goes to the plate. Dummies of
   2.4/4.4 um and a 10/20 um last driver stage bring it to 2.1 to 2.5 mV (``sim sampler_step``).

Sampler charge still level-dependent in the slice (open)
   With fifteen samplers on TRKN and TRKP the slice's trip point moves +0.2, -1.3 and -3.4 mV at
   0.55, 0.9 and 1.25 V in fast mode at tt, against 3 mV budgeted for this term, so the slice bench
   makes one wrong decision at 2.5 mV from the tap at 1.25 V. The charge depends on the TRKN and
   TRKP edge rates; a bootstrapped TRKN, which makes it nearly level-independent, is the next fix.
   Fed through the mid-scale tap's impedance (150 Ohm with 4.4 pF) in place of 50 Ohm, the slice
   bench still makes that one wrong decision (``sim slice tt``), and the fast ramp puts
   transition 15 at 1.2470 V at tt.

Ladder kickback
   The first cut's fast ramp at tt missed function_typ with 14 gross errors and a worst transition
   error of 1.13 LSB. When CMP closed, the other fourteen input plates (about 115 fF each once
   stage 1 runs open-loop) pulled their taps toward VIN through the 2 kOhm string, tap 4 dipped
   about 49 mV and stage 3 railed the wrong way before the tap recovered. About 28 mV of the 56 mV
   seen at transition 4 was the converter's own and the rest the ramp measurement's ("Design
   review of the architecture", section "Review of the first cut", finding F8).
   A linear model of the string with the plates switched by ideal switches showed the two terms:
   without decoupling a stiff string recovers by LAT but still dips 27 to 39 mV, while decoupling
   of 3 pF a tap holds the dip near 3 mV and leaves a slow tail of 2 to 3 mV at LAT, set by the
   string's R C / pi^2. The ladder is now a 600 Ohm string with 4.4 pF of MIM on every tap, fed
   from a 5 Ohm reference (3 pF first, raised after an independent review found 3.0 mV at
   ss_cold). The kickback bench at tt, fast mode, moves transition 4 by -1.5 mV and transition 12
   by +1.0 mV (0.5 mV steps), against 3 mV budgeted, and the fast ramp at 0.1 LSB has no gross
   error at any corner, with a worst transition error of 0.111 LSB.

Kickback bench reported its window's edge
   The first kickback bench counted low decisions in a fixed staircase of plus and minus 27.5 mV
   and printed the edge of the window when every decision was high, so it showed 17.5 mV where the
   shift was larger. The bench now ramps the input through a window and stops with an error when
   its first conversion already decides high or its last still decides low. Rerun on the first-cut
   ladder (2 kOhm, 25 Ohm reference, no tap decoupling) with a window from 40 mV below the tap in
   1 mV steps, it put transition 4 at 0.6738 V with the other gates closing against 0.6978 V with
   them held open, a shift of 24 mV, close to the 28 mV that the fast ramp showed. Transition 12
   then lay above its 16 mV window, and the bench stopped with that error (``signoff sim
   benches/long.toml kickback_fast --corner tt`` on a copy with the first-cut ladder).

Ladder trim missed at the crossings
   Run at the crossings of the ranges, the ladder bench put tap 1 4.6 to 5.3 mV off against 3 mV.
   The bottom segment was trimmed for a 6.9 Ohm power-down switch, whose resistance follows the
   supply and the device corner while the string follows res, so the corners that pair slow
   devices with high res hid it. The switch is now 640 um wide (1.7 Ohm at tt), and the reference
   impedance allowed at each pin is 3.5 to 5.5 Ohm in place of 3 to 6 Ohm. Every tap is now within
   2.75 mV at the three corners and four crossings, and the ladder row runs at 1.7 and 1.9 V.

Power-down supply current included the receiver's clock cells
   The first power run showed 8.2 uA in power-down after entry in fast mode and 2.4 uA in slow
   mode. The difference was the bench's own clock mux, which kept toggling at the clock rate on
   the converter's supply. The receiver's clock cells now have their own supply, and the converter
   draws 0.47 uA and 0.36 uA (``sim power tt``).

Extracted slice decided late and 44 mV off
   On its first extracted run (``signoff run signoff/slice.toml``, capacitance only, after DRC
   and LVS passed) the offset bench found D still low at both ends of its +/-20 mV bracket in
   all 30 samples; read 2 ns after LAT, in a copy of the deck with a wider bracket, sample 1
   tripped 43.6 mV below VREF. Copies of the bench's run deck in which chosen coupling
   capacitors of the extracted netlist were moved to ground (each moved capacitor kept on both
   nets, so the loads stayed) gave the causes, at tt with no mismatch:

   - P3L, the local gate that releases stage 3 and lets CMPL close the reference gate, fell
     0.6 ns late: its 1 um driver saw 70 fF drawn. CMPL and the reference gate followed it, so
     the chain had 1.4 ns of its 2.5 ns window.
   - Each stage's gate and output lines ran 0.75 um apart down the whole channel: 11 to 12 fF of
     Miller capacitance a stage. Moving it to ground took the trip point from -99.6 to -27 mV.
   - Every switching line that crossed a stage input after that stage's release left its
     charge there (0.3 to 0.4 fF each, P2, P3L, P1L and LAT among them), and each dummy's gate
     ran beside two lines of the net that it balances where its switch's gate ran beside one.
   - The latch's input inverters (6 uA) could not move their 25 to 30 fF drawn before LAT, and
     the latch nodes QA and QB had 14 fF between them.

   Fixes, each checked on the extracted slice: every device abuts the channel, so pin lines
   are short whatever the device's width; the amplifier's inverters, switches and dummies, the
   sampler's gates and the latch's core stand their contacts 1.5 um from the gate; the plate,
   the stage inputs and the latch nodes have a bottom track (nfet pins) and a top track (pfet
   pins) each, between VSS shields, joined once on metal4, so no pin line of theirs crosses the
   channel; the lines that sit beside them in a pfet take the tracks under the top block; each
   dummy reaches the channel with one line and a metal2 strap; the MIMs are long and low, so
   the nfet row is as low as its tallest transistor; P3L's, CMPL's, CMPB's and the dummy lines'
   drivers are sized for the drawn loads. The latch now compares stage 3's output with REF, a
   diode-tied copy of one unit of stage 3's leg A, through a pfet input pair (the inputs sit at
   V1, 0.6 to 0.7 V, where an nfet pair had no overdrive at ss_cold), and the dummies are
   trimmed on the drawn slice (``cells/amp.spice``, DUMMY TRIM). Drawn alone, the gate driver
   let TRKN fall 0.8 ns after TRK; its stages before the last are now about twice as wide. The
   drawn slice, with the sampler and the gate driver drawn alone, trips 0.1 mV below VREF at tt
   and 3.8 mV below at ff_hot (``signoff sim signoff/slice.toml offset --corner C --samples 0``),
   and its 30 samples give 0.81 mV sigma, mean -0.13 mV (``signoff run signoff/slice.toml`` in
   the clean-clone CI of the commit that made these changes).

Drawn slice too slow at ss_cold
   At ss_cold the second drawing did not decide in time: stage 3's output moved 19.4, 1.94 and
   21.9 mV per mV of input where LAT rises at tt, ss_cold and ff_hot (``signoff sim
   signoff/slice.toml chain_gain --corner C``), against 213, 169 and 99 on the bare schematic.
   Its quiet nets carried the channel's whole length (O1 185 fF in all, X3 122 fF, PLATE 140 fF),
   its contacts stood 1.5 um from the gate, so the junctions weighed as much as the wire, and the
   bare schematic had no gain to spare at ff_hot. This was the second attempt at the drawn
   slice; the third, below, meets the chain gain row.

   The schematic alone, loaded with the plan's capacitance targets as fixed capacitors, gave only
   129, 44.5 and 75 V/V, so the targets were not enough for the circuit as sized. Each stage
   works as a capacitive amplifier whose gain at LAT is set by its coupling capacitor against
   the next stage's gate and Miller capacitance (Fotouhi, eqs. 17 and 18), not by the inverter's
   own gain, and each stage reached only 4 to 6 V/V. C2 and C3 went from 50 to 150 fF, the
   inverters became narrower, the pfets 0.18 um long (the largest gain at ss_cold, where the pfet
   limits the current), leg B three times leg A and the footers half the nfet width. With the
   target loads the schematic then gave 459, 202 and 336 V/V, with 80 degrees or more of
   auto-zero margin and 13.2 mW analog in fast mode (15.0 mW after the latch was widened, below).

   The slice is now drawn in signal-flow order, with every net on a track whose index is written
   for it, multi-finger devices with shared drains at the kit's minimum contact distance, a
   control band under the VSS rail, each stage's pfets over its nfets and a VSS track between
   each stage's input and output tracks. Its quiet nets carry O1 44.9 fF, O2 35.9, X3 30.5 and
   PLATE 48.0 fF in all (``make layout``), and with the latch and the trim below the extracted
   chain gain is 312, 136 and 205 V/V at tt, ss_cold and ff_hot.

Drawn latch too slow at ss_cold
   On the third drawing the offset bench at ss_cold still found D low at both ends of its
   bracket. A copy of its deck that prints the latch's nodes showed QA rising about 1 V/ns and D
   crossing mid-rail 2.0 ns after LAT even with stage 3's output 1 V above REF, while the bare
   schematic decided in time. With the input pair, tail and cross-coupled pfets doubled (8, 8 and
   16 um) D crossed 1.58 ns after LAT there, and the offset bench passed, but the wake bench at
   ss_cold on the schematic with the drawn loads then read code 0 in place of 15 for whole
   conversions: the controller takes D at the CLK rise that comes 1.86 to 1.90 ns after LAT
   crosses mid-rail at the slice, and every D crossed at 1.8 to 2.0 ns (``sim wake ss_cold`` and
   a copy of its deck that saves D and LAT). The pair and tail are now 12 and 24 um, the latch
   output's first inverter has an nfet as wide as its pfet, so it switches while QA is still
   low, and the second drives D at twice the width: D crosses 1.32 ns after LAT at ss_cold on the
   drawn slice.

Stage inputs coupled to their outputs through parallel tracks
   On the first version of the third drawing each stage's input and output coupled 5.2 to 6.4 fF,
   with their tracks 1.4 um apart and nothing between them. Magic's extraction gives two metal3
   lines 1.06 um apart 0.05 fF per um of run, as much as each line has to the substrate; erasing
   the stage's metal3 left 0.8 fF, all inside the devices. The pfets now stand over the nfets, so
   the two tracks run side by side only over the inverter, and a VSS track lies between them:
   3.8 to 4.9 fF remain, against the plan's 0.5 fF.

Local delay for stage 3 cost a fifth of the chain gain
   The first delay for P3L (P2 through two inverters with about 40 fF of gate load between them)
   held stage 3 closed 0.83 ns after P2 at ss_cold on the drawn slice and took the chain gain
   there from 172 to 93 V/V, because CMPL closes the reference gate only after P3L. Without the
   gate load the weak pfet alone gives 0.53 ns at ss_cold and 0.31 ns at ff_hot, and the chain
   gain is 134 V/V at ss_cold (``signoff sim signoff/slice.toml p3_delay`` and ``chain_gain``).

Wrapper load on a port node
   The first loads taken from the extraction put D's wire capacitance on XS.D inside
   ``slice_loaded``. D is a port of the slice, so that name made a new node held only by the
   capacitor, and every converter deck stopped on a singular matrix ("check node xdut.xs.d",
   ``sim offset tt``). The capacitor now sits on the wrapper's own D.

Finger widths cut by integer division
   Two pfets of 5 and 16 um came out of the drawing at 4 and 12 um, and LVS reported property
   errors: the layout script divided the netlist's integer widths by the finger count in
   integers. The division is now in floating point.

Trip point 3.4 mV low on the third drawing
   With the dummies as trimmed for the second drawing, the third tripped 3.4 mV low at tt and
   3.5 to 3.7 mV low at ff_hot. XD1 and XD3 moved it by 0.2 mV or less there; the sampler's nfet
   dummy did, by about 8 mV a um at tt. With XNDUM at 2.05 um in place of 2.4 um and, after the
   latch was widened, XD1 at 1.7 um the slice trips -0.72, -0.29 and -0.06 mV from VREF at tt,
   ss_cold and ff_hot in fast mode and -0.80, -1.31 and +0.45 mV in slow mode (``signoff sim
   signoff/slice.toml offset --corner C --samples 0`` and ``offset_slow``). Slow mode at ss_cold
   misses the plan's 1 mV by 0.31 mV and is open: XD1 at 1.8 um moved it only to -1.23 mV and
   took fast mode at ss_cold to +0.68 mV.

Kickback at tap 12 over budget on the extracted slices (open)
   On fifteen extracted slices at ss_cold in fast mode, transition 12 moves +3.5 mV when the
   other fourteen reference gates close with it, against +2.0 mV on the schematic with the drawn
   loads and the 3 mV that the 4.4 pF tap decoupling was sized for (``signoff sim
   benches/drawn.toml kickback_fast --corner ss_cold``). The plate itself carries 48.0 fF drawn,
   under the plan's 50 fF, so the extra kick comes from elsewhere in the drawn slice; it is not
   traced yet. The plan's fallback is more decoupling on each tap.

Simulation
----------

Device bypass and the default charge tolerance
   With ``bypass=1`` the trip point of one slice at 1.25 V came out 5.6 mV against 2.96 mV from a
   converged run, and at a 2 ps step it came out -2.5 mV. Bypass is off for every bench. The
   slice benches also set ``chgtol=1e-16 reltol=1e-4``; the whole converter keeps the defaults,
   which leave about 2 mV of error on one slice, because the tight settings cost four times the
   CPU time there.

Whole-converter runs about seven times slower than planned
   A fast-mode conversion costs about 300 time points of about 50 ms each with 1,950 transistors,
   so a ramp of 340 conversions takes 100 CPU minutes at tt, not the 15 planned. A 20 ps
   print step at first also capped the time step and stopped a 690 ns wake run at its 10-minute
   limit; the step is now a 25th of a CLK period. Pulse clock sources cost a quarter more time
   points through their breakpoints, so the bench clocks are sines squared by kit cells. The
   ramps and tones cannot run at every corner in CI and are run by ``make typ`` and
   ``make corners``.

   Most of the excess is ngspice lowering trtol from 7 to 1 for the whole circuit once an XSPICE
   device is present. A 24-conversion ramp in 0.5 mV steps across transitions 4 and 12 at tt was
   run with trtol 1 and with xtrtol = 2, 4 and 7. xtrtol = 7 moved the transitions by 0.9 and
   1.3 mV and xtrtol = 4 moved transition 4 by 0.5 mV, while xtrtol = 2 stayed within 0.05 mV and
   saved about a fifth of the time, so the converter decks set xtrtol = 2. Bridge delays of 5 ps
   and 1 ps put a time point just after every CLK edge. Delays of 100 ps and 50 ps saved 4 % on a
   10-conversion piece, but a 24-conversion ramp with them stopped on time reversals in the
   co-simulation, so the delays stay at 5 ps and 1 ps.

Fast ramp cut by its own time-out in CI
   With the fast ramp's time-out at 35 minutes, a clean-clone CI run that shared the machine with
   four other simulations (ten single-thread runs on eight cores) cut all three fast ramps and
   failed. A ramp takes 27 to 32 CPU minutes, so its time-out is now 90 minutes, and the wake and
   power benches have 30 (9 to 10 CPU minutes each).

Slow ramps cut from CI
   At 0.1 LSB a conversion a slow ramp took 38 to 39 CPU minutes and a fast one 24 to 30, and the
   CI time aim (about 240 CPU minutes) left no room for the slow ones, so their rows were never
   measured in CI. The same CI also took 2.2 times longer on another machine. CI now ramps at
   0.2 LSB a conversion in both modes (75 steps) and prints each transition's error as its bound,
   which can only read worse than the truth, and the ramp's lead-in is cut from eight conversions
   to six, where the first strobed conversion samples in fast mode. ``make typ`` and
   ``make corners`` keep 0.05 LSB.

Ramp measurement read the input inside the sampling gates' kick
   As TRKN falls, the fifteen sampling gates kick the input pin about 30 mV low for some 140 ps,
   and the first ramp measurement read the pin exactly at TRK's falling crossing, so every input
   was taken about 30 mV low. The measurement now reads the pin 0.2 ns and 0.4 ns before each
   sampling instant and extrapolates to the instant, and a test case with the kick at every edge
   gives the true transitions.

Co-simulation stopped by a time reversal
   In CI the wake bench stopped at ss_cold and ff_hot with "time reversal in Icarus Shim VPI" at
   each rise of PD. ngspice had passed the PD event to Icarus within a time step that it then
   rejected, and Icarus cannot step back. A longer input bridge delay (50 ps) made it worse; PD and
   the clock enable now have 500 ps edges in the wake and power benches, and the wake bench runs
   through at tt, ss_cold and ff_hot, alone and in CI.

Co-simulated controller took one CLK edge too many
   One near-Nyquist tone in fast mode at ss_cold (``signoff sim benches/long.toml tone_fast
   --corner ss_cold``) stopped in its measurement: from about 226 ns on every phase came one CLK
   period early and one TRK pulse was missing, and a strobe then had no sampling instant to pair
   with. The run is repeatable with the sign-off tool's start-up file, and the controller's input
   bridge recorded CLK rising at 225.969 ns, falling at 225.975 ns and rising again at
   225.982 ns. The analog CLK had risen from below vdd/2 to 0.867 V in one long time step and then
   dipped to 0.806 V before going on up: a step-size artefact on a node that only the kit clock
   gate's own output diffusion loaded, since the bridge takes no current. Icarus took both rises
   as edges. In silicon the pin drives the controller's clock tree, so the bench now loads CLK
   with an estimated 10 fF for the clock pin and its wire, which makes the edge a real RC edge
   that the time step must follow. The measurement already failed on the run instead of
   pairing codes with the wrong instants.

No CPU time in the run logs
   ``rusage totaltime`` prints nothing in batch mode, so the first runs left no CPU record. The
   decks now end with ``rusage time``, which writes the analysis time into each run.log.

False operating point in the loop-gain bench
   With LAT high, the latch's metastable state and ngspice's HSPICE compatibility mode gave a
   false operating point (0.73 V of switch overdrive, 18 to 23 dB of loop gain). The bench now
   holds the latch in reset.

Kickback bench lost its results between runs
   The new kickback bench kept each run's transition in a vector, which the next run's new plot
   no longer holds, so its last lines failed after 20 minutes. The results are now kept as
   strings.

Kickback bench read past its end
   The last reading of the kickback bench fell 2 ns past the end of the transient, and the failed
   measure voided the run. The transient now runs one conversion longer.

Model sampler interpolated toward a later step
   The model kept VIN's history and read the value one tracking lag before the sampling instant by
   interpolating between the stored events on either side. A real net holds its value between
   events, so where a bench steps VIN just after that instant the interpolation mixed in the next
   level, and with the parameters of ``tests/cases/logic_params.txt`` the logic bench saw 32
   codes of the neighbouring conversion (``sim logic``). The sampler now takes the value in force
   at that time. The model bench's SNDR and the fast ramp's agreement in the clean-clone CI are the
   same as with the interpolating version to the printed digits.

Controller
----------

Bubble correction one code off next to the transition
   A 3-input majority restores the code exactly only when at least two correct bits separate the
   bubble from the transition; with one bit between, it leaves a one-code error. This is a
   property of the correction, and the test expects it.

VALID strobed codes before the taps had settled
   The ladder is open at its REFN end in power-down, so every tap starts a burst at REFP and
   settles through the string with a time constant of about 4 ns (R C_tot / pi^2 by hand, 4.6 ns
   at ss_cold). VALID used to strobe from the fourth sample clock after a release, with the code
   of the first conversion, sampled about 2.5 ns after the string closed. A 0.90 V input then
   came out as codes 5, 7 and 7 before settling on 8 at tt, and as 4 first at ss_cold, while the
   wake row only counted from the fifth or sixth sample clock. A receiver that trusts VALID would
   have set its gain from those codes. CODE still follows every conversion from the fourth sample clock,
   but VALID now skips the first three codes and first rises at the seventh sample clock, with
   the fourth conversion, sampled 32 ns after the string closed. Keeping the taps at their levels
   through power-down was not chosen, because leakage would move them over a long sleep anyway.

Controller deck at a 10 ps step
   At a 10 ps step the controller deck printed "incomplete or empty netlist" and 174 false phase
   errors. The cause was not found; the deck runs at a 50 ps step, where the check is right.

Capture at s0 did not fit the slow corner
   Taken at s0, one period after LAT rises, D reaches the controller about 2.0 ns after the clock
   at ss_cold, because the latch crosses 1.32 ns after LAT reaches the slice. The kit's enable flop
   (``sky130_fd_sc_hd__edfxtp_1``) needs 0.67 ns of setup at ss_n40C_1v60, so even an unbuffered
   input misses the 2.5 ns period. Timed one period after launch on the routed controller (the
   flow's constraints without the two D multicycle lines), D misses by 0.77 ns at the slow corner,
   0.42 ns of it in the input buffer. That was a timing run on the s1 layout, not a run of the s0
   RTL. The latches hold D until LAT falls after s1, so the controller now takes D at s1, two
   periods after LAT rises, with 1.73 ns of setup slack (``make flow``). The wake bench still
   counts 5 and 6 sample clocks at tt and ss_cold with the change (``sim wake C``).

Controller too slow at the slow Liberty corner
   The first routed run of the s1 controller missed setup at ss_n40C_1v60 by 8.63 ns. The encoder
   had one period for a chain of full adders of 1.2 to 1.4 ns each, P1 to P3 came from set flops
   1.31 to 1.51 ns after the clock against a 0.9 ns budget, and the slot paths from set flops
   missed by about 0.5 ns. The encoder now has the four periods between two s0 edges as a
   multicycle path and its adders are mapped as gates, every flop clears to 0 with P1 to P3 through
   an inverter, LAT and PDN drive only their ports while the logic reads copies, and the eight
   flops that drive phase ports take the clock one tree level early. The slow corner now has
   0.064 ns of setup slack. The benches still give each phase a single flop's clock-to-output
   delay (``benches/controller.spice``), while in the routed design P1 to P3 arrive 0.09 to 0.10 ns
   after the other phases at the slow corner; the converter benches have not been rerun with that
   skew.
