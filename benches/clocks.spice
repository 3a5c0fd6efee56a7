* Decabo supply, reference and clocks at 10 MS/s

* supply and reference
vsup vsupi 0 {vdd}
vcmi vcmi 0 0.9

* powered up
vpd pdi 0 0

* clocks, 100 ns period, starting inside P1
vp1 p1i 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vp1e p1ei 0 pulse({vdd} 0 49n 0.2n 0.2n 50.8n 100n)
vp2 p2i 0 pulse(0 {vdd} 52n 0.2n 0.2n 45.8n 100n)
