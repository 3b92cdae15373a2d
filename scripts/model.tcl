source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

# The near-Nyquist tone of the transistor bench, 31 cycles in 64 conversions in fast mode, run on
# the model with the parameters of this corner's block runs and fitted by the same measurement.
set folder [model::folder]
set vdd [model::vdd]
set parameters [model::blocks $folder]

set binary [model::compile $folder]
set data [file join $folder model_tone.dat]
model::simulate $binary $parameters $data +signal=tone +fast=1 +cycles=31 +record=64 +vdd=$vdd
model::echo [model::script tone.tcl -vdd $vdd -cycles 31 -record 64 $data]
