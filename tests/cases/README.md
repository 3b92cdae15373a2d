# Test inputs

Every `*.dat` file in this folder and in the `margin_*` folders is generated: `make_cases.tcl` wrote them (`tclsh tests/cases/make_cases.tcl` remakes them all). They are synthetic signals in the format that ngspice's `wrdata` writes, a header line of names and then numbers, so they carry no comment line of their own. `helpers.tcl` holds the procedures the tests share.
