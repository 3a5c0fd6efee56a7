* Decabo coherent sine drive

* Sources and the run of the bench, shared with its numerical-floor twin.

* supply, reference and 100 ns clocks
.include $ROOT/benches/clocks.spice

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
