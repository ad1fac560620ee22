* bench clocks at 10 MHz that start in hold

* Start with phi2 high, so that the DC value of every clock is the hold phase.
* Edges fall on the same times as clocks.spice, 100 ns later.
vphi1 phi1_source 0 pulse(0 {vdd} 101.9n 0.2n 0.2n 45.8n 100n)
vphi1e phi1e_source 0 pulse(0 {vdd} 101.9n 0.2n 0.2n 44.8n 100n)
vphi2 phi2_source 0 pulse({vdd} 0 97.9n 0.2n 0.2n 51.8n 100n)
