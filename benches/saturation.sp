saturation bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks_hold.spice

* The hold phase's operating point, checked device by device. Device names exist on the schematic
* only, so this bench runs with --schematic from make saturation, and no row uses it.

* normal mode, quiet supply, inputs at the common mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinp inp_source 0 0.9
vinn inn_source 0 0.9

.include hold_phase.spice

.control
set num_threads=1
option numdgt=8

.include hold_check.spice

set ota = xdut.xota
.include device_saturation.spice
.endc
.end
