* two-stage cascode-compensated OTA
.subckt ota_core inp inn outp outn o1p o1n ctl1 ctl2 vtail vcasn vcasp vdd vss

* tail
xtail tail vtail vss vss sky130_fd_pr__nfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6 ; 12 times the bias diode, 120 uA

* input pair
xinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm/ID 13, 0.78 mS at 60 uA sets the 80 MHz crossover
xinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; gm/ID 13, 0.78 mS at 60 uA sets the 80 MHz crossover

* NMOS cascodes
xcasnp o1p vcasn xp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; gm/ID 21, 1.3 mS keeps the Cc node low
xcasnn o1n vcasn xn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; gm/ID 21, 1.3 mS keeps the Cc node low

* PMOS cascodes
xcaspp o1p vcasp yp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 1 uA/um keeps VDSsat low for ff_hot headroom
xcaspn o1n vcasp yn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 1 uA/um keeps VDSsat low for ff_hot headroom

* PMOS loads
xloadp yp ctl1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 60 uA at the density of the bias diode
xloadn yn ctl1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 60 uA at the density of the bias diode

* second stage
xdrivep outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 350 uA at 5.8 uA/um, gm 2.2 mS
xdriven outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 350 uA at 5.8 uA/um, gm 2.2 mS

* second-stage current sources
xsinkp outp ctl2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 350 uA, small gate load on ctl2 for a strong output loop
xsinkn outn ctl2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 350 uA, small gate load on ctl2 for a strong output loop

* Ahuja compensation
* Each output feeds the cascode source of its own half, so a rising output raises that half's o1.
xccp xp outp sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 ; 1.4 pF, sets the crossover with gm of the pair
xccn xn outn sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3 ; 1.4 pF, sets the crossover with gm of the pair

* wire loads inside the cell
cwire_tail tail vss 5f ; wire estimate
cwire_xp xp vss 10f ; wire estimate
cwire_xn xn vss 10f ; wire estimate
cwire_yp yp vss 5f ; wire estimate
cwire_yn yn vss 5f ; wire estimate

.ends ota_core
