# citrine-flash

citrine-flash is a 4-bit flash ADC for the burst-mode receiver of a SKY130 passive-optical-network chip. It converts 0.5 to 1.3 V (LSB = 50 mV) at 100 MS/s in fast mode and 25 MS/s in slow mode from one 1.8 V supply, and returns valid codes within eight sample clocks of leaving power-down. Fifteen comparator slices compare the input with the taps of a resistor ladder. Each comparator is three auto-zeroed, ac-coupled CMOS inverter stages with staggered release and two legs a stage (leg B runs in fast mode only), followed by a regenerative latch. A SystemVerilog controller, clocked at four times the sample rate, makes every phase and encodes the thermometer code.

Every analog block is hand-written SPICE on the SKY130 kit; the controller runs inside ngspice through d_cosim and Icarus Verilog, and drives the slices through kit `sky130_fd_sc_hd` buffers at transistor level.

## Block diagram

```
 REFP --5R---+                     CLK (4 fs)  RST_N  PD  FAST
             |                          |        |     |    |
        +----v----+  TAP[15:1]   +------v--------v-----v----v----+
        | ladder  |------------->|   citrine_ctrl (SystemVerilog) |--> CODE[3:0]
        | 600 Ohm |     |        | phases, speed, wake, encoder  |--> VALID
        | 4.4 pF  |     |        +--+------------------------^---+
        | a tap   |     |           |                        |
        +----^----+     |           |                        |
 REFN --5R---+          |   TRK CMP P1 P2 P3 LAT LEGB PDN    | D[15:1]
                        |     | (kit buffers, wire load)      |
 VIN --50R--+---> trk_driver -+-> TRKN TRKP                   |
            |           |     |                               |
            +---------> slice x15: sampler -> amp -> latch ----+
```

## Results

