core_ac bench of lapwing-hold
.include ../spice/ota_core.spice

* The OTA core alone with its bias and both CMFB networks, loaded as in hold.
* The configuration supplies the core, extracted from its layout, and the schematics of the bias
* and CMFB cells.

* supply, references and clocks held in the hold phase
vsupply vdd 0 {vdd}
vcm_source vcm_source 0 0.9
rcm vcm_source vcm 1k
ccm vcm 0 10p
iref_source 0 iref 10u
vclock1 c_cm1 0 0
vclock2 c_cm2 0 {vdd}

xota topn topp ota_outp ota_outn o1p o1n ctl1 ctl2p ctl2n vtail vcasn vcasp vdd 0 ota_core
xbias iref vcm vtail vcasn vcasp vbp vbn2 vrep vdd 0 bias
xcmfb_out_p outp outn ctl2p o1p vcm vbn2 c_cm1 c_cm2 vdd 0 cmfb_out
xcmfb_out_n outp outn ctl2n o1n vcm vbn2 c_cm1 c_cm2 vdd 0 cmfb_out
xcmfb_first o1p o1n ctl1 vrep vbp c_cm1 c_cm2 vdd 0 cmfb

* Probe sources at the outputs, inside the loop
vprobe_p outp ota_outp dc 0 ac 0
vprobe_n outn ota_outn dc 0 ac 0

* Hold loads on each output, as in the top
* The flip switch joins the output to the sampling capacitor, whose top plate is the OTA input of
* the other half, and the next stage's switch joins it to its 0.5 pF. Both switches are the
* bootstrap cell's NMOS with its gate one vdd above the output, as the boost capacitor holds it.
eflip_gate_p flip_gate_p outp vdd 0 1
eflip_gate_n flip_gate_n outn vdd 0 1
xflip_p outp flip_gate_p botp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xflip_n outn flip_gate_n botn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsample_p topp botp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xsample_n topn botn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xnext_p outp flip_gate_p loadp 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnext_n outn flip_gate_n loadn 0 sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xload_p loadp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xload_n loadn 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* Switches that are off in hold: top plates to vcm, top plates joined, both output shorts
xtop_p topp 0 vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop_n topn 0 vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xjoin topp 0 topn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xshort_out outp 0 outn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshort_first o1p 0 o1n 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates of the top and the sampling network, added
cwire_botp botp 0 45f
cwire_botn botn 0 45f
cwire_topp topp 0 20f
cwire_topn topn 0 20f
cwire_outp outp 0 40f
cwire_outn outn 0 40f
cwire_o1p o1p 0 5f
cwire_o1n o1n 0 5f
cwire_ctl1 ctl1 0 5f
cwire_ctl2p ctl2p 0 10f
cwire_ctl2n ctl2n 0 10f

* temperature for the headroom floors
btemp bench_temp 0 v = temper

* DC equivalents of the loops, which are capacitive in hold
* Each summing node is held at vcm through 10 MOhm, with the differential output fed back, so the
* OTA's own offset cannot rail it. The common mode is not fed back, which leaves the operating point
* no latched state. Each CMFB control node is held through 1 MOhm at the level its Castello network
* settles to, its bias level plus the sensed common mode less its reference. None of them loads a
* node of the core, and at 1 Hz each sets its node far more stiffly than the capacitors do.
bsum_p sum_p 0 v = v(vcm) + (v(outp) - v(outn)) / 2
bsum_n sum_n 0 v = v(vcm) - (v(outp) - v(outn)) / 2
rsum_p sum_p topp 10meg noisy=0
rsum_n sum_n topn 10meg noisy=0
bsettle_ctl1 settle_ctl1 0 v = v(vbp) + (v(o1p) + v(o1n)) / 2 - v(vrep)
bsettle_ctl2 settle_ctl2 0 v = v(vbn2) + (v(outp) + v(outn)) / 2 - v(vcm)
rsettle_ctl1 settle_ctl1 ctl1 1meg noisy=0
rsettle_ctl2p settle_ctl2 ctl2p 1meg noisy=0
rsettle_ctl2n settle_ctl2 ctl2n 1meg noisy=0

* Start near the hold levels
.nodeset v(outp)=0.9 v(outn)=0.9 v(topp)=0.9 v(topn)=0.9 v(o1p)=1.0 v(o1n)=1.0

.control
set num_threads=1
option numdgt=8

* Operating point from the labelled nets of the core
op
let out_cm = (v(outp) + v(outn)) / 2
let first_cm = (v(o1p) + v(o1n)) / 2
let out_dm = v(outp) - v(outn)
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
echo "levels: outp $&v(outp) outn $&v(outn) o1p $&v(o1p) o1n $&v(o1n) tail $&node_tail"
echo "levels: xp $&node_xp xn $&node_xn yp $&node_yp yn $&node_yn ctl1 $&v(ctl1) ctl2p $&v(ctl2p) ctl2n $&v(ctl2n)"

* Check the common modes and the differential output
* A Castello loop passes the replica's own error to the output. This bench on the schematic shows
* 14 mV at most over the corners.
let out_cm_error_mv = abs(out_cm - v(vcm)) * 1000
let first_cm_error_mv = abs(first_cm - v(vrep)) * 1000
let out_dm_mv = abs(out_dm) * 1000
echo "out_cm_error_mv = $&out_cm_error_mv"
echo "first_cm_error_mv = $&first_cm_error_mv"
if out_cm_error_mv > 25 or first_cm_error_mv > 25 or out_dm_mv > 1
  echo "error: the operating point is off its hold levels"
  quit 1
end

.include core_headroom.spice

* Drive the loop at the outputs and take the core's own output over its input
alter vprobe_p acmag = 1
alter vprobe_n acmag = 1
alter vprobe_n acphase = 180
ac lin 1 1 1
let gain = mag(v(ota_outp) - v(ota_outn)) / mag(v(topn) - v(topp))
let gain_db = db(gain)
echo "gain_db = $&gain_db"
.endc
.end
