Decabo stage supply current in power-down

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* supply and reference up, powered down
vsup vsupi 0 {vdd}
vcmi vcmi 0 0.9
vpd pdi 0 {vdd}

* clocks held low and inputs at the common mode, as the ADC holds them in power-down
vp1 p1i 0 0
vp1e p1ei 0 0
vp2 p2i 0 0
vinp vinpi 0 0.9
vinn vinni 0 0.9

.save i(vsup) v(xdut.vbn) v(xdut.vbp)

.control
set num_threads=1
tran 1n 2u

* supply current over two windows, to show it has settled
meas tran isup_early avg i(vsup) from=0.5u to=1u
meas tran isup avg i(vsup) from=1.5u to=2u
let idd_early_ua = -isup_early / 1u
let idd_ua = -isup / 1u
echo "idd_early_ua = $&idd_early_ua"
echo "idd_ua = $&idd_ua"
echo "pd_current_ua = $&idd_ua"

* bias outputs at their off rails
meas tran vbn_v find v(xdut.vbn) at=2u
meas tran vbp_v find v(xdut.vbp) at=2u
.endc
.end
