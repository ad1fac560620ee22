* switch and booster device stress
.include ../spice/bootstrap_switch.spice
.include ../spice/gate_booster.spice
.include ../spice/sampling_network.spice

* Supplies
vsupply vdd 0 {vdd}
vcmsource vcmsrc 0 0.9
rcm vcmsrc vcm 1k
ccm vcm 0 10p

* Clock at 10 MHz through 100 Ohm
vclock clocksrc 0 pulse(0 {vdd} 2n 0.2n 0.2n 45.8n 100n)
rclock clocksrc clock 100

* Switch between the input range ends, input swinging over full scale
vinput inputsrc 0 pwl(0 1.15 40n 1.15 60n 0.65 140n 0.65 160n 1.15 240n 1.15 260n 0.65 300n 0.65)
rinput inputsrc in 100
xswitch in out clock vdd 0 bootstrap_switch
cload out 0 1p

* Booster on its heaviest load
xbooster clock vcm gtop vdd 0 gate_booster
xnetwork vcm vcm vcm vcm vcm vcm vcm vcm vcm gtop 0 0 0 sampling_network

.control
set num_threads=1
tran 10p 300n

* Take the largest magnitude of a terminal difference
define peak(a, b) vecmax(abs(a-b))

* Start from zero
let vgs = 0
let vgd = 0
let vds = 0

* Stress of every switch device
* Xinvp
let vgs = max(vgs, peak(v(clock), v(vdd)))
let vgd = max(vgd, peak(v(clock), v(xswitch.clkb)))
let vds = max(vds, peak(v(xswitch.clkb), v(vdd)))
* Xinvn
let vgs = max(vgs, peak(v(clock), 0))
let vgd = max(vgd, peak(v(clock), v(xswitch.clkb)))
let vds = max(vds, peak(v(xswitch.clkb), 0))
* Xdelayp
let vgs = max(vgs, peak(v(xswitch.clkb), v(vdd)))
let vgd = max(vgd, peak(v(xswitch.clkb), v(xswitch.clkd)))
let vds = max(vds, peak(v(xswitch.clkd), v(vdd)))
* Xdelayn
let vgs = max(vgs, peak(v(xswitch.clkb), 0))
let vgd = max(vgd, peak(v(xswitch.clkb), v(xswitch.clkd)))
let vds = max(vds, peak(v(xswitch.clkd), 0))
* Xlatep
let vgs = max(vgs, peak(v(xswitch.clkd), v(vdd)))
let vgd = max(vgd, peak(v(xswitch.clkd), v(xswitch.clkbd)))
let vds = max(vds, peak(v(xswitch.clkbd), v(vdd)))
* Xlaten
let vgs = max(vgs, peak(v(xswitch.clkd), 0))
let vgd = max(vgd, peak(v(xswitch.clkd), v(xswitch.clkbd)))
let vds = max(vds, peak(v(xswitch.clkbd), 0))
* Xcharge
let vgs = max(vgs, peak(v(xswitch.gate), v(xswitch.top)))
let vgd = max(vgd, peak(v(xswitch.gate), v(vdd)))
let vds = max(vds, peak(v(vdd), v(xswitch.top)))
* Xbottom
let vgs = max(vgs, peak(v(xswitch.clkbd), 0))
let vgd = max(vgd, peak(v(xswitch.clkbd), v(xswitch.bottom)))
let vds = max(vds, peak(v(xswitch.bottom), 0))
* Xlift
let vgs = max(vgs, peak(v(xswitch.gate), v(in)))
let vgd = max(vgd, peak(v(xswitch.gate), v(xswitch.bottom)))
let vds = max(vds, peak(v(xswitch.bottom), v(in)))
* Xpass
let vgs = max(vgs, peak(v(xswitch.drive), v(xswitch.gate)))
let vgd = max(vgd, peak(v(xswitch.drive), v(xswitch.top)))
let vds = max(vds, peak(v(xswitch.top), v(xswitch.gate)))
* Xholdoff
let vgs = max(vgs, peak(v(xswitch.gate), v(xswitch.drive)))
let vgd = max(vgd, peak(v(xswitch.gate), v(xswitch.top)))
let vds = max(vds, peak(v(xswitch.top), v(xswitch.drive)))
* Xstart
let vgs = max(vgs, peak(v(clock), v(xswitch.bottom)))
let vgd = max(vgd, peak(v(clock), v(xswitch.drive)))
let vds = max(vds, peak(v(xswitch.drive), v(xswitch.bottom)))
* Xkeep
let vgs = max(vgs, peak(v(xswitch.gate), v(xswitch.bottom)))
let vgd = max(vgd, peak(v(xswitch.gate), v(xswitch.drive)))
let vds = max(vds, peak(v(xswitch.drive), v(xswitch.bottom)))
* Xcascode
let vgs = max(vgs, peak(v(vdd), v(xswitch.middle)))
let vgd = max(vgd, peak(v(vdd), v(xswitch.gate)))
let vds = max(vds, peak(v(xswitch.gate), v(xswitch.middle)))
* Xdischarge
let vgs = max(vgs, peak(v(xswitch.clkb), 0))
let vgd = max(vgd, peak(v(xswitch.clkb), v(xswitch.middle)))
let vds = max(vds, peak(v(xswitch.middle), 0))
* Xswitch
let vgs = max(vgs, peak(v(xswitch.gate), v(in)))
let vgd = max(vgd, peak(v(xswitch.gate), v(out)))
let vds = max(vds, peak(v(out), v(in)))

