* Decabo coherent sine drive

* supply, reference and 100 ns clocks
.include $ROOT/benches/clocks.spice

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
