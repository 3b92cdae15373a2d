# citrine-flash

citrine-flash is a 4-bit flash ADC for the burst-mode receiver of a SKY130 passive-optical-network chip. It converts 0.5 to 1.3 V (LSB = 50 mV) at 100 MS/s in fast mode and 25 MS/s in slow mode from one 1.8 V supply, and returns valid codes within eight sample clocks of leaving power-down. Fifteen comparator slices compare the input with the taps of a resistor ladder. Each comparator is three auto-zeroed, ac-coupled CMOS inverter stages with staggered release and two legs a stage (leg B runs in fast mode only), followed by a regenerative latch. A SystemVerilog controller, clocked at four times the sample rate, makes every phase and encodes the thermometer code.

Every analog block is hand-written SPICE on the SKY130 kit; the controller runs inside ngspice through d_cosim and Icarus Verilog, and drives the slices through kit `sky130_fd_sc_hd` buffers at transistor level.

## Block diagram

```
 REFP --25R--+                     CLK (4 fs)  RST_N  PD  FAST
             |                          |        |     |    |
        +----v----+  TAP[15:1]   +------v--------v-----v----v----+
        | ladder  |------------->|   citrine_ctrl (SystemVerilog) |--> CODE[3:0]
        | 2 kOhm  |     |        | phases, speed, wake, encoder  |--> VALID
        +----^----+     |        +--+------------------------^---+
 REFN --25R--+          |   TRK CMP P1 P2 P3 LAT LEGB PDN    | D[15:1]
                        |     | (kit buffers, wire load)      |
 VIN --50R--+---> trk_driver -+-> TRKN TRKP                   |
            |           |     |                               |
            +---------> slice x15: sampler -> amp -> latch ----+
```

## Results

All figures below are from the schematic (transistors in ngspice, with junction areas, estimated wire loads and MIM bottom-plate parasitics). Nothing is drawn or extracted yet, and there is no model yet. Each figure names the command that made it; `signoff sim signoff/citrine.toml BENCH --corner C` is written as `sim BENCH C`.

| row | limit | figure | run |
|---|---|---|---|
| function_typ: gross errors, fast ramp | 0 | 14 (missed) | `make typ MODE=fast` (`signoff sim benches/long.toml ramp_fast --corner tt`) |
| fast_missing_codes | 0 | 0 | same run |
| fast_transitions: worst transition error | 0.4 LSB | 1.13 LSB (missed) | same run |
| slow ramp rows | 0.4 LSB | not run | the slow ramp has not been run |
| offset_sigma, 30 samples | 5 mV | 0.89 mV (mean -1.46 mV) | `make mc` (`sim offset tt --samples 30`) |
| wake, DC inputs 0.525, 0.925, 1.275 V | 8 sample clocks | 4 at tt, ss_cold and ff_hot | `sim wake C` |
| power_fast (analog part only) | 20 mW | 10.25 mW | `sim power tt` |
| power_slow (analog part only) | 7 mW | 3.61 mW | `sim power tt` |
| power_down (analog part only) | 2 uA | 0.47 uA (entered during auto-zero), 0.36 uA (during amplification) | `sim power tt` |
| az_stability: smallest phase margin | 60 deg | 70.3 (tt), 76.6 (ss_cold), 68.5 (ff_hot) | `sim az_loop C` |
| model_agreement, sndr | 0.15 LSB, 23 dB | not built | |

The fast ramp at tt misses its rows. Its transitions, in order from 1 to 15, lie at 0.505, 0.549, 0.596, 0.644, 0.695, 0.754, 0.818, 0.895, 0.975, 1.043, 1.102, 1.156, 1.206, 1.254 and 1.297 V against 0.55 to 1.25 V in 50 mV steps: every transition below mid-scale moves down by up to 56 mV and every one above moves up by as much. This is the pattern of ladder kickback, when the other slices' plates pull their taps as CMP closes (`sim kickback tt` moves transitions 4 and 12 by -17.5 and +17.5 mV), and it is the first thing to fix. The near-Nyquist tone at tt (`make typ`, `signoff sim benches/long.toml tone_fast --corner tt`) gives codes within 2 of the ideal code of the input at each sampling instant.

The power rows still lack the controller's own power, which comes from its routed flow (not built yet), so the figures above are the analog part alone and the rows stay open. The review findings and their runs are in `doc/design_review.rst`; the design failures met so far are in `doc/failures.rst`.

Rows that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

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
| `make mc` | the offset bench on one slice, 30 fixed seeds |
| `make test` | `tclsh tests/all.tcl`, `sh tests/rtl/run.sh`, `signoff run signoff/citrine.toml` |

The whole-converter ramp is long: 100 CPU minutes at tt for 340 conversions on one ngspice thread. CI cannot give it that time at every corner, so in CI the ramp benches stop at their 2-minute budget and their rows stay on the pending list; `make typ` and `make corners` run them whole.

## Tools

| tool | use |
|---|---|
| signoff | sign-off (required); also runs single benches while designing (`signoff sim`) |
| ngspice 45 with XSPICE d_cosim (ivlng) | every circuit simulation |
| Icarus Verilog 13 | the controller inside ngspice, and its directed tests |
| Yosys (read_slang) | synthesis check of the controller |
| tclsh 8.6 with tcllib and tcltest | measurements and their tests |
| SKY130 kit under `$PDK_ROOT` (sky130A) | devices and `sky130_fd_sc_hd` cells |

`.ci/run` installs make, Tcl and tcllib from Debian and checks that the machine's own tools are there.

## Files

| path | contents |
|---|---|
| `cells/` | one subcircuit a file: ladder, trk_driver, sampler, amp, latch (leaves), slice and adc_core (levels above) |
| `rtl/` | controller and its d_cosim wrapper |
| `benches/` | ngspice decks; `converter.spice`, `ramp.spice` and `tone.spice` are shared bodies |
| `scripts/` | Tcl measurements (`ramp.tcl`, `tone.tcl`, `wake.tcl`, `margin.tcl`, shared `codes.tcl`) |
| `tests/` | tcltest tests with their inputs in `tests/cases/`, controller tests in `tests/rtl/`, planted faults in `tests/faults/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and design failures |
