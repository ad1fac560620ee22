* closed-loop responses for the pole fit

* Sweep each loop's response with every loop closed
* Each response is the driven side of a probe's voltage source, excited in series, so the circuit is
* the one with every probe at 0: the differential loop at the outputs, the output common-mode loop
* at both sinks' gates and the first-stage loop at ctl1. The files take the tag in pole_tag.
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter vprobe_n acphase = 180
ac dec 40 1k 10g
let re = real(v(outp) - v(outn)) / 2
let im = imag(v(outp) - v(outn)) / 2
wrdata poles_dm_{$pole_tag}.dat re im
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter vprobe_n acphase = 0
alter vprobe_ctl2p acmag = 1
alter vprobe_ctl2n acmag = 1
ac dec 40 1k 10g
let re = real(v(ctl2p_ota) + v(ctl2n_ota)) / 2
let im = imag(v(ctl2p_ota) + v(ctl2n_ota)) / 2
wrdata poles_cm_out_{$pole_tag}.dat re im
alter vprobe_ctl2p acmag = 0
alter vprobe_ctl2n acmag = 0
alter vprobe_ctl1 acmag = 1
ac dec 40 1k 10g
let re = real(v(ctl1_ota))
let im = imag(v(ctl1_ota))
wrdata poles_cm_first_{$pole_tag}.dat re im
alter vprobe_ctl1 acmag = 0