All figures below are from the schematic (transistors in ngspice, with junction areas) unless a row says otherwise. The converter runs on the schematic slice loaded with the wire and plate capacitance that the extraction of the drawn slice gives (`cells/slice_loaded.spice`); the drawn slice itself is signed off in `signoff/slice.toml` (below), and one fast ramp has run on fifteen extracted slices outside CI. The sndr row comes from the real-number model, the logic and flow rows from the controller's RTL and its routed layout. Each figure names the command that made it; `signoff sim signoff/citrine.toml BENCH --corner C` is written as `sim BENCH C`. The ramps below ran at 0.2 LSB a conversion (CI's resolution), so each transition error is printed as a bound: the midpoint's distance from its ideal point plus half the 10 mV gap, which can only read worse than the truth.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| function_typ, function: gross errors, fast ramp | 0 | 0 | 0 | 0 | `sim ramp_fast C` |
| fast_missing_codes | 0 | 0 | 0 | 0 | same runs |
| fast_transitions: worst transition error (bound) | 0.4 LSB | 0.287 LSB | 0.121 LSB | 0.311 LSB | same runs |
| fast_transitions_stretch (printed, gates nothing) | 0.3 LSB | met | met | missed by 0.011 LSB | same runs |
| slow_missing_codes | 0 | 0 | 0 | 0 | `sim ramp_slow C` |
| slow_transitions: worst transition error (bound) | 0.4 LSB | 0.192 LSB | 0.171 LSB | 0.210 LSB | same runs |
| offset_sigma, 30 samples | 5 mV | 0.85 mV | | | `make mc` (`sim offset tt --samples 30`) |
| wake, DC inputs 0.525, 0.925, 1.275 V | 8 sample clocks | 5 | 6 | 5 | `sim wake C` |
| wake_strobes (own row): strobes after a release whose code is not the steady one | 0 | 0 | 0 | 0 | same runs; VALID first rises at the seventh sample clock in every window |
| power_fast: whole converter, controller as its synthesised netlist in kit cells | 20 mW | 15.59 mW (controller 0.54 mW) | | | `sim power tt` |
| power_slow: the same | 7 mW | 5.02 mW (controller 0.13 mW) | | | same run |
| power_down: the same, read 290 ns after PD with CLK stopped | 2 uA | 0.218 uA entered during auto-zero (controller 0.005 uA), 0.207 uA during amplification | | | same run |
| az_stability: smallest phase margin | 60 deg | 77.7 | 82.5 | 77.2 | `sim az_loop C` |
| ladder_taps (own row): worst tap error, reference 3.5 to 5.5 Ohm, supply 1.7 and 1.9 V | 3 mV | 2.01 mV | 2.71 mV | 2.13 mV | `sim ladder C` |
| ctrl_phases, ctrl_codes (own rows): controller in ngspice through its kit buffers | 0 | 0 | 0 | 0 | `sim ctrl C` |
| kickback (no row, 3 mV budgeted): shift of transitions 4 / 12, fast mode | | -1.5 / +1.0 mV | -1.5 / +2.0 mV | -2.0 / +1.0 mV | `make kickback` (`signoff sim benches/long.toml kickback_fast --corner C`) |
| kickback (no row, 3 mV budgeted): shift of transitions 4 / 12, slow mode | | -1.5 / +1.5 mV | -1.0 / +1.0 mV | -1.0 / +0.5 mV | `make kickback` (`kickback_slow`) |
| ladder mismatch, 30 seeds (no row): worst tap error | | 0.48 to 1.46 mV at 5 Ohm (sigma 0.21 mV), at most 2.95 mV at 3 Ohm | | | `make mc` (`sim ladder tt --samples 30`), run with the first switch (6.9 Ohm) and a 3 to 6 Ohm window |
| model_agreement: difference of the worst transition errors, model against transistors, same ramp | 0.15 LSB | 0.008 LSB (0.287 / 0.279) | 0.009 LSB (0.121 / 0.112) | 0.035 LSB (0.311 / 0.275) | `sim ramp_fast C` |
| sndr: model, fast mode, near-Nyquist tone, block-run parameters of the corner | 23 dB | 26.06 dB | 25.30 dB | 25.67 dB | `sim model C` |
| logic_bench: failed checks of the controller around the model, in Icarus (25834 checks, ideal model and `tests/cases/logic_params.txt`) | 0 | 0 | | | `sim logic` (`make logic`) |
| logic_reset: outputs unknown after reset (72 checked) | 0 | 0 | | | same run |
| flow_violations: routed controller, detailed routing | 0 | 0 | | | `sim flow` (`make flow`) |
| flow_setup_slow, flow_hold_slow: worst slack at ss_n40C_1v60, 5 % derate | 0 ns | 0.064 ns, 0.517 ns | | | same run |
| flow_setup_fast, flow_hold_fast: worst slack at ff_n40C_1v95, 5 % derate | 0 ns | 0.695 ns, 0.142 ns | | | same run |

The figures above come from the clean-clone CI of the commit that holds VIN's last value in the model's sampler (`.ci/run`, empty HOME, 8 cores, nothing else on the machine), which ended SIGNOFF PASS for both configurations with all four planted faults caught. It took 43.7 minutes of wall time. The fast ramp bench took 12.5 to 13.2 CPU minutes on its transistor ramp and 2.4 on its block runs at each corner, each slow ramp 17.4 to 18.8, each wake run 6.6 to 7.0, each model bench about 2.5 and the power run 17.3 CPU minutes. The flow's CPU time was not read from that run; on its own (`sim flow`) it took 2.1 CPU minutes. In the fast ramps transition 1 reads 9.3 mV (tt) and 10.5 mV (ff_hot) above its ideal point (0.55 V), while transitions 2 to 15 lie within 0.9 mV of theirs and every transition at ss_cold within 1.1 mV. The ramp reaches transition 1 in its third conversion after the lead-in, but the lead-in is not the cause: a fast ramp at tt in 2.5 mV steps puts transition 1 between 0.5525 and 0.555 V (+2.5 to +5 mV) with a lead-in of 6 conversions and of 14 alike (`benches/ramp_fast_fine.sp` with its step and lead-in changed, run once at tt outside CI and not committed), so most of the 9.3 mV is the 10 mV step of CI's ramp, which a bound can only read as worse. 

### Near-Nyquist tone

The tone bench drives 31 cycles in 64 conversions, 0.39 V peak about 0.9 V, and fits a sine of that frequency to the last 64 codes (`scripts/tone.tcl`). `ideal_sndr_db` is the same fit to the ideal codes of the sampled input, an ideal 4-bit quantiser's figure for this record. The tone has no row; the specification's SNDR row comes from the model. Runs: `signoff sim benches/long.toml tone_MODE --corner C` (schematic), on the present netlists with the controller taking D at s1.

