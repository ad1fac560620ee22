* hold phase with its loops opened for probes

* The top with its loops opened for probes: at each OTA output (differential loop)
* and at each common-mode control node, between the CMFB network and the OTA.
xclocks phi1 phi1e phi2 track_en zero_en c_in c_zero c_top c_flip c_short c_cm1 c_cm2 vdd 0 clock_driver
xboost_top c_top vcm gtop vdd 0 gate_booster
xboost_short c_short vcm gshort vdd 0 gate_booster
xboost_zero c_zero vcm gzero vdd 0 gate_booster
xinput_p inp botp c_in vdd 0 bootstrap_switch
xinput_n inn botn c_in vdd 0 bootstrap_switch
xflip_p outp botp c_flip vdd 0 bootstrap_switch
xflip_n outn botn c_flip vdd 0 bootstrap_switch
xsampling botp botn topp topn outp outn o1p o1n vcm gtop gshort gzero 0 sampling_network
xota topn topp ota_outp ota_outn o1p o1n ctl1_ota ctl2p_ota ctl2n_ota vtail vcasn vcasp vdd 0 ota_core
xcmfb_out_p outp outn ctl2p_cmfb o1p vcm vbn2 c_cm1 c_cm2 vdd 0 cmfb_out
xcmfb_out_n outp outn ctl2n_cmfb o1n vcm vbn2 c_cm1 c_cm2 vdd 0 cmfb_out
xcmfb_first o1p o1n ctl1_cmfb vrep vbp c_cm1 c_cm2 vdd 0 cmfb
xbias iref vcm vtail vcasn vcasp vbp vbn2 vrep vdd 0 bias

* temperature for the headroom floors
btemp bench_temp 0 v = temper

* wire estimates, as in the top
cwire_botp botp 0 20f
cwire_botn botn 0 20f
cwire_topp topp 0 10f
cwire_topn topn 0 10f
cwire_outp outp 0 40f
cwire_outn outn 0 40f
cwire_o1p o1p 0 5f
cwire_o1n o1n 0 5f
cwire_ctl1 ctl1_cmfb 0 5f
cwire_ctl2p ctl2p_cmfb 0 10f
cwire_ctl2n ctl2n_cmfb 0 10f
cwire_c_in c_in 0 15f
cwire_c_flip c_flip 0 15f
cwire_c_top c_top 0 10f
cwire_c_short c_short 0 10f
cwire_c_zero c_zero 0 10f
cwire_gtop gtop 0 15f
cwire_gshort gshort 0 15f
cwire_gzero gzero 0 15f


* Tian probes: a voltage source from the driving side to the driven side, a current into the driven side
vprobe_p outp ota_outp dc 0 ac 0
vprobe_n outn ota_outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0
vprobe_ctl1 ctl1_ota ctl1_cmfb dc 0 ac 0
iprobe_ctl1 0 ctl1_ota dc 0 ac 0
vprobe_ctl2p ctl2p_ota ctl2p_cmfb dc 0 ac 0
iprobe_ctl2p 0 ctl2p_ota dc 0 ac 0
vprobe_ctl2n ctl2n_ota ctl2n_cmfb dc 0 ac 0
iprobe_ctl2n 0 ctl2n_ota dc 0 ac 0

* Start from the nominal levels
* Hold each CMFB control node at its replica level, each summing node and output at vcm and each
* first-stage output at its replica level through the first track phase, and release them at
* 145 ns, as the transient benches' lead-in does. The sources are buffered copies.
bstart_vcm start_vcm 0 v = v(vcm)
bstart_vbp start_vbp 0 v = v(vbp)
bstart_vbn2 start_vbn2 0 v = v(vbn2)
bstart_vrep start_vrep 0 v = v(vrep)
vrelease release 0 pwl(0 1 144n 1 145n 0)
.model release_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15
sstart_ctl1 ctl1_cmfb start_vbp release 0 release_switch
sstart_ctl2p ctl2p_cmfb start_vbn2 release 0 release_switch
sstart_ctl2n ctl2n_cmfb start_vbn2 release 0 release_switch
sstart_topp topp start_vcm release 0 release_switch
sstart_topn topn start_vcm release 0 release_switch
sstart_outp outp start_vcm release 0 release_switch
sstart_outn outn start_vcm release 0 release_switch
sstart_o1p o1p start_vrep release 0 release_switch
sstart_o1n o1n start_vrep release 0 release_switch

