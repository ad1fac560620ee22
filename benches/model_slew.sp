slew-rate bench for the model
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks_hold.spice

* Slew rate of the OTA in its hold network, for the model
* The OTA sits in its hold network, loaded as in hold and biased through the DC dividers, as in
* the ota_ac bench. At 20 ns the summing nodes are forced 0.6 V apart, which steers the input
* pair's tail current to one side, so the outputs move at the rate that the tail current and Cc
* allow. The model bench reads the rate over 0.1 to 0.4 V of the differential output.

* normal mode, quiet supply, inputs at the common mode
.param track=1 zero=0
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinp inp_source 0 0.9
vinn inn_source 0 0.9

.include hold_probe.spice

* Force the summing nodes through 1 Ohm switches, which override the feedback through Cs
vforce_p force_p 0 0.9
vforce_n force_n 0 0.9
vforce force 0 pwl(0 0 20n 0 20.05n 1)
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
sforce_p topp force_p force 0 force_switch
sforce_n topn force_n force 0 force_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

.include probe_check.spice
set overdrive = 0.3

* Drive the outputs apart, then together
* topn is the OTA's noninverting input, so raising it drives outp up.
let level = $level_topp - $overdrive
alter vforce_p dc = $&level
let level = $level_topn + $overdrive
alter vforce_n dc = $&level
tran 10p 60n
wrdata model_slew_up.dat v(outp) v(outn) v(topp) v(topn)
let level = $level_topp + $overdrive
alter vforce_p dc = $&level
let level = $level_topn - $overdrive
alter vforce_n dc = $&level
tran 10p 60n
wrdata model_slew_down.dat v(outp) v(outn) v(topp) v(topn)
.endc
.end
