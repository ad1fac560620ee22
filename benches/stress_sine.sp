stress bench of lapwing-hold on the sine
.include ../spice/lapwing_th.spice
.include harness.spice
.include supply.spice
.include clocks.spice

* normal mode
.param track=1 zero=0
xdut inp inn outp outn vcm iref phi1 phi1e phi2 track_en zero_en vdd 0 lapwing_th
.include lead_in.spice

* 1 Vpp differential sine of the sine bench
.param frequency=1.09375meg
vinp inp_source 0 dc 0.9 sin(0.9 0.25 {frequency})
vinn inn_source 0 dc 0.9 sin(0.9 -0.25 {frequency})

.save v(outp) v(outn)
.include stress_probes.spice

* Resolve the clock edges
* The sine bench's steps ring on edges of 50 ps under the trapezoidal rule, so this run uses
* Gear integration with steps of at most 10 ps.
.options method=gear

.control
set num_threads=1

* Run a short lead-in and one whole input cycle
tran 0.1n 1.3u 0 10p
set filetype=binary
write stress_sine.raw
.endc
.end
