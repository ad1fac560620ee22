* probed hold phase lead-in and operating-point check

* Converge in a transient that ends where a held value is read, 1 ns before phi2 falls
tran 1n 1.297u
let last = length(time) - 1
let level = v(outp)[last]
set level_outp = "$&level"
let level = v(outn)[last]
set level_outn = "$&level"
let level = v(o1p)[last]
set level_o1p = "$&level"
let level = v(o1n)[last]
set level_o1n = "$&level"
let level = v(ctl1_cmfb)[last]
set level_ctl1 = "$&level"
let level = v(ctl2p_cmfb)[last]
set level_ctl2p = "$&level"
let level = v(ctl2n_cmfb)[last]
set level_ctl2n = "$&level"
let level = v(topp)[last]
set level_topp = "$&level"
let level = v(topn)[last]
set level_topn = "$&level"
let level = v(botp)[last]
set level_botp = "$&level"
let level = v(botn)[last]
set level_botn = "$&level"
let level = v(xflip_p.gate)[last]
set level_flip_p = "$&level"
let level = v(xflip_n.gate)[last]
set level_flip_n = "$&level"
let level = v(xnext_p.gate)[last]
set level_next_p = "$&level"
let level = v(xnext_n.gate)[last]
set level_next_n = "$&level"

* Set the hold sources so that each divider gives the transient's level
* A summing-node hold is base - 6.7 times the bottom plates' common mode.
let level = 7.7 * $level_topp - 6.7 * ($level_botp - $level_botn) / 2
set hold_topp = "$&level"
let level = 7.7 * $level_topn - 6.7 * ($level_botn - $level_botp) / 2
set hold_topn = "$&level"
let level = 4 * $level_ctl2p - 1.5 * ($level_outp + $level_outn)
set hold_ctl2p = "$&level"
let level = 4 * $level_ctl2n - 1.5 * ($level_outp + $level_outn)
set hold_ctl2n = "$&level"
let level = 2 * $level_ctl1 - ($level_o1p + $level_o1n) / 2
set hold_ctl1 = "$&level"
alter rdc_topp = 10meg
alter rdc_topn = 10meg
alter rhold_topp = 67meg
alter rhold_topn = 67meg
* Hold each control node from a buffered level, the sensed common mode times the node's
* capacitive ratio in hold plus the stored difference, which loads no output. Each sink gate
* has 1.2 pF of sense and refresh capacitance to the outputs against about 390 fF to the push-pull
* capacitor, the sink's gate (170 fF of Cgg at tt) and wiring, a ratio of 0.75, so the output
* loop's gain read at 1 kHz is the gain that it has within a hold. The first-stage node keeps the
* ratio of 0.5 of the earlier dividers. The series resistors put each hold's corner a decade or
* more below its loop's crossover, and keep the sharing switches' leakage at 125 C to a fraction
* of a mV.
alter rdc_ctl2p = 1meg
alter rdc_ctl2n = 1meg
alter rdc_ctl1 = 2.5meg
alter rhold_flip_p = 10meg
alter rhold_flip_n = 10meg
alter rhold_next_p = 10meg
alter rhold_next_n = 10meg
alter vbase_topp dc = $hold_topp
alter vbase_topn dc = $hold_topn
alter vhold_ctl2p dc = $hold_ctl2p
alter vhold_ctl2n dc = $hold_ctl2n
alter vhold_ctl1 dc = $hold_ctl1
alter vhold_flip_p dc = $level_flip_p
alter vhold_flip_n dc = $level_flip_n
alter vhold_next_p dc = $level_next_p
alter vhold_next_n dc = $level_next_n

* Check the operating point against the transient
* Open the start switches, which the operating point would otherwise close.
altermod release_switch ron=1e15
op
let error = abs(v(outp) - $level_outp)
let error = max(error, abs(v(outn) - $level_outn))
let error = max(error, abs(v(o1p) - $level_o1p))
let error = max(error, abs(v(o1n) - $level_o1n))
let error = max(error, abs(v(ctl1_cmfb) - $level_ctl1))
let error = max(error, abs(v(ctl2p_cmfb) - $level_ctl2p))
let error = max(error, abs(v(ctl2n_cmfb) - $level_ctl2n))
let error = max(error, abs(v(topp) - $level_topp))
let error = max(error, abs(v(topn) - $level_topn))
let error_mv = error * 1000
echo "op_error_mv = $&error_mv"
if error_mv > 5
  echo "error: operating point differs from the transient by $&error_mv mV"
  quit 1
end
* Read the core's labelled nets
let node_tail = v(xota.tail)
let node_xp = v(xota.xp)
let node_xn = v(xota.xn)
let node_yp = v(xota.yp)
let node_yn = v(xota.yn)
let node_o1p = v(o1p)
let node_o1n = v(o1n)
let node_outp = v(outp)
let node_outn = v(outn)
let node_vdd = v(vdd)
.include core_headroom.spice
