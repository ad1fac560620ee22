stress bench of lapwing-hold on the settling step
.include ../spice/lapwing_th.spice
.include harness.spice
.include supply.spice
.include clocks.spice

* normal mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice

* step of the settle bench from -0.5 V to +0.5 V differential and back, each between two samples
vinp inp_source 0 pwl(0 0.65 0.36u 0.65 0.3602u 1.15 0.56u 1.15 0.5602u 0.65)
vinn inn_source 0 pwl(0 1.15 0.36u 1.15 0.3602u 0.65 0.56u 0.65 0.5602u 1.15)

.save v(outp) v(outn)
.include stress_probes.spice

* Resolve the clock edges
* The settle bench's steps ring on edges of 50 ps under the trapezoidal rule, so this run uses
* Gear integration with steps of at most 10 ps.
.options method=gear

.control
set num_threads=1

* Run a short lead-in and both steps
tran 0.1n 0.8u 0 10p
set filetype=binary
write stress_settle.raw
.endc
.end
