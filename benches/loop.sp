loop bench of lapwing-hold
.include ../spice/lapwing_th.spice
.include harness.spice
.include clocks_hold.spice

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

* Differential loop: antiphase voltage, then antiphase current
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter vprobe_n acphase = 180
ac dec 20 1k 10g
let tv_dm = -v(ota_outp) / v(outp)
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 1
alter iprobe_n acmag = 1
alter iprobe_n acphase = 180
ac dec 20 1k 10g
let ti_dm = i(vprobe_p) / (1 - i(vprobe_p))
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0

* Output common-mode loop at both sinks' gates, in phase
alter vprobe_ctl2p acmag = 1
alter vprobe_ctl2n acmag = 1
ac dec 20 1k 10g
let tv_cm2 = -v(ctl2p_cmfb) / v(ctl2p_ota)
alter vprobe_ctl2p acmag = 0
alter vprobe_ctl2n acmag = 0
alter iprobe_ctl2p acmag = 1
alter iprobe_ctl2n acmag = 1
ac dec 20 1k 10g
let ti_cm2 = i(vprobe_ctl2p) / (1 - i(vprobe_ctl2p))
alter iprobe_ctl2p acmag = 0
alter iprobe_ctl2n acmag = 0

* First-stage common-mode loop at its control node
alter vprobe_ctl1 acmag = 1
ac dec 20 1k 10g
let tv_cm1 = -v(ctl1_cmfb) / v(ctl1_ota)
alter vprobe_ctl1 acmag = 0
alter iprobe_ctl1 acmag = 1
ac dec 20 1k 10g
let ti_cm1 = i(vprobe_ctl1) / (1 - i(vprobe_ctl1))

* Combine each pair into the return ratio
let loop_dm = (ac1.tv_dm * ac2.ti_dm - 1) / (ac1.tv_dm + ac2.ti_dm + 2)
let loop_cm2 = (ac3.tv_cm2 * ac4.ti_cm2 - 1) / (ac3.tv_cm2 + ac4.ti_cm2 + 2)
let loop_cm1 = (ac5.tv_cm1 * ti_cm1 - 1) / (ac5.tv_cm1 + ti_cm1 + 2)
let dm_mag = mag(loop_dm)
let dm_phase = cph(loop_dm) * 180 / pi
let cm2_mag = mag(loop_cm2)
let cm2_phase = cph(loop_cm2) * 180 / pi
let cm1_mag = mag(loop_cm1)
let cm1_phase = cph(loop_cm1) * 180 / pi
wrdata loop.dat dm_mag dm_phase cm2_mag cm2_phase cm1_mag cm1_phase
.endc
.end
