ota_ac bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks_hold.spice

* normal mode, quiet supply, inputs at the common mode
.param track=1 zero=0
vsupply supply 0 {vdd}
rsupply supply vdd 1
vinp inp_source 0 0.9
vinn inn_source 0 0.9

* The OTA sits in its hold network, loaded as in hold and biased through the DC dividers.
.include hold_probe.spice

.control
set num_threads=1
option numdgt=8

.include probe_check.spice

* Drive the loop at the OTA outputs and take the OTA's own output over its input (inp is topn)
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter vprobe_n acphase = 180
ac dec 10 10 10g
let gain = mag(v(ota_outp) - v(ota_outn)) / mag(v(topn) - v(topp))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
.endc
.end
