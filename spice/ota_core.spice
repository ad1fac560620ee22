* two-stage cascode-compensated OTA
.subckt ota_core inp inn outp outn o1p o1n ctl1 ctl2p ctl2n vtail vcasn vcasp vdd vss

* tail
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=288 l=1 ad=83.52 as=83.52 pd=576.58 ps=576.58 ; six times the bias diode, 0.55 mA at tt

* input pair
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=41.6 l=0.5 ad=12.06 as=12.06 pd=83.78 ps=83.78 ; gm/ID 11, 3.1 mS sets the 65 MHz crossover with 6.7 pF of Cc
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=41.6 l=0.5 ad=12.06 as=12.06 pd=83.78 ps=83.78 ; gm/ID 11, 3.1 mS sets the 65 MHz crossover with 6.7 pF of Cc

* NMOS cascodes
xcasnp o1p vcasn xp vss sky130_fd_pr__nfet_01v8_lvt w=216 l=0.35 ad=62.64 as=62.64 pd=432.58 ps=432.58 ; gm/ID 21, 5.6 mS keeps the shelf 11 dB down
xcasnn o1n vcasn xn vss sky130_fd_pr__nfet_01v8_lvt w=216 l=0.35 ad=62.64 as=62.64 pd=432.58 ps=432.58 ; gm/ID 21, 5.6 mS keeps the shelf 11 dB down

* PMOS cascodes
xcaspp o1p vcasp yp vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58 ; gm/ID 12, 3.4 mS carries the second half of Cc
xcaspn o1n vcasp yn vdd sky130_fd_pr__pfet_01v8 w=216 l=0.5 ad=62.64 as=62.64 pd=432.58 ps=432.58 ; gm/ID 12, 3.4 mS carries the second half of Cc

* PMOS loads
xloadp yp ctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=78 l=1 ad=22.62 as=22.62 pd=156.58 ps=156.58 ; gm/ID 5.7, half the pair's gm keeps its noise low
xloadn yn ctl1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=78 l=1 ad=22.62 as=22.62 pd=156.58 ps=156.58 ; gm/ID 5.7, half the pair's gm keeps its noise low

* second stage
xdrivep outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm/ID 4.3, its 0.89 V VSG is the load and cascode headroom
xdriven outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm/ID 4.3, its 0.89 V VSG is the load and cascode headroom

* second-stage current sources
* Each sink has its own gate, so that it can pull with its side's first-stage output.
xsinkp outp ctl2p vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm/ID 5.6, long for low noise
xsinkn outn ctl2n vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; gm/ID 5.6, long for low noise

* Ahuja compensation
* Cc is split between the NMOS and the PMOS cascode sources. Both cascodes then carry the
* compensation current, which lowers the shelf above the Ahuja zero by about 4 dB for the same
* first-stage current.
xccp xp outp sky130_fd_pr__cap_mim_m3_1 w=40.7 l=40.7 ; 3.3 pF, half of Cc
xccn xn outn sky130_fd_pr__cap_mim_m3_1 w=40.7 l=40.7 ; 3.3 pF, half of Cc
xccyp yp outp sky130_fd_pr__cap_mim_m3_1 w=40.7 l=40.7 ; 3.3 pF, half of Cc
xccyn yn outn sky130_fd_pr__cap_mim_m3_1 w=40.7 l=40.7 ; 3.3 pF, half of Cc

* output loads
* A load on each output ends the shelf sooner, which takes its wide-band noise off the held value.
xloadcapp outp vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 ; 4 pF
xloadcapn outn vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 ; 4 pF

.ends ota_core
