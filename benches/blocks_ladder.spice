* LADDER ALONE
* The including deck sets pd_release, the time at which the controller's PDN output starts to rise.

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 1.3
RREFP refp_src refp 5
CREFP refp 0 10p
VREFN refn_src 0 0.5
RREFN refn_src refn 5
CREFN refn 0 10p

* POWER-DOWN RELEASE
* PDN reaches the ladder's switch through its kit buffer and trunk wire, as in the array.
VPDN pdn_src 0 PWL(0 0 {pd_release} 0 {pd_release + 170p} {vdd})
XBUF_PDN pdn_src 0 0 vdd vdd pdn_buf sky130_fd_sc_hd__buf_8
RW_PDN pdn_buf pdn 55
CW_PDN pdn 0 12f

XLADDER refp refn pdn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ vdd 0 ladder
