* Decabo coherent sine drive

* Sources, clocks and the run of the bench, shared with its numerical-floor twin.

* supply and reference
vsup vsupi 0 {vdd}
vcmi vcmi 0 0.9

* clocks, 100 ns period, starting inside P1
vp1 p1i 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
vp1e p1ei 0 pulse({vdd} 0 49n 0.2n 0.2n 50.8n 100n)
vp2 p2i 0 pulse(0 {vdd} 52n 0.2n 0.2n 45.8n 100n)

* 1.09375 MHz, 7 cycles in 64 samples, 0.8 Vpp differential in for 1.6 Vpp out
vinp vinpi 0 sin(0.9 0.2 1.09375meg 0 0 0)
vinn vinni 0 sin(0.9 -0.2 1.09375meg 0 0 0)

.options reltol=1e-5
.save v(voutp) v(voutn) v(p2)

.control
set num_threads=1

* 4 warm-up samples, then 64
tran 0.05n 6800n 0 0.1n

* waveform for the spectrum
let vd = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sine.txt vd p2
.endc
