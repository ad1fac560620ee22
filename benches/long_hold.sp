long-hold bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include supply.spice
.include clocks.spice

* normal mode for the lead-in and one track phase, then a hold of 63 periods more
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice

* bench harness with track_en from the controller's levels
* track_en falls and rises with phi2, as the controller's register drives it. It falls at the hold
* after the last track phase (2.05 us) and rises again after the periods without track that the
* controller's bench recorded (63, at 8.35 us).
.include controller_levels.spice
.param long_hold_rise={2.05u + (long_hold_periods - long_hold_track_periods) * 100n}
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k
ccm vcm 0 10p
iref_source 0 iref 10u
vtrack track_source 0 pwl(0 {vdd} 2.0499u {vdd} 2.0501u 0 {long_hold_rise - 0.1n} 0 {long_hold_rise + 0.1n} {vdd})
rtrack track_source track_en 1k
vzero zero_source 0 0
rzero zero_source zero_en 1k
rinp inp_source inp 100
rinn inn_source inn 100
rphi1 phi1_source phi1 100
rphi1e phi1e_source phi1e 100
rphi2 phi2_source phi2 100
xnext_p outp loadp phi2 vdd 0 bootstrap_switch
xnext_n outn loadn phi2 vdd 0 bootstrap_switch
xload_p loadp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xload_n loadn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xreset_gate phi1 vcm reset_gate vdd 0 gate_booster
xreset_p loadp reset_gate vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_n loadn reset_gate vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 Vpp differential sine of the sine bench, which the held output must not follow
.param frequency=1.09375meg
vinp inp_source 0 dc 0.9 sin(0.9 0.25 {frequency})
vinn inn_source 0 dc 0.9 sin(0.9 -0.25 {frequency})

.save v(outp) v(outn) v(inp_source) v(inn_source) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n) v(track_en)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run the 2 us lead-in and the 64-period long hold
tran 0.5n 8.4u
wrdata long_hold.dat v(outp) v(outn) v(inp_source) v(inn_source) v(vcm) v(xdut.ctl1) v(xdut.ctl2p) v(xdut.ctl2n) v(track_en)
.endc
.end
