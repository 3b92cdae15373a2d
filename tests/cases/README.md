# Test inputs

Every `*.dat` file in this folder and in the `margin_*` folders is generated: `make_cases.tcl` wrote them (`tclsh tests/cases/make_cases.tcl` remakes them all). They are synthetic signals in the format that ngspice's `wrdata` writes, a header line of names and then numbers, so they carry no comment line of their own. It also writes the `netcap_*.spice` netlists, flat capacitance-only netlists in the form that `signoff extract` writes. `helpers.tcl` holds the procedures the tests share.

The `datasheet/` folder holds short records written by hand in the forms that a sign-off run leaves: `values.csv`, a limits file, ramp and wake logs and a sweep table and a model record table (`model_worst.csv`), with garbled copies that must fail.

The `flow/` folder holds reports written by hand in the forms that `flow/report.tcl` and the detailed router leave: a slack table for each corner and check, the two power tables, the cell usage, the core size and an empty route report, with variants that name two path groups in both orders, two route violations, and garbled or cut copies that must fail.

`logic_params.txt` is written by hand: a parameter file for the real-number model with tap errors of a few mV, trip offsets that differ between the modes, tracking and decision delays and a 4.6 ns wake constant, which the logic bench reads.

The `ctrl_spice/` folder is written by hand for the netlist converter: `counter.v`, a small netlist in the form that Yosys's `write_verilog -noattr` writes, `cells.spice`, the pin lines of five kit cells in the kit's order, and copies of `counter.v` that are each spoiled in one way and must fail.

The block-run and model cases are written by hand:

- `blocks_a/` and `blocks_b/` hold the three logs of one block run (`ladder.log`, `slice_fast.log`, `slice_slow.log`) with the slowest wake and decision and the largest regeneration at different taps. `blocks_missing`, `blocks_garbled`, `blocks_twice`, `blocks_notime` and `blocks_overdrive` are copies of `blocks_a` with one figure dropped, made nan, printed twice, the analysis time dropped or the overdrives out of order, and must fail.
- `params_ideal.txt` is a model parameter file of an ideal converter, and `params_crowded.txt` one whose taps are crowded as one ladder segment ten times its length would crowd them (TAP8 at 0.756 V, TAP9 at 1.076 V). The other `params_*.txt` files are copies with one line missing, doubled, garbled, unknown or nan, and must fail.
- `deck/` holds small decks for flattening, the controller's timing parameters, the ramp's step and two ngspice runs, one of which fails a measure.
