hold poles bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks_hold.spice

* Closed-loop poles of the hold phase in normal mode, fitted to its closed-loop responses
* ngspice's pz analysis returned 1809 roots on this circuit at tt, 1578 of them on the positive
* real axis and none in the left half-plane from 20 MHz to 1 GHz, where the loop's poles lie, while
* it gives a small RC ladder exactly. So the poles are fitted to closed-loop AC responses from
* 1 kHz to 10 GHz instead, by python3 -m lapwing.poles.

* normal mode, quiet supply, inputs at the common mode
.param track=1 zero=0
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinp inp_source 0 0.9
vinn inn_source 0 0.9

.include hold_probe.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

.include probe_check.spice
.include pole_sweeps.spice
.endc
.end
