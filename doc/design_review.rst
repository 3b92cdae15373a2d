Design review
=============

The plan was reviewed before any circuit existed, by hand calculation only, and again after the
first cut was measured. The tables keep each failing case that held, the fix that went into the
design, and the run that covers it with its result. Runs are written as ``sim BENCH CORNER`` for
``signoff sim signoff/citrine.toml BENCH --corner CORNER``; every figure is from the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - Fast mode, input at tap 4 or 12: the fifteen input plates pull their taps toward VIN when
       CMP closes, and the chain, still integrating, weights the early dip.
     - high
     - 2 kOhm string; reference gates of the same size as the sampling gates, whose worst
       on-resistance at ss_cold is 1.94 kOhm (measured on the sampling gate only).
     - ``sim kickback tt``: transition 4 moves by -17.5 mV and transition 12 by +17.5 mV when the
       other CMP gates close, against 3 mV budgeted. The fast ramp at tt shows the same pattern at
       full size: transitions move by up to -56 mV below mid-scale and +56 mV above, 14 gross
       errors, worst 1.13 LSB. The 2 kOhm string did not hold; the reference path was redesigned
       under F2 (600 Ohm string, 4.4 pF a tap, 5 Ohm reference), whose row gives the kickback
       benches and ramps that close it.
   * - R2
     - ss_cold, input near mid-scale: the plain transmission gate is nearly off, so a tone is
       sampled early at mid-scale.
     - high
     - Sampling gates 4/0.15 um nfet_01v8_lvt and 8/0.35 um pfet_01v8_lvt; no bootstrap needed.
     - ``sim sampler_ron ss_cold``: 1.94 kOhm worst (at 0.95 V), under 3 kOhm. The tone at
       ss_cold against the model waits for the model.
   * - R3
     - ss_cold: the nfet_01v8 feedback switch has about 0.06 V of overdrive at the inverter's
       trip point, and the auto-zero loop loses margin.
     - high
     - Inverter nMOS as nfet_01v8_lvt at L = 0.35 um with m = 1.8, which puts V1 at 0.61 V at
       ss_cold.
     - ``sim az_loop`` at tt, ss_cold and ff_hot: smallest margin 70.3, 76.6 and 68.5 deg;
       smallest switch overdrive 0.31, 0.19 and 0.44 V.
   * - R4
     - PD rises and the receiver stops CLK: a synchronised power-down never arrives.
     - high
     - PD reaches every controller flop through its asynchronous pin; only the release is
       synchronised.
     - ``sh tests/rtl/run.sh``: "PD with CLK stopped reaches power-down in every slot" passes.
       ``sim power tt`` enters power-down with CLK stopped on the first edge after PD.
   * - R5
     - PD entered while stage 3 is auto-zeroed leaves the latch input at its trip point.
     - high
     - Latch input inverters have PDN header and footer; each stage output is clamped to VSS and
       every feedback switch is closed in power-down, so every stage input sits at VSS.
     - ``sim power tt``: 0.47 uA after entry during auto-zero, 0.36 uA after
       entry during amplification (analog part).
   * - R6
     - Half a CLK period from LAT to capture at ss_cold: a late bit read both ways gives 0000 or
       1111.
     - high
     - D is taken a full CLK period after LAT rises and passes a second flop before the encoder.
     - ``sh tests/rtl/run.sh``: a bit held unknown, and a bit changing just after the capture
       edge, move CODE by one code at most. The ramp at ss_cold is not run yet.
   * - R7
     - Half-period controller paths miss setup at the slow corner.
     - high
     - Every phase changes on the rising edge of CLK; coincident edges are ordered by local gates
       in the slices and the trk_driver.
     - ``sim ctrl`` at every corner: no phase in the wrong slot or order (rows ctrl_phases and
       ctrl_codes). Flow slack waits for the flow.
   * - R8
     - ff_hot, transitions 1 and 15: the sampling gate's channel charge at the slice's own level
       moves each transition by its own amount.
     - medium
     - Matched TRKN and TRKP edges from one driver; dummy gates of 2.4/4.4 um on the plate.
     - ``sim sampler_step``: plate step spread 2.10 mV (tt), 2.49 mV (ss_cold), 2.37 mV (ff_hot).
       In the slice the trip moves +0.2, -1.3 and -3.4 mV at 0.55, 0.9 and 1.25 V in fast mode
       (tt), a 3.6 mV spread against 3 mV budgeted. Still open.
   * - R9
     - P1 released with the input plate floating leaves its residue on every transition.
     - medium
     - P1 dummy of 2.2 um, sized on the amplifier with the sampler replaced by ideal switches.
     - Residue at tt: +2.95 mV without the dummy, -0.37 mV with it (fast), -0.06 mV (slow).
       ff_hot and ss_cold not run yet.
   * - R10
     - CI over its 30 minute aim.
     - medium
     - Every bench's CPU time measured; whole-converter runs are cut from CI (see below).
     - The plan's 15 CPU minutes for a fast ramp is about seven times short: 100 CPU minutes at
       tt; the tone takes 25, wake about 20, power 17, kickback 14, offset about 1 a sample.
       CI wall time of a clean-clone run of the final commit on 8 cores: 20 minutes, 85 CPU
       minutes.
   * - R11
     - The kit's cap_mim_m3_1 has no bottom-plate capacitance; the chain gain is about 100, not
       500.
     - low
     - Bottom-plate capacitors (15% of each MIM) and wire loads in slice.spice and adc_core.spice,
       none in the leaves.
     - In the netlists; covered by the runs above.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix
     - run and result
   * - S1
     - VALID keeps its last value through power-down and wake, so the previous burst's code can
       be taken as valid; VALID was not defined as a level or a strobe.
     - high
     - VALID is a strobe of exactly one CLK period (slot s1) per new code. PD clears it
       asynchronously, and each code carries a flag that its conversion ran whole after wake.
     - ``sh tests/rtl/run.sh``: "CODE from the first whole post-wake conversion, first strobe at
       the seventh sample clock" passes. ``sim wake C`` reads CODE at every sample clock, expects
       the input's own code and counts the strobes that carry another (H9).
   * - S2
     - The power rows leave out the controller, which ngspice does not simulate.
     - high
     - The routed controller's reported power is to be added to fast_mw and slow_mw and its
       leakage to down_ua, failing when the report is missing.
     - Not built yet: the power bench prints the analog part under other names, and the three
       power rows stay on the pending list until the flow exists.
   * - S3
     - FAST changed while running moves leg B in the middle of a conversion.
     - medium
     - FAST may change only while PD is high; the controller latches it into LEGB at wake.
     - ``sh tests/rtl/run.sh``: "LEGB constant from wake to power-down while FAST toggles"
       passes.