* Stress of every booster device
* Xinvp
let vgs = max(vgs, peak(v(clock), v(vdd)))
let vgd = max(vgd, peak(v(clock), v(xbooster.clkb)))
let vds = max(vds, peak(v(xbooster.clkb), v(vdd)))
* Xinvn
let vgs = max(vgs, peak(v(clock), 0))
let vgd = max(vgd, peak(v(clock), v(xbooster.clkb)))
let vds = max(vds, peak(v(xbooster.clkb), 0))
* Xdelayp
let vgs = max(vgs, peak(v(xbooster.clkb), v(vdd)))
let vgd = max(vgd, peak(v(xbooster.clkb), v(xbooster.clkd)))
let vds = max(vds, peak(v(xbooster.clkd), v(vdd)))
* Xdelayn
let vgs = max(vgs, peak(v(xbooster.clkb), 0))
let vgd = max(vgd, peak(v(xbooster.clkb), v(xbooster.clkd)))
let vds = max(vds, peak(v(xbooster.clkd), 0))
* Xlatep
let vgs = max(vgs, peak(v(xbooster.clkd), v(vdd)))
let vgd = max(vgd, peak(v(xbooster.clkd), v(xbooster.clkbd)))
let vds = max(vds, peak(v(xbooster.clkbd), v(vdd)))
* Xlaten
let vgs = max(vgs, peak(v(xbooster.clkd), 0))
let vgd = max(vgd, peak(v(xbooster.clkd), v(xbooster.clkbd)))
let vds = max(vds, peak(v(xbooster.clkbd), 0))
* Xcharge
let vgs = max(vgs, peak(v(gtop), v(xbooster.top)))
let vgd = max(vgd, peak(v(gtop), v(vdd)))
let vds = max(vds, peak(v(vdd), v(xbooster.top)))
* Xbottom
let vgs = max(vgs, peak(v(xbooster.clkbd), 0))
let vgd = max(vgd, peak(v(xbooster.clkbd), v(xbooster.bottom)))
let vds = max(vds, peak(v(xbooster.bottom), 0))
* Xlift
let vgs = max(vgs, peak(v(gtop), v(vcm)))
let vgd = max(vgd, peak(v(gtop), v(xbooster.bottom)))
let vds = max(vds, peak(v(xbooster.bottom), v(vcm)))
* Xpass
let vgs = max(vgs, peak(v(xbooster.drive), v(gtop)))
let vgd = max(vgd, peak(v(xbooster.drive), v(xbooster.top)))
let vds = max(vds, peak(v(xbooster.top), v(gtop)))
* Xholdoff
let vgs = max(vgs, peak(v(gtop), v(xbooster.drive)))
let vgd = max(vgd, peak(v(gtop), v(xbooster.top)))
let vds = max(vds, peak(v(xbooster.top), v(xbooster.drive)))
* Xstart
let vgs = max(vgs, peak(v(clock), v(xbooster.bottom)))
let vgd = max(vgd, peak(v(clock), v(xbooster.drive)))
let vds = max(vds, peak(v(xbooster.drive), v(xbooster.bottom)))
* Xkeep
let vgs = max(vgs, peak(v(gtop), v(xbooster.bottom)))
let vgd = max(vgd, peak(v(gtop), v(xbooster.drive)))
let vds = max(vds, peak(v(xbooster.drive), v(xbooster.bottom)))
* Xcascode
let vgs = max(vgs, peak(v(vdd), v(xbooster.middle)))
let vgd = max(vgd, peak(v(vdd), v(gtop)))
let vds = max(vds, peak(v(gtop), v(xbooster.middle)))
* Xdischarge
let vgs = max(vgs, peak(v(xbooster.clkb), 0))
let vgd = max(vgd, peak(v(xbooster.clkb), v(xbooster.middle)))
let vds = max(vds, peak(v(xbooster.middle), 0))

* Report the largest of each
echo "stress_vgs_max_v = $&vgs"
echo "stress_vgd_max_v = $&vgd"
echo "stress_vds_max_v = $&vds"
quit 0
.endc
.end
