* switched-capacitor common-mode feedback, output
.subckt cmfb_out inp inn ctl drive ref bias clk1 clk2 vdd vss

* clock complements
xinv1p clk1_b clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n clk1_b clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p clk2_b clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n clk2_b clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense capacitors, met3 plate on the sensed node
xsensep ctl inp sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07 ; 400 fF, large against the sink gates so that the loop keeps its gain
xsensen ctl inn sky130_fd_pr__cap_mim_m3_1 w=14.07 l=14.07 ; 400 fF, large against the sink gates so that the loop keeps its gain

* refresh capacitors
* Refresh a third of the error each period, not half. Each refresh stores the sine's common-mode
* pull at the end of hold, so a smaller share carries less of it into the next periods.
xrefreshp controlp sensep sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 ; half the sense capacitor, removes a third of the error each period
xrefreshn controln sensen sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95 ; half the sense capacitor, removes a third of the error each period

* Charge the refresh capacitors to ref - bias on clk1
xrefpn sensep clk1 ref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xrefpp sensep clk1_b ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold
xrefnn sensen clk1 ref vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xrefnp sensen clk1_b ref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold
xbiaspn controlp clk1 bias vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xbiaspp controlp clk1_b bias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold
xbiasnn controln clk1 bias vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xbiasnp controln clk1_b bias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold

* Share with the sense capacitors on clk2
* Keep these switches at twice the minimum. The refresh capacitors join the gate node through
* them in hold, and minimum ones put a pole-zero pair near 100 MHz into the push-pull path, which
* left a slow tail on the differential settling. Four times the minimum settled no faster at
* ss_hot.
xsharepn sensep clk2 inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quick sharing in hold
xsharepp sensep clk2_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quick sharing in hold
xsharenn sensen clk2 inn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quick sharing in hold
xsharenp sensen clk2_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quick sharing in hold
xctlpn controlp clk2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quick sharing in hold
xctlpp controlp clk2_b ctl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quick sharing in hold
xctlnn controln clk2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; quick sharing in hold
xctlnp controln clk2_b ctl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; quick sharing in hold

* push-pull coupling
* Couple the side's first-stage output onto the sink's gate. The sink then pulls as its driver
* lets go, while the sense capacitors still set the whole gate's level.
xpush drive ctl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, met3 plate on ctl keeps the o1 load low

* wire loads inside the cell
cwire_sensep sensep vss 2f ; wire estimate
cwire_sensen sensen vss 2f ; wire estimate
cwire_controlp controlp vss 2f ; wire estimate
cwire_controln controln vss 2f ; wire estimate

.ends cmfb_out
