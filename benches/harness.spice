* track-and-hold bench harness

* common-mode reference and bias current
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k
ccm vcm 0 10p
iref_source 0 iref 10u

* mode levels, set by each bench as track and zero (1 or 0)
vtrack track_source 0 {track*vdd}
rtrack track_source track_en 1k
vzero zero_source 0 {zero*vdd}
rzero zero_source zero_en 1k

* input source impedance
rinp inp_source inp 100
rinn inn_source inn 100

* clock source impedance
rphi1 phi1_source phi1 100
rphi1e phi1e_source phi1e 100
rphi2 phi2_source phi2 100

* next stage
xnext_p outp loadp phi2 vdd 0 bootstrap_switch
xnext_n outn loadn phi2 vdd 0 bootstrap_switch
xload_p loadp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xload_n loadn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xreset_gate phi1 vcm reset_gate vdd 0 gate_booster
xreset_p loadp reset_gate vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n loadn reset_gate vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
