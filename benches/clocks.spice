* bench clocks at 10 MHz

* Place each 50% point on the plan's edge: phi1 2 to 48 ns, phi1e 2 to 47 ns, phi2 50 to 98 ns.
vphi1 phi1_source 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 45.8n 100n)
vphi1e phi1e_source 0 pulse(0 {vdd} 1.9n 0.2n 0.2n 44.8n 100n)
vphi2 phi2_source 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 47.8n 100n)
