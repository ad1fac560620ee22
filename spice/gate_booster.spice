* gate booster referred to vcm
.subckt gate_booster clk vcm gate vdd vss

* Invert the clock
Xinvp clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fast rise, it starts the discharge at turn-off
Xinvn clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, so the falling edge kicks the discharge cascode little

* Delay the inverted clock for the bottom plate
* Keep the bottom plate grounded until the gate is up, because the gate charge would otherwise pull it below vss.
Xdelayp clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum, sets the delay
Xdelayn clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, sets the delay
Xlatep clkbd clkd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small against its load, so the input edge kicks it little
Xlaten clkbd clkd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small against its load, so the input edge kicks it little

* Boost capacitor
Xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, about 30 times the top booster's load for a level within 5%
Cwiretop top vss 6f ; wire estimate
* Add the met3 plate parasitic, which the kit MIM model leaves out.
Cplate bottom vss 25f ; wire estimate

* Charge the capacitor to vdd while off
Xcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; recharges 1 pF well within one off phase
Xbottom bottom clkbd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; holds the bottom plate near vss while the gate charges, and slows its own release

* Lift the capacitor onto vcm while on
Xlift bottom gate vcm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; carries the gate charge at turn-on
Xpass top drive gate top sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; 30 fF of gates up in 0.3 ns, narrow to limit the charging current

* Steer the pass gate
Xholdoff top gate drive top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts the pass gate early at turn-off and holds it against the clock's kick
Xstart drive clk bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; overpowers the pull-up at turn-on
Xkeep drive gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, so it yields to the pull-up at turn-off

* Discharge the gate while off
Xcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; twice the pull-down, so it keeps its VDS below vdd while the gate falls
Xdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; limits the discharge current that the bottom plate must sink

.ends gate_booster
