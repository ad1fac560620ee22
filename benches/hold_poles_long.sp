long-hold poles bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice

* Closed-loop poles of a long-hold's track phase, fitted as in the hold poles bench
* With track_en at 0 the flip switches stay closed, the output shorts are open and the CMFB
* networks run their refresh phase on phi1, so the loops stay closed without the track-phase reset.

* normal mode for the lead-in, long-hold from 1.107 us
* The operating point takes each source's DC value, which is the long-hold's track phase. The
* transient starts in normal hold, as the loop bench does, and track_en falls at phi2 rising at
* 1.107 us, as the controller's register drives it, two long-hold periods before the lead-in ends.
.param track=0 zero=0
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinp inp_source 0 0.9
vinn inn_source 0 0.9

* bench clocks at 10 MHz, 57 ns later in the period than the plan's
* Edges fall at phi2 7 to 55 ns, phi1 59 to 105 ns and phi1e 59 to 104 ns, so that the lead-in of
* 1.297 us ends 38 ns into a track phase. The transient starts in hold.
vphi1 phi1_source 0 dc {vdd} pulse(0 {vdd} 58.9n 0.2n 0.2n 45.8n 100n)
vphi1e phi1e_source 0 dc {vdd} pulse(0 {vdd} 58.9n 0.2n 0.2n 44.8n 100n)
vphi2 phi2_source 0 dc 0 pulse({vdd} 0 54.9n 0.2n 0.2n 51.8n 100n)

.include hold_probe.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Drive track_en high until the long-hold starts
let level = @vsupply[dc]
alter @vtrack[pwl] = [ 0 $&level 1.1069u $&level 1.1071u 0 ]

.include probe_check.spice
.include pole_sweeps.spice
.endc
.end
