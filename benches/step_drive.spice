* Decabo full-scale step drive

* supply and reference
vsup vsupi 0 {vdd}
vcmi vcmi 0 0.9

* powered up
vpd pdi 0 0

* clocks: five 100 ns periods, then two periods whose P2 lasts 1 us
* Each long P2 ends 2 ns before the next P1, as in a normal period.
vp1 p1i 0 pwl(
+ 0n {vdd} 50n {vdd} 50.2n 0 100n 0 100.2n {vdd} 150n {vdd}
+ 150.2n 0 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0 300n 0
+ 300.2n {vdd} 350n {vdd} 350.2n 0 400n 0 400.2n {vdd} 450n {vdd}
+ 450.2n 0 500n 0 500.2n {vdd} 550n {vdd} 550.2n 0 1554n 0
+ 1554.2n {vdd} 1604n {vdd} 1604.2n 0)
vp1e p1ei 0 pwl(
+ 0n {vdd} 49n {vdd} 49.2n 0 100n 0 100.2n {vdd} 149n {vdd}
+ 149.2n 0 200n 0 200.2n {vdd} 249n {vdd} 249.2n 0 300n 0
+ 300.2n {vdd} 349n {vdd} 349.2n 0 400n 0 400.2n {vdd} 449n {vdd}
+ 449.2n 0 500n 0 500.2n {vdd} 549n {vdd} 549.2n 0 1554n 0
+ 1554.2n {vdd} 1603n {vdd} 1603.2n 0)
vp2 p2i 0 pwl(
+ 0n 0 52n 0 52.2n {vdd} 98n {vdd} 98.2n 0 152n 0
+ 152.2n {vdd} 198n {vdd} 198.2n 0 252n 0 252.2n {vdd} 298n {vdd}
+ 298.2n 0 352n 0 352.2n {vdd} 398n {vdd} 398.2n 0 452n 0
+ 452.2n {vdd} 498n {vdd} 498.2n 0 552n 0 552.2n {vdd} 1552n {vdd}
+ 1552.2n 0 1606n 0 1606.2n {vdd} 2606n {vdd} 2606.2n 0)

* input alternates between -0.4 V and +0.4 V differential, one sample each
* The last two samples (the long periods) are +0.4 V then -0.4 V.
vinp vinpi 0 pwl(
+ 0n 0.7 60n 0.7 60.2n 1.1 160n 1.1 160.2n 0.7 260n 0.7 260.2n 1.1
+ 360n 1.1 360.2n 0.7 460n 0.7 460.2n 1.1 1500n 1.1 1500.2n 0.7)
vinn vinni 0 pwl(
+ 0n 1.1 60n 1.1 60.2n 0.7 160n 0.7 160.2n 1.1 260n 1.1 260.2n 0.7
+ 360n 0.7 360.2n 1.1 460n 1.1 460.2n 0.7 1500n 0.7 1500.2n 1.1)

.options reltol=1e-5
.save v(voutp) v(voutn) v(p2)

.control
set num_threads=1
tran 0.05n 2614n 0 0.1n

* waveform for the settling fit
let vd = v(voutp) - v(voutn)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata step.txt vd p2
.endc