* DC equivalents of the hold phase's capacitive loops
* Each capacitive loop gets a noiseless resistive divider in parallel, so that the operating point
* has the transient's levels and the loops stay closed at DC. At the summing nodes the divider has
* the ratio of Cs to Cp, so the hold network's response is unchanged at every frequency. The
* dividers are stiff enough that switch leakage at 125 C moves a node by well under 1 mV. Each
* CMFB control node is held instead from a buffered copy of its Castello network's level, which
* loads no output or first-stage output.
* The dividers are open (1e15 Ohm) during the lead-in and take their values after it, with each
* hold source set so that every divider gives the transient's level.
rdc_topp botp topp 1e15 noisy=0
rdc_topn botn topn 1e15 noisy=0
rhold_topp topp hold_topp 1e15 noisy=0
rhold_topn topn hold_topn 1e15 noisy=0
* Take the bottom plates' common mode out of each summing-node hold, so that the dividers feed
* back the differential output only. Through Cs the common mode feeds back positively, and at DC
* that would give the operating point a second, latched state with both outputs near vss.
vbase_topp base_topp 0 6.2
vbase_topn base_topn 0 6.2
bhold_topp hold_topp 0 v = v(base_topp) - 6.7 * (v(botp) + v(botn)) / 2
bhold_topn hold_topn 0 v = v(base_topn) - 6.7 * (v(botp) + v(botn)) / 2
bdc_ctl2p dc_ctl2p 0 v = 0.375 * (v(outp) + v(outn)) + 0.25 * v(hold_ctl2p)
rdc_ctl2p ctl2p_cmfb dc_ctl2p 1e15 noisy=0
vhold_ctl2p hold_ctl2p 0 0.6
bdc_ctl2n dc_ctl2n 0 v = 0.375 * (v(outp) + v(outn)) + 0.25 * v(hold_ctl2n)
rdc_ctl2n ctl2n_cmfb dc_ctl2n 1e15 noisy=0
vhold_ctl2n hold_ctl2n 0 0.6
bdc_ctl1 dc_ctl1 0 v = (v(o1p) + v(o1n)) / 4 + v(hold_ctl1) / 2
rdc_ctl1 ctl1_cmfb dc_ctl1 1e15 noisy=0
vhold_ctl1 hold_ctl1 0 0.6

* Start the operating point near the hold phase's levels, away from the latched state
.nodeset v(outp)=0.9 v(outn)=0.9 v(topp)=0.9 v(topn)=0.9 v(o1p)=1.0 v(o1n)=1.0

* bootstrapped gates of the closed switches, held at their lead-in levels
* The holds are open during the lead-in and 10 MOhm after it. At 125 C, 1 GOhm let junction
* leakage pull a flip switch's gate down by 0.75 V, which made the switch 13 kOhm in the
* operating point. In the circuit the boost capacitor holds the gate for the whole hold phase.
vhold_flip_p hold_flip_p 0 2.7
vhold_flip_n hold_flip_n 0 2.7
vhold_next_p hold_next_p 0 2.7
vhold_next_n hold_next_n 0 2.7
rhold_flip_p xflip_p.gate hold_flip_p 1e15 noisy=0
rhold_flip_n xflip_n.gate hold_flip_n 1e15 noisy=0
rhold_next_p xnext_p.gate hold_next_p 1e15 noisy=0
rhold_next_n xnext_n.gate hold_next_n 1e15 noisy=0
