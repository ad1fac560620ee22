* OTA bias network
.subckt bias iref vtail vcasn vcasp vbp vbn2 vrep vdd vss

* reference diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sinks iref, 10 uA

* PMOS master
xsinkbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 60 uA, six times iref
xdiodebp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.3 l=1 ad=5.02 as=5.02 pd=35.18 ps=35.18 ; density of the first-stage loads, nominal ctl1, large for matching

* tail gate
xsourcetail vtail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.88 l=1 ad=0.835 as=0.835 pd=6.34 ps=6.34 ; 10 uA
xdiodetail vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one 48th of the tail

* NMOS cascode gate
* The lower device runs in triode, so the cascode source sits near 0.5 V and rises with temperature like the pair's source.
xsourcecasn vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.88 l=1 ad=0.835 as=0.835 pd=6.34 ps=6.34 ; 10 uA
xdiodecasn vcasn vcasn casn_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt like the cascodes, VGS tracks theirs
xtriodecasn casn_source vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the cascode source level, pair VDS near 0.3 V

* PMOS cascode gate
xsinkcasp vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 uA copy of iref
xdiodecasp vcasp vcasp casp_source vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; density of the PMOS cascodes
xtriodecasp casp_source vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode, sets the load drain near vdd - 0.45 V

* second-stage replica
xsinkrep vrep iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 60 uA, six times iref
xdioderep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.14 l=0.5 ad=1.49 as=1.49 pd=10.86 ps=10.86 ; second-stage density, sets the o1 level

* second-stage load gate
* A copy of the drivers at the o1 level sets the sinks' gate. The sinks then carry the drivers'
* current at the nominal o1 level, so the output CMFB has no replica error to pass on.
xdrivebn2 vbn2 vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two fifths of a driver, 0.14 mA at the drivers' density
xdiodebn2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; two fifths of a sink, its VDS near the outputs' level

.ends bias
