* hold-phase operating point

* temperature for the headroom floors
btemp bench_temp 0 v = temper

* DC equivalents of the hold phase's capacitive loops
* Each capacitive loop gets a noiseless resistive divider in parallel, so that the operating point
* has the transient's levels and the loops stay closed at DC. At the summing nodes the divider has
* the ratio of Cs to Cp, so the hold network's response is unchanged at every frequency. The
* dividers are stiff enough that switch leakage at 125 C moves a node by well under 1 mV. Each
* CMFB control node is held instead from a buffered copy of its Castello network's level, which
* loads no output or first-stage output.
* The dividers are open (1e15 Ohm) during the lead-in and take their values after it, with each
* hold source set so that every divider gives the transient's level.
rdc_topp xdut.botp xdut.topp 1e15 noisy=0
rdc_topn xdut.botn xdut.topn 1e15 noisy=0
rhold_topp xdut.topp hold_topp 1e15 noisy=0
rhold_topn xdut.topn hold_topn 1e15 noisy=0
* Take the bottom plates' common mode out of each summing-node hold, so that the dividers feed
* back the differential output only. Through Cs the common mode feeds back positively, and at DC
* that would give the operating point a second, latched state with both outputs near vss.
vbase_topp base_topp 0 6.2
vbase_topn base_topn 0 6.2
bhold_topp hold_topp 0 v = v(base_topp) - 6.7 * (v(xdut.botp) + v(xdut.botn)) / 2
bhold_topn hold_topn 0 v = v(base_topn) - 6.7 * (v(xdut.botp) + v(xdut.botn)) / 2
bdc_ctl2p dc_ctl2p 0 v = 0.375 * (v(outp) + v(outn)) + 0.25 * v(hold_ctl2p)
rdc_ctl2p xdut.ctl2p dc_ctl2p 1e15 noisy=0
vhold_ctl2p hold_ctl2p 0 0.6
bdc_ctl2n dc_ctl2n 0 v = 0.375 * (v(outp) + v(outn)) + 0.25 * v(hold_ctl2n)
rdc_ctl2n xdut.ctl2n dc_ctl2n 1e15 noisy=0
vhold_ctl2n hold_ctl2n 0 0.6
bdc_ctl1 dc_ctl1 0 v = (v(xdut.o1p) + v(xdut.o1n)) / 4 + v(hold_ctl1) / 2
rdc_ctl1 xdut.ctl1 dc_ctl1 1e15 noisy=0
vhold_ctl1 hold_ctl1 0 0.6

* bootstrapped gates of the closed switches, held at their lead-in levels
* The holds are open during the lead-in and 10 MOhm after it. At 125 C, 1 GOhm let junction
* leakage pull a flip switch's gate down by 0.75 V, which made the switch 13 kOhm in the
* operating point. In the circuit the boost capacitor holds the gate for the whole hold phase.
vhold_flip_p hold_flip_p 0 2.7
vhold_flip_n hold_flip_n 0 2.7
vhold_next_p hold_next_p 0 2.7
vhold_next_n hold_next_n 0 2.7
rhold_flip_p xdut.xflip_p.gate hold_flip_p 1e15 noisy=0
rhold_flip_n xdut.xflip_n.gate hold_flip_n 1e15 noisy=0
rhold_next_p xnext_p.gate hold_next_p 1e15 noisy=0
rhold_next_n xnext_n.gate hold_next_n 1e15 noisy=0