| mode | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| fast | sndr_db (ideal) | 25.58 dB (26.15) | 25.17 dB (25.74) | 25.99 dB (25.96) |
| fast | worst code error in the record, wake conversions apart | 1, 1 | 1, 1 | 1, 1 |
| slow | sndr_db (ideal) | 26.07 dB (26.24) | 25.99 dB (25.76) | 26.08 dB (26.07) |
| slow | worst code error in the record, wake conversions apart | 1, 1 | 1, 0 | 1, 1 |

The wake conversions see 0.9 V, exactly transition 8, so a code of 7 or 8 is right there. A fast tone took 11.8 to 13.8 CPU minutes and a slow one 18.2 to 19.0, with the model's and the controller's runs beside them.

The converter has also run once on fifteen extracted slices and the extracted gate driver, at tt, outside CI (`make layout`, which ends with `signoff sim benches/drawn.toml ramp_fast --corner tt`): no gross error, no missing code and a worst transition error of 0.210 LSB (bound), in 36 CPU minutes with seven other runs beside it. The transitions lie 0 to 5.5 mV below their ideal points, the shift growing from tap 2 to tap 15; its cause is not measured yet, and the sampler's level-dependent step (R8, still open) is the likely one. That run used the latch before its last widening, 2.0 um on the sampler's nfet dummy and 1.6 um on XD1; it is not a row.

The kickback runs above use the present netlists, on the schematic with the drawn loads, and took about 25 CPU minutes each in fast mode. On fifteen extracted slices at ss_cold in fast mode (`signoff sim benches/drawn.toml kickback_fast --corner ss_cold`, part of `make kickback`) transition 4 shifts -1.0 mV and transition 12 +3.5 mV, over the 3 mV that the tap decoupling was sized for; slow mode on the extracted slices has not been run to its end. A whole CI holds three fast and three slow ramps at 0.2 LSB. On fifteen extracted slices a fast ramp takes about twice the CPU time of one on the schematic, so moving every converter row onto them would take CI past the plan's 45 minutes; the rows stay on the schematic slice with the extracted loads, and the layout item stays open. The review findings and their runs are in `doc/design_review.rst`; the design failures met so far are in `doc/failures.rst`.

### Real-number model

`model/citrine_adc.sv` is the converter for the chip's own simulations: the controller's RTL around a real-number ladder and fifteen comparator slices, with fifteen thresholds, the tracking lag and aperture of the sampler, the decision delay and its growth at small overdrive in each mode, and the wake of the taps after power-down. It runs in Icarus and reads its parameters from a file that block runs write (`scripts/blocks.tcl`): the ladder alone running, down and released, and three slices at taps 1, 8 and 15 in both modes, with the trip point by bisection, the decision delay at 20 mV and 1 mV of overdrive and the tracking lag from input ramps. Both benches that run the model repeat the block runs at their own corner, about 2.5 CPU minutes. `doc/model.rst` describes the model, its parameters and their runs.

With the ladder fault of `tests/faults/ladder_segment_length.patch` (one inner segment drawn at ten times its length) applied to a copy, the block runs place tap 8 at 0.810 V and tap 9 at 1.028 V, and the model's tone falls to 16.09 dB at tt and 16.14 dB at ss_cold (`sim model C` on the patched copy), so the sndr row catches it.

