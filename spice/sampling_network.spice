* sampling capacitors and switches
.subckt sampling_network botp botn topp topn outp outn o1p o1n vcm gtop gshort gzero vss

* Sampling capacitors, met3 plate on the driven side
Xcapp topp botp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF for kT/C noise
Xcapn topn botn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF for kT/C noise
* Add the met3 plate parasitic, which the kit MIM model leaves out.
Cplatep botp vss 25f ; wire estimate
Cplaten botn vss 25f ; wire estimate
Cwiretopp topp vss 10f ; wire estimate
Cwiretopn topn vss 10f ; wire estimate

* Reset the top plates to vcm
Xtopp topp gtop vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 240 Ohm at ss_cold, common-mode path only
Xtopn topn gtop vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 240 Ohm at ss_cold, common-mode path only

* Join the top plates
Xjoin topp gtop topn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; with the pair to vcm sets Rdm to 117 Ohm at ss_cold

* Short the outputs
Xshortout outp gshort outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 480 Ohm at ss_cold, far below the second-stage output resistance
Xshortfirst o1p gshort o1n vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; low threshold for 570 Ohm at 1.4 V and ss_cold

* Tie the bottom plates to vcm in zero-input mode
Xzerop botp gzero vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, it loads the bottom plate
Xzeron botn gzero vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small, it loads the bottom plate

.ends sampling_network