Review of the first cut
-----------------------

Findings on the first cut of the whole converter at tt ("Design review of the architecture",
section "Review of the first cut"). Rows that belong to the corner work say so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - F1
     - The kickback bench counted decisions in a fixed staircase and printed its window's edge
       when the transition lay outside it.
     - high
     - The bench ramps the input through a window of -16 to +10 mV around the tap in 0.5 mV
       steps and stops with an error when the first conversion already decides high or the last
       still decides low.
     - ``make kickback`` at tt, fast mode (``signoff sim benches/long.toml kickback_fast --corner tt``): every window held its transition. On a copy with the first-cut 2 kOhm ladder and a 40 mV window it gives a 24 mV
       shift at transition 4, near the ramp's 28 mV, and stops with an error on transition 12,
       which lies above its window.
   * - F2
     - Ladder kickback twenty times its budget: tap 4 dips about 49 mV when the other plates
       switch and stage 3 rails the wrong way.
     - high
     - 600 Ohm string with 4.4 pF of MIM on every tap and a 5 Ohm reference (3 to 6 Ohm
       allowed). A linear model of the string with ideally switched plates chose the mix: with
       3 pF a tap the dip falls from 46 to 3 mV and what is left at LAT is the string's tail of
       2 to 3 mV, which a stiffer string barely moves. Reviewed independently (next table).
     - ``signoff sim benches/long.toml kickback_fast --corner C`` (0.5 mV steps, with the first 6.9 Ohm switch): transition 4 moves by -1.5, -0.5 and -2.5 mV and transition 12 by +1.0, +1.5 and +1.0 mV at tt, ss_cold and ff_hot when the other gates close, against 3 mV budgeted; in slow mode (``kickback_slow``) by -1.0, -1.5 and -1.0 mV and +1.0, +1.5 and +0.5 mV. The fast ramp at tt, ss_cold and ff_hot has no gross error and a worst transition error of 0.111, 0.108 and 0.080 LSB.
   * - F3
     - No transistor function row is measured in CI.
     - high
     - ``.options xtrtol=2`` (transitions within 0.05 mV of trtol 1 in 0.5 mV steps at tt;
       xtrtol = 4 and 7 moved them 0.5 and up to 1.3 mV); range 0.525 to 1.275 V with 8
       conversions of lead-in; 0.1 LSB a conversion in CI with the error printed as a bound
       (midpoint error plus half the gap), 0.05 LSB from ``make typ`` and ``make corners``.
     - The fast ramp at 0.1 LSB takes 27 to 30 CPU minutes a corner (``sim ramp_fast C``, 162 conversions, 5 to 9 runs sharing 8 cores) and runs whole in CI at every corner; function_typ, function, fast_missing_codes and fast_transitions are met at all three. The slow ramp stays cut in CI (see G5).
   * - F4
     - The planted fault reran the wake bench at every corner.
     - medium
     - The fault is aimed at a new ladder bench of tap voltages (row ladder_taps, 3 mV, at
       reference impedances of 3.5, 5 and 5.5 Ohm), which runs in seconds.
     - ``sim ladder C``: 2.01, 2.71 and 2.13 mV at tt, ss_cold and ff_hot; with the fault
       planted (first switch) 750 mV at tt.
   * - F5
     - Simulator options checked: bypass is off by default.
     - low
     - None.
     - Covered by the simulation accuracy notes below.
   * - F6
     - The controller's delays are chosen from vdd alone.
     - low
     - The deck reads the process from the kit's oxide parameter (ss and ff move it by
       0.15 nm, with no mismatch term) and interpolates the dfrtp_1 Liberty delays in vdd
       between two supplies of that process (ss at 1.60 and 1.76 V, ff at 1.65 and 1.95 V, tt at
       1.80 V). A .param cannot read the temperature, so ss takes the -40 C tables and ff the
       100 C ones.
     - Deck printout of the chosen delays: CLK to Q rise 365, 630, 258, 559 and 299 ps for tt,
       ss_cold, ff_hot, ss at 1.9 V and ff at 1.7 V. ``sim ctrl ss_cold`` and
       ``signoff sim benches/crossings.toml ctrl --corner ff_hot_low``: no phase or code error.
   * - F7
     - Power rows wait for the routed controller.
     - low
     - None now; the flow brings the controller's power.
     - ``sim power tt``: 11.0 mW fast, 4.35 mW slow, 0.42 uA down (analog part, the string's 1.08 mW included); the rows wait for the controller's power.
   * - F8
     - The ramp measurement read the input inside the sampling gates' kick, about 30 mV low.
     - high
     - The pin is read 0.2 and 0.4 ns before each sampling instant and extrapolated to it.
     - ``tclsh tests/all.tcl``: a ramp and a tone with a 29.5 mV kick at every edge give the true
       transitions and codes, and read at the crossing give every transition 29.5 mV low.
       ``make typ`` rerun with the fixed reading (0.05 LSB, tt): no gross error, worst transition
       error 0.106 LSB.

Review of the revised reference path
------------------------------------

Findings on the revised plan ("Design review of the architecture", section "Review of the
revised reference path and CI plan").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - G1
     - The string's floor is set by the reference's tracking: a 25 Ohm reference does not follow
       res_high_po over the corners.
     - high
     - The reference is specified at 5 Ohm (3.5 to 5.5 Ohm) and the switch is 1.7 Ohm at tt,
       together well under 1/40 of the 600 Ohm string.
     - ``sim ladder C``: every tap within 2.71 mV of its level at every corner, at both ends of
       the impedance window and of the supply; within 2.75 mV at the crossings.
   * - G2
     - A stiffer string alone does not remove the dip.
     - medium
     - Tap decoupling of 4.4 pF is the dynamic lever and the string the static one.
     - Covered by F2.
   * - G3
     - The power bench read the down current while the taps still charged.
     - medium
     - The down current is read from 290 ns after PD, eighteen of the open string's time
       constants at tt (16 ns with 4.4 pF a tap). The string starts near 3 mA, so at 140 ns its
       tail was still about 0.3 uA of the 0.42 uA read there.
     - ``sim power tt``: 0.145 uA after entry during auto-zero, 0.130 uA after entry during
       amplification (analog part); 11.0 mW fast and 4.35 mW slow as before. 7.3 CPU minutes.
   * - G4
     - Wake fails once decoupling holds charge across a period, and the wake bench held
       power-down too briefly.
     - medium
     - R_S C_tot is 40 ns, under 100 ns. The wake bench holds power-down for 130 ns between
       windows, eight of the open string's time constants at tt and six and a half at ss_cold
       (about 20 ns), so each release starts with the taps within about 1 mV of REFP.
     - ``sim wake ss_cold`` with the 130 ns hold: 4, 6 and 5 sample clocks in the three
       windows, 6 against 8 (5.7 CPU minutes). Before, with 80 ns: the fifth sample clock at tt
       and ff_hot and the sixth at ss_cold.
   * - G5
     - The CI arithmetic does not close.
     - high
     - The fast ramp runs whole in CI at 0.1 LSB; the slow ramp is timed and stays cut in CI.
     - Timed with the other cores busy: a fast ramp at 0.1 LSB takes 26.5 CPU minutes at ss_cold (27.8 at tt, 28.4 at ff_hot), and a slow one 37.6 CPU minutes at ss_cold (37.8 at tt, 38.7 at ff_hot), each meeting the slow rows. Three slow ramps beside the fast ones would take CI to about 270 CPU minutes, so CI cuts the slow ramp and its rows stay pending. Driving the slow array from pulse phases, the plan's fallback, is not tried yet. CI on a clean clone, 8 cores, nothing else on the machine: 35 minutes of wall time and 160 CPU minutes, SIGNOFF OPEN with function_typ met; the fast ramps (32 to 35 CPU minutes each) set the wall time.

Review of the new reference path
--------------------------------

One reviewer, given only the specification, the plan and the netlists, checked the 600 Ohm string
with 2.95 pF a tap by hand and with linear RC decks of the string, the tap caps and the plates; no
transistor netlist was simulated for this review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - K1
     - ss_cold, fast mode, taps 4 and 12: the string's tail leaves 3.0 mV at LAT against 3 mV
       budgeted (2.7 mV at tt, 2.4 mV at ff_hot).
     - medium
     - Three MIM squares a tap (4.4 pF) in place of two; the model gives 2.4 mV at ss_cold.
     - ``signoff sim benches/long.toml kickback_fast --corner ss_cold``: -0.5 mV at transition 4
       and +1.5 mV at transition 12.
   * - K2
     - The kickback bench drove slices 4 and 12 from the same gate, so only 13 gates switched
       against held open and the bench would have read about 0.4 mV low.
     - medium
     - Slices 4 and 12 each have their own CMP gate; only the slice whose transition is searched
       keeps its gate running when the others are held open.
     - In benches/kickback.spice; ``make kickback`` at tt, fast mode (``signoff sim benches/long.toml kickback_fast --corner tt``): every window held its transition.
   * - R1
     - The end segments are trimmed for 5 Ohm, so a stiffer reference is worse: at 1 Ohm the end
       taps are off by 4.7 mV.
     - medium
     - The interface states 3.5 to 5.5 Ohm, and the ladder bench checks both ends.
     - ``sim ladder C``: within 2.71 mV at 3.5, 5 and 5.5 Ohm at every corner.
   * - S1
     - The 1/40 rule does not by itself hold every tap within 3 mV at ff_hot.
     - low
     - The ladder bench reads the tap errors directly at every corner and at both supplies. The
       crossings then showed the switch's spread to be the larger term, so the switch is now
       1.7 Ohm.
     - ``sim ladder C``: 2.01, 2.71 and 2.13 mV; 2.13 to 2.75 mV at the crossings.
   * - P1
     - The string draws 1.3 mA in both modes, against the plan's 0.3 mW for slow mode.
     - low
     - None needed: the power rows count the reference's power, and slow mode keeps its margin.
     - ``sim power tt``: 11.0 mW fast, 4.35 mW slow, 0.42 uA down (analog part, the string's 1.08 mW included); the rows wait for the controller's power.
   * - W1
     - At release REFN sinks a surge of about 13 mA peak, and the plan's wake text is stale.
     - low
     - The surge is stated in the interface table.
     - ``sim wake C``: codes right from the fifth sample clock at tt and ff_hot and from the sixth at ss_cold, against 8.

Review of the drawn slice and the CI plan
-----------------------------------------

Findings of "Design review of the architecture", section "Review of the drawn slice and the CI
plan". The slice is drawn a third time for H1 to H6. Unless stated, figures are from the
extracted slice (capacitance only) with the drawn sampler and gate driver, in fast mode.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - H1
     - The quiet nets carried the channel's whole length, and the layout script routed every net
       by a general rule.
     - high
     - ``layout/slice.tcl`` places the slice in signal-flow order (local gates, sampler, C1,
       stage 1, C2, stage 2, C3, stage 3, latch and its buffer), each stage's pfets over its
       nfets, and puts every net on the channel track whose index is written for it. Control
       lines that reach several blocks run in a band under the VSS rail; the switches, dummies,
       footers and sampler gates take their gates from it on a stub from below. The script
       stops on two nets that share a track or two stubs that meet. The sampler and the gate
       driver alone follow the same rules. The planted fault is now an open via at each drop to
       the band (``tests/faults/layout_drop_open.patch``).
     - ``make layout``: slice 268.9 by 30.0 um, sampler 19.5 by 17.0 um, driver 54.0 by 16.6 um;
       0 errors in Magic's full DRC and in the kit's KLayout deck, LVS matches for all three.
       The planted fault leaves DRC clean and fails LVS (``signoff run signoff/slice.toml``).
   * - H2
     - Junctions and Miller couplings counted as much as the wire.
     - high
     - Multi-finger devices with shared drains at the kit's minimum contact distance, contacts
       on wide fingers only over their middle 1.2 um, a VSS track between each stage's input
       and output tracks. ``scripts/netcap.tcl`` prints the report in ``make layout``.
     - O1 44.9 fF in all against 90, O2 35.9 against 75, X3 30.5 against 40, PLATE 48.0
       against 50; stage inputs 7.6 to 9.2 fF of wire to ground against 15; P1L 19.5 fF against
       30; O1-O2 and O2-X3 0.001 fF. Missed: each stage input to its own output 3.8 to 4.9 fF
       against 0.5 (0.8 fF of it inside the devices), X3 22.4 fF of wire against 3, P3L 53.8
       fF against 30, LAT to REF 0.24 fF and LATB to REF, SA and SB 0.54 to 0.92 fF against
       0.2. The chain gain below is met with these.
   * - H3
     - No figure said whether the chain has gain.
     - high
     - Chain gain bench on the extracted slice, own row ``chain_gain`` in ``signoff/slice.toml``.
       The schematic with the plan's targets as fixed loads gave only 129, 44.5 and 75 V/V, so
       the amplifier was sized again for its drawn loads (C2 and C3 150 fF, narrower inverters,
       0.18 um pfets, leg B three times leg A; design failures).
     - ``signoff sim signoff/slice.toml chain_gain --corner C``: 312, 136 and 205 V/V at tt,
       ss_cold and ff_hot, against 19.4, 1.94 and 21.9 on the second drawing.
   * - H4
     - The plate's load broke the kickback budget at ss_cold.
     - high
     - Minimum shared diffusion on the sampler's gates and dummies; the tap decoupling stays
       at 4.4 pF.
     - PLATE 48.0 fF in all against 50 (``make layout``). Fast mode at ss_cold on fifteen
       extracted slices (``signoff sim benches/drawn.toml kickback_fast --corner ss_cold``):
       transition 4 shifts -1.0 mV and transition 12 +3.5 mV with the other gates closing,
       over the 3 mV budget (+2.0 mV on the schematic with the drawn loads): open. Slow mode on
       the extracted slices has not been run to its end (one case of four took 30 CPU
       minutes).
   * - H5
     - The dummy trim was void after the redraw, and P3L followed P2 too closely.
     - high
     - P3L = P3 OR P2D, with P2's fall delayed by a weak pfet (``cells/slice.spice``). A larger
       delay cost a fifth of the chain gain at ss_cold, because CMPL closes the reference gate
       only after P3L. The dummies and the sampler's nfet dummy are trimmed on the drawing.
     - ``signoff sim signoff/slice.toml p3_delay --corner C``: P3L falls 0.39, 0.53 and 0.31 ns
       after P2 at tt, ss_cold and ff_hot; stage 3's loop crosses at 1.40, 0.67 and 1.79 GHz
       (``sim az_loop C``, schematic with the drawn loads), so the delay is 3.4, 2.2 and 3.5
       closed-loop constants: short of three at ss_cold. Trip point with no mismatch: -0.72,
       -0.29 and -0.06 mV in fast mode and -0.80, -1.31 and +0.45 mV in slow mode (``offset
       --samples 0`` and ``offset_slow``): slow mode at ss_cold misses 1 mV by 0.31 mV (open).
   * - H6
     - LAT was drawn onto the latch's REF and SA.
     - medium
     - LAT and LATB run at least a track from REF, SA and SB; the latch's input pair, tail and
       cross-coupled pair are three times as wide (12, 24 and 12 um), because the drawn latch was too
       slow at ss_cold for the controller's capture (design failures).
       REF is not decoupled further.
     - ``signoff sim signoff/slice.toml latch_offset --corner C`` (stage 3's output forced, D
       read 8 ns after LAT): 37.3 mV at ss_cold and 114.6 mV at ff_hot, 0.27 and 0.56 mV at the
       input through the chain gain above. The bench leaves out the kick on stage 3's own
       output, so it reads high. Couplings in H2.
   * - H7
     - The slow rows were never measured in CI, and the CI budget was set too tight.
     - high
     - CI ramps at 0.2 LSB a conversion in both modes (75 steps, 85 conversions with lead-in and
       latency), with each transition's error printed as its bound; the lead-in is six
       conversions in place of eight. ``make typ`` and ``make corners`` keep 0.05 LSB.
     - Clean-clone CI with nothing else on the machine: 30.9 minutes of wall time, 202 CPU
       minutes. Fast ramps 15.7 to 16.4 CPU minutes each, slow ramps 21.6 to 23.4, wake 8.7 to
       9.2, power 10.0, 30 schematic offset samples 19.3, 30 extracted ones 26.1.
       slow_missing_codes 0 and slow_transitions 0.218, 0.231 and 0.207 LSB (bound) at tt,
       ss_cold and ff_hot; the fast rows 0.114, 0.117 and 0.119 LSB.
   * - H8
     - The transistor tone had no SNDR, and its worst code error was the first strobe after the
       release.
     - medium
     - ``scripts/tone.tcl`` fits a sine of the known frequency (31 cycles in 64 conversions) to
       the last 64 conversions, prints ``sndr_db`` with ``ideal_sndr_db`` (the same fit to the
       ideal codes of the sampled input), and reports the wake conversions before the record
       apart. Tested on a known sine, an ideal quantiser (25.80 dB), half amplitude, reversed
       code bits and inverted codes, and garbled input.
     - ``signoff sim benches/long.toml tone_MODE --corner C``: fast 25.86, 25.38 and 26.21 dB at
       tt, ss_cold and ff_hot against 26.06, 25.98 and 26.08 ideal; slow 25.90, 26.11 and
       25.99 dB against 25.99, 26.03 and 26.10. The worst code error over each record is 1, and
       0 or 1 over the wake conversions, which sit on transition 8. The first fast run at ss_cold
       stopped on a doubled CLK edge in the co-simulation (design failures), since fixed.
   * - H9
     - VALID strobed codes that were not yet settled after wake.
     - high
     - CODE follows every conversion from the fourth sample clock, but VALID skips the first
       three codes and first rises at the seventh sample clock, 32 ns after the string closes,
       about seven of the taps' time constants at ss_cold. Holding the taps at their levels
       through power-down was not chosen, because leakage moves them over a long sleep.
     - ``sim wake C`` in the CI above: 5, 6 and 5 sample clocks at tt, ss_cold and ff_hot, no
       strobe off the steady code at any corner, first strobe at the seventh sample clock in
       every window. Read at every sample
       clock, the ss_cold run's codes at the fourth to sixth would have been strobed under the old
       timing: 5 and 7 on the way to 8, and 14 before 15. ``sh tests/rtl/run.sh`` covers the new
       timing, and fails on the old controller in 10 of its 12 cases.

Simulation accuracy
-------------------

The whole-converter benches run with ngspice's default tolerances and KLU. On one slice, the
trip point at 1.25 V moved by up to 2 mV with the time step against a converged run
(chgtol = 1e-16, reltol = 1e-4), and device bypass added up to 2.7 mV, so bypass is off. The slice
benches (slice, offset) use the converged settings; the whole converter cannot afford them
(about four times the CPU time).
