Decabo stage staircase

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* supply, reference and 100 ns clocks
.include $ROOT/benches/clocks.spice

* staircase of 8 levels over full scale, each held 2 samples after 3 warm-up samples
* The sampling switches' boost capacitors start empty, so the first P1 samples nothing, and
* at ss_cold the second and third samples still carry that start.
* Levels change at 60 ns into a period, while the sampling gates are off.
vinp vinpi 0 pwl(
+ 0n 0.700000 460n 0.700000 460.2n 0.757143 660n 0.757143
+ 660.2n 0.814286 860n 0.814286 860.2n 0.871429 1060n 0.871429
+ 1060.2n 0.928571 1260n 0.928571 1260.2n 0.985714 1460n 0.985714
+ 1460.2n 1.042857 1660n 1.042857 1660.2n 1.100000)
vinn vinni 0 pwl(
+ 0n 1.100000 460n 1.100000 460.2n 1.042857 660n 1.042857
+ 660.2n 0.985714 860n 0.985714 860.2n 0.928571 1060n 0.928571
+ 1060.2n 0.871429 1260n 0.871429 1260.2n 0.814286 1460n 0.814286
+ 1460.2n 0.757143 1660n 0.757143 1660.2n 0.700000)

* common-mode control and outputs start near their settled levels
* The run starts in P1 with the amplifier open loop. Its outputs are held at vcm for the
* operating point, so the CMFB sense caps start with their settled charge and no start-up
* tail reaches the measured samples.
.ic v(xdut.cmc)=0.77 v(voutp)=0.9 v(voutn)=0.9

.options reltol=1e-5
.save v(voutp) v(voutn) v(vinpi) v(vinni) v(p1e) v(p2) i(vsup) v(vsupi)
+ v(xdut.topp) v(xdut.topn) v(xdut.cmc)
+ v(xdut.xcore.gn1) v(xdut.xcore.gn2) v(xdut.xcore.gp1) v(xdut.xcore.gp2)

.control
set num_threads=1
tran 0.05n 1900n 0 0.1n

* waveform for the error fit
let vd = v(voutp) - v(voutn)
let vin = v(vinpi) - v(vinni)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata stage.txt vd vin p1e p2

* average supply power over the last 10 periods
meas tran isup avg i(vsup) from=900n to=1900n
meas tran vsupply avg v(vsupi) from=900n to=1900n
let power_mw = -isup * vsupply * 1e3
echo "power_mw = $&power_mw"

* operating point at the end of the last P2
let ocm = (v(voutp) + v(voutn))/2
let tcm = (v(xdut.topp) + v(xdut.topn))/2
meas tran ocm_v find ocm at=1897.5n
meas tran top_cm_v find tcm at=1897.5n
meas tran cmc_v find v(xdut.cmc) at=1897.5n
meas tran gn1_v find v(xdut.xcore.gn1) at=1897.5n
meas tran gn2_v find v(xdut.xcore.gn2) at=1897.5n
meas tran gp1_v find v(xdut.xcore.gp1) at=1897.5n
meas tran gp2_v find v(xdut.xcore.gp2) at=1897.5n
.endc
.end
