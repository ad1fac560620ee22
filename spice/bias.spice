* OTA bias network
.subckt bias iref vcm vtail vcasn vcasp vbp vbn2 vrep vdd vss

* reference diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; sinks iref, 10 uA

* tail gate
xsourcetail vtail vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.86 l=0.5 ad=0.25 as=0.25 pd=2.3 ps=2.3 ; 10 uA from the o1 replica's gate
* Keep the tail gate at a high impedance. A stiff gate slowed the common-mode settling in hold, and
* the sine's pull then moved the output control node by 0.155 mV a period against the 0.1 allowed.
xdiodetail vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one 48th of the tail

* PMOS master
* Half of the first stage, tail and pair at the core's VDS, feeds the master, so vbp is the
* loads' gate voltage for the tail current as it is. The o1 level then does not move with the
* tail's accuracy, which the output common mode would follow through the drivers.
* Filter the replica's tail gate. The core's tail kicks vtail at each hold start by an amount that
* follows the signal, and the master would pass that kick to vbp.
xfilter vtail replica_gate vss sky130_fd_pr__res_high_po_0p35 l=180 ; 200 kOhm, with the replica's gate about 160 ns
xreplicatail replica_tail replica_gate vss vss sky130_fd_pr__nfet_01v8 w=144 l=1 ad=41.76 as=41.76 pd=288.58 ps=288.58 ; half the tail, large for matching
xreplicapair vbp vcm replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=41.6 l=0.5 ad=12.06 as=12.06 pd=83.78 ps=83.78 ; one input device, the tail node's level
xdiodebp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=78 l=1 ad=22.62 as=22.62 pd=156.58 ps=156.58 ; one load at the loads' current

* NMOS cascode gate
* The lower device runs in triode, so the cascode source sits near 0.5 V and rises with temperature like the pair's source.
xsourcecasn vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=1 ad=0.827 as=0.827 pd=6.28 ps=6.28 ; 10 uA at the loads' current per width
xdiodecasn vcasn vcasn casn_source vss sky130_fd_pr__nfet_01v8_lvt w=7.7 l=0.35 ad=2.23 as=2.23 pd=15.98 ps=15.98 ; the cascodes' length and 1.3 uA/um, so its VGS is theirs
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
xdrivebn2 vbn2 vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.95 l=0.5 ad=5.5 as=5.5 pd=38.48 ps=38.48 ; three fifths of a driver, trimmed to centre the output common mode over the corners and seeds
xdiodebn2 vbn2 vbn2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58 ; three fifths of a sink, its VDS near the outputs' level

.ends bias
