* switched-capacitor common-mode feedback, first stage
.subckt cmfb inp inn ctl ref bias clk1 clk2 vdd vss

* clock complements
xinv1p clk1_b clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n clk1_b clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p clk2_b clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n clk2_b clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense capacitors, met3 plate on the sensed node
xsensep ctl inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 130 fF, four times the load gate's share keeps the loop gain
xsensen ctl inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 130 fF, four times the load gate's share keeps the loop gain

* refresh capacitors
xrefreshp controlp sensep sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; equal to the sense capacitor, halves the error each period
xrefreshn controln sensen sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; equal to the sense capacitor, halves the error each period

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
xsharepn sensep clk2 inp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xsharepp sensep clk2_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold
xsharenn sensen clk2 inn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xsharenp sensen clk2_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold
xctlpn controlp clk2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xctlpp controlp clk2_b ctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold
xctlnn controln clk2 ctl vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small for little charge injection
xctlnp controln clk2_b ctl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low threshold, on at mid-rail at ss_cold

* wire loads inside the cell
cwire_sensep sensep vss 2f ; wire estimate
cwire_sensen sensen vss 2f ; wire estimate
cwire_controlp controlp vss 2f ; wire estimate
cwire_controln controln vss 2f ; wire estimate

.ends cmfb