`make model` runs the long records on the model with each corner's block-run parameters (`doc/model/`). At 0.01 LSB a conversion the model's worst transition error is 0.069 to 0.129 LSB in fast mode and 0.053 to 0.133 LSB in slow mode over the corners, and its SNDR stays between 25.28 and 26.09 dB from 0.3 MHz to near Nyquist in both modes, falling by about 0.6 dB towards Nyquist only in fast mode at ss_cold (model, from the parameters of the clean-clone CI's model benches). The model leaves out mismatch, noise and the kickback of the other fourteen plates.

### Controller

The controller takes D at s1, two periods after LAT rises, because the latches hold their decisions until LAT falls and one period did not fit the slow corner (design failures). `logic/citrine_logic_tb.sv` checks the controller around the model in Icarus, once with the ideal model and once with `tests/cases/logic_params.txt`: codes against inputs across the range, VALID strobes, the three-sample latency, wake within eight sample clocks, power-down with CLK stopped, a FAST change while down, bubbles, unknown and late decisions and reset. The reset test counts every output that is unknown after reset. The planted logic fault (`tests/faults/logic_majority_term.patch`, one term of the bubble correction's majority dropped) gives 476 failed checks. `make logic-netlist` runs both benches on the synthesised netlist with the kit's functional cell models, with no failure.

`flow/run.sh` takes the controller through the kit's stock OpenROAD flow on sky130hd at 400 MHz with a 5 % derate and times the routed design at ss_n40C_1v60 and ff_n40C_1v95, which bound the specification's supply and temperature range from outside. D and the encoder (the four periods between two s0 edges) are multicycle paths in `flow/constraint.sdc`, and the eight flops that drive phase ports take the clock one tree level early, because P1 to P3 pass an inverter after their flops. In the flow bench routing leaves no violation, and the routed controller has 299 cells in a 9864.5 um2 core. With the typical Liberty and OpenSTA's default activity (0.1 transitions a period at each input) report_power gives 3.00 mW at 400 MHz, 0.75 mW at 100 MHz and 0.0008 uA of leakage. That is more than the 0.54 and 0.13 mW that the power bench measures on the unrouted netlist at transistor level, which has no clock tree or wires and whose clock pins (about 99 fF) are charged by the receiver's clock gate. Even the routed figure leaves the power rows inside their limits (18.6 and 5.77 mW). The benches give every phase a single flop's clock-to-output delay, while in the routed design P1 to P3 arrive 0.09 to 0.10 ns after the other phases at the slow corner; the converter benches have not been rerun with that skew.

### Amplifier sizing

`make sweep` runs one amplifier stage of the present design (pfet 0.18 um, leg B three times leg A, half-width footers, 150 fF coupling MIM and the drawn loads of 21.9 fF at the gate, 24.0 fF at the output and 3.8 fF between them) at the cell's stage current of 139 uA over m = 0.8 to 3 and L = 0.25, 0.35 and 0.5 um at every corner, and writes `doc/sweep/CORNER.csv` (schematic). The point of least spread of A1 and Td over the corners that keeps the feedback switch's 0.15 V of overdrive and the chain's gain is m = 3, L = 0.5 um (A1 spread 31 %, Td spread 144 %). The cell keeps m = 1.87, L = 0.35 um (53 % and 158 %), because the least-spread point has t1 = Td/Av of 596, 1219 and 390 ps at tt, ss_cold and ff_hot against 292, 653 and 187 ps, and a chain twice as slow does not take 2.5 mV to the latch within the fast slot. At the present point T_pd(3) of eq. (3) of "Optimization of Chopper Amplifiers for Speed and Gain" (Section II) is 1.75, 3.92 and 1.12 ns; the optimum N is 5 at every corner, and N = 3 is about 12 % slower, on the broad minimum.

### Noise

`benches/noise.sp` estimates one slice's input-referred noise (`signoff sim signoff/citrine.toml noise --corner C`, schematic). ngspice has no periodic noise analysis and its devices are silent in transient, so the bench freezes the slice in three states of the conversion and runs `.noise` in each, every state with its own tap impedance. These are estimates, not rows.

| term | tt | ss_cold | ff_hot |
|---|---|---|---|
| amplifying chain, 200 MHz of bandwidth (spot density) | 97 uV (6.9 nV/rtHz) | 120 uV (8.5 nV/rtHz) | 101 uV (7.2 nV/rtHz) |
| stage 1 release (226, 200 and 255 uV held on its gate, over a tap-to-gate coupling of 0.146, 0.148 and 0.163 at 10 MHz) | 1553 uV | 1353 uV | 1565 uV |
| sampling | 229 uV | 202 uV | 257 uV |
| total, rms | 1573 uV | 1374 uV | 1590 uV |

The noise that stage 1's gate holds when its feedback switch opens dominates, because it reaches the input divided by the small coupling from the tap to that gate. The total, about 1.6 mV rms, is 0.03 LSB.

### Drawn slice

`make layout` draws the comparator slice in Magic from the kit's device generators (`layout/slice.tcl`), and in the same session the sampler and the gate driver alone, which the offset bench also instantiates (fourteen more samplers, one driver). The slice is drawn in signal-flow order: the local gates, the sampler, C1, stage 1, C2, stage 2, C3, stage 3, the latch and its buffer. Nfets stand on the VSS rail and pfets hang from the VDD rail, each stage's pfets over its nfets, and every net inside the slice runs on the metal3 channel track whose index the script writes for it, with a VSS track between each stage's input and output. Control lines that reach several blocks run in a band of tracks under the VSS rail, and the switches, dummies, footers and sampler gates take their gates from it on a stub from below, so no switching line enters the channel beside a quiet net. Wide devices have an even number of fingers with shared drains at the kit's minimum contact distance. The script stops when two nets share a stretch of track or two stubs meet. The slice is 268.9 by 30.0 um, the sampler 19.5 by 17.0 um and the driver 54.0 by 16.6 um. All three cells have 0 errors in Magic's full DRC and in the kit's KLayout deck, and netgen LVS matches each schematic (`make layout-check`, the part of `make layout` that sign-off runs).

`signoff run signoff/slice.toml` judges the drawn slice: DRC, LVS and capacitance extraction of the three cells, the extracted slice's offset over 30 fixed-seed samples at tt against 5 mV (with the drawn sampler and gate driver in the bench) and the chain gain row, at least 100 V/V at every corner in fast mode. In the clean-clone CI it ends SIGNOFF PASS: the 30 samples give 0.70 mV sigma (mean -0.81 mV, -2.13 to +0.64 mV), and the planted layout fault is caught. Stage 3's output moves 312, 136 and 205 mV per mV of input where LAT rises at tt, ss_cold and ff_hot on the extracted slice (`signoff sim signoff/slice.toml chain_gain --corner C`), against 19.4, 1.94 and 21.9 on the second drawing. The planted layout fault (`tests/faults/layout_drop_open.patch`, an open via at every drop from the channel to the control band) leaves DRC clean and fails LVS. With no mismatch the extracted slice trips -0.72, -0.29 and -0.06 mV from VREF at tt, ss_cold and ff_hot in fast mode and -0.80, -1.31 and +0.45 mV in slow mode (`signoff sim signoff/slice.toml offset --corner C --samples 0` and `offset_slow`); slow mode at ss_cold misses the plan's 1 mV. P3L, which releases stage 3, falls 0.39, 0.53 and 0.31 ns after P2 (`p3_delay`), and the latch's own decision offset, with stage 3's output forced, is 37.3 mV at ss_cold and 114.6 mV at ff_hot, 0.27 and 0.56 mV referred to the input (`latch_offset`, D read 8 ns after LAT; forcing stage 3's output leaves its own kick out, so the bench reads high). `make layout` prints each quiet net's capacitance from the extraction beside the plan's targets (`scripts/netcap.tcl`): O1 44.9 fF in all against 90, O2 35.9 against 75, X3 30.5 against 40 and PLATE 48.0 against 50 are met, while each stage's input to its own output (3.8 to 4.9 fF against 0.5), X3's wire (22.4 fF against 3), P3L (53.8 fF against 30) and LAT and LATB to REF, SA and SB (up to 0.92 fF against 0.2) are missed, 9 of the 21 targets. The earlier drawings and the changes that the third one needed (the amplifier sized again for its drawn loads, a local delay for stage 3, a faster latch, a new dummy trim) are in `doc/failures.rst`. The layout is shown in `doc/slice_layout.png`.

### Crossings

The short benches were run once at four crossings of the ranges (`doc/crossings.rst`). The ladder first missed its 3 mV there (4.6 to 5.3 mV), because its 6.9 Ohm power-down switch moves with supply and process while the string moves with res. The switch is now 1.7 Ohm and the reference window 3.5 to 5.5 Ohm, which puts every tap within 2.75 mV at all seven corners and crossings (`signoff sim benches/crossings.toml ladder --corner C`), and the ladder row now runs at both ends of the supply. The slice bench's wrong decisions at the crossings are those it makes at the corners too (the open sampler-charge failure).

The datasheet, `doc/datasheet.rst`, with its plots, was written by `make datasheet` (`scripts/datasheet.tcl`) from the clean-clone CI run named above, the noise runs of the same commit and the records in `doc/`.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Interface

| pin | dir | use |
|---|---|---|
| VIN | in | 0.5 to 1.3 V (LSB = 50 mV); the benches drive it through 50 Ohm |
| REFP, REFN | in | 1.3 V and 0.5 V with 10 pF of decoupling at each pin. The source impedance must lie between 3.5 and 5.5 Ohm, because the string's end segments are trimmed for 5 Ohm and each Ohm off moves the end taps by about 1.3 mV. The string draws 1.34 mA at tt (1.20 mA at ss_cold, 1.51 mA at ff_hot). At each release from power-down REFN sinks the charge of the tap capacitors, about 26 pC (by hand) |
| CLK | in | 400 MHz (fast) or 100 MHz (slow), four clocks a conversion |
| RST_N | in | asynchronous reset of the controller, active low |
| PD | in | 1 puts the converter in power-down at once, with or without CLK. CLK must be stopped while PD is high: with CLK running, the controller's flops draw current at every edge and the power-down current is far over the specification's 2 uA |
| FAST | in | 1 selects 100 MS/s and leg B; read at each release from power-down |
| CODE[3:0], VALID | out | one code a sample clock, three sample clocks after its sampling instant; VALID is a one-period strobe. After a release from power-down, CODE follows the conversions from the fourth sample clock (the 16th CLK rise after PD falls), and VALID first rises at the seventh (the 28th CLK rise) with the fourth conversion's code. The first three codes are not strobed, because the taps and the amplifiers are still settling from power-down, and they can read any value |
| VDD, VSS | | 1.7 to 1.9 V |

The ramp measurement reads the input pin 0.2 ns and 0.4 ns ahead of each sampling instant and extrapolates to the instant, because the fifteen sampling gates kick the pin about 30 mV low for some 140 ps as TRKN falls.

## Sign-off

The project is judged by `signoff`, the sign-off command installed on the machine. It is a required tool: the project builds circuits, benches, logic and measurements, and `signoff run signoff/citrine.toml` judges them against the locked limits in `signoff/citrine.limits.toml` (a copy of the specification's lock, never edited). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Two commands do the set-up and the work on a fresh machine:

```
make typ            # whole converter at tt, fast mode (MODE=slow for slow mode): ramp and tone, transitions and codes
make test           # Tcl measurement tests, controller tests, then signoff run
```

| target | what it runs |
|---|---|
| `make rtl` | compiles the controller for d_cosim (build/rtl/citrine_ctrl.vvp) |
| `make typ MODE=fast\|slow` | the ramp and the near-Nyquist tone at tt |
| `make corners MODE=fast\|slow` | the same benches at tt, ss_cold and ff_hot |
| `make kickback` | the kickback benches in both modes at every corner, then both modes at ss_cold on fifteen extracted slices (`benches/drawn.toml`) |
| `make mc` | the offset bench on one slice and the ladder bench, 30 fixed seeds each; prints each offset, their mean and sigma (`scripts/samples.tcl`) |
| `make model` | the model bench at every corner, then the model's long records from those parameters: every transition at 0.01 LSB a conversion and SNDR against input frequency in both modes (`doc/model/*.csv`, `doc/model_spectrum.png`, `scripts/model_records.tcl`) |
| `make logic` | the controller's self-checking bench around the real-number model and its reset test, in Icarus (`logic/run.sh`); `make logic-netlist` runs both on the synthesised controller |
| `make flow` | the controller through the kit's stock OpenROAD flow on sky130hd (`flow/run.sh`), in `build/orfs` |
| `make ctrl-netlist` | synthesises the controller with Yosys onto the kit's cells and writes it as one subcircuit of kit cells for the power bench (`scripts/ctrl_spice.tcl`) |
| `make power` | the power bench at tt, with the controller's netlist |
| `make datasheet RUN=...` | the noise bench at every corner, then `doc/datasheet.rst` and its plots from the last sign-off run in `build/signoff` and the records in `doc/` (`scripts/datasheet.tcl`) |
| `make sweep` | the amplifier stage's sweep of V1, A1, Av and Td against m and L at every corner, written to `doc/sweep/CORNER.csv`, and the choice of m and L |
| `make layout` | `make layout-check`, then the fast ramp at tt on fifteen extracted slices (`benches/drawn.toml`, about 36 CPU minutes) |
| `make layout-check` | draws the comparator slice, the sampler and the gate driver in Magic (`layout/slice.tcl`), checks each with Magic DRC, the kit's KLayout deck and netgen LVS, and prints the quiet nets' capacitance from the extraction beside the plan's targets; `make draw` only draws |
| `make test` | `tclsh tests/all.tcl`, `sh tests/rtl/run.sh`, `make logic-netlist`, `make ctrl-netlist`, `make layout-check`, `signoff run signoff/slice.toml`, `signoff run signoff/citrine.toml` |

The whole-converter ramps are long: at 0.2 LSB a conversion a fast ramp takes 16 to 20 CPU minutes on one ngspice thread and a slow one 22 to 25 (the last two CIs), so CI runs both at that resolution at every corner, while `make typ` and `make corners` run 0.05 LSB (`-D resolution=fine`) and print the tone's SNDR beside its codes. `make kickback` runs the kickback benches (transitions 4 and 12 with the other CMP gates closing against held open) in both modes at every corner.

## Tools

| tool | use |
|---|---|
| signoff | sign-off (required); also runs single benches while designing (`signoff sim`) |
| ngspice 45 with XSPICE d_cosim (ivlng) | every circuit simulation |
| Icarus Verilog 13 | the controller inside ngspice, and its directed tests |
| Yosys (read_slang) | synthesis check of the controller, and its netlist in kit cells for the power bench |
| OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`, sky130hd) | the controller's place and route and its timing at the slow and fast corners |
| gnuplot | the datasheet's and the model's plots |
| tclsh 8.6 with tcllib and tcltest | measurements and their tests |
| SKY130 kit under `$PDK_ROOT` (sky130A) | devices and `sky130_fd_sc_hd` cells |
| Magic 8.3, netgen 1.5, KLayout 0.30 | `make layout`: drawing, DRC, extraction and LVS of the slice, and its picture |

`.ci/run` installs make, Tcl, tcllib and gnuplot from Debian and checks that the machine's own tools are there, OpenROAD and its flow scripts among them.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a file: ladder, trk_driver, sampler, amp, latch (leaves), slice and adc_core (levels above) |
| `rtl/` | controller and its d_cosim wrapper |
| `model/` | the real-number model (`citrine_front.sv`, `citrine_adc.sv`) and its ramp and tone testbench |
| `logic/` | the controller's self-checking bench around the model, its reset test and the script that runs both |
| `flow/` | the controller's OpenROAD flow: configuration, constraints, the step after the clock tree, the report session and its reader |
| `benches/` | ngspice decks; `converter.spice`, `ramp.spice`, `tone.spice`, `kickback.spice` and `slice_bench.spice` (the slice benches' surroundings) are shared bodies, `converter_analog.spice` is the converter without its controller, `blocks_*.spice` are the model's block runs, and `long.toml` runs the long benches without the CI time-outs |
| `scripts/` | Tcl measurements (`ramp.tcl`, `tone.tcl`, `wake.tcl`, `margin.tcl`, `samples.tcl`, shared `codes.tcl`), the drawn slice's capacitance report (`netcap.tcl`), the model's block runs and benches (`blocks.tcl`, `model.tcl`, `ramp_agreement.tcl`, `model_records.tcl` with `deck.tcl`, `params.tcl`, `model_runs.tcl`), the controller netlist converter (`ctrl_spice.tcl`), the sweep's chooser and the datasheet generator (`datasheet.tcl`, `records.tcl`) |
| `tests/` | tcltest tests with their inputs in `tests/cases/`, controller tests in `tests/rtl/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `layout/` | the Magic script for the slice, sampler and gate driver, their DRC and LVS script and the picture script |
| `doc/` | the datasheet and its plots (written by `make datasheet`), the model's description and records (written by `make model`), design review table, design failures, crossing runs, the sweep's CSVs (written by `scripts/sweep.tcl`) and the slice's picture |
