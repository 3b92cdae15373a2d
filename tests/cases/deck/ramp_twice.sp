ramp deck with two steps
.param tclk=2.5n fast=1 step=10m
.param step=5m
.end
