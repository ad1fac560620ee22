* OTA bias network
.subckt bias iref vtail vcasn vcasp vbp vbn2 vrep vdd vss

* reference diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sinks iref, 10 uA

* PMOS master
xsinkbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 60 uA, six times iref
xdiodebp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; density of the first-stage loads, nominal ctl1, large for matching

* tail gate
xsourcetail vtail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA
xdiodetail vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one twelfth of the tail

* NMOS cascode gate
* The lower device runs in triode, so the cascode source sits near 0.5 V and rises with temperature like the pair's source.
xsourcecasn vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA
xdiodecasn vcasn vcasn casn_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt like the cascodes, VGS tracks theirs
xtriodecasn casn_source vcasn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sets the cascode source level

* PMOS cascode gate
xsinkcasp vcasp iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 10 uA copy of iref
xdiodecasp vcasp vcasp casp_source vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; density of the PMOS cascodes
xtriodecasp casp_source vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; triode, sets the load drain near vdd - 0.23 V

* second-stage replica
xsinkrep vrep iref vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.58 ps=72.58 ; 60 uA, six times iref
xdioderep vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.26 l=0.5 ad=2.98 as=2.98 pd=21.1 ps=21.1 ; second-stage density, sets the o1 level, large for matching

* second-stage load gate
xsourcebn2 vbn2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 60 uA, equal to the master
xdiodebn2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.5 ad=1.86 as=1.86 pd=13.38 ps=13.38 ; second-stage load density, large for matching

.ends bias
