Decabo stage full-scale step

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* leaf cells, for configurations that list the core alone
.include $ROOT/build/xschem/ota_main.spice
.include $ROOT/build/xschem/booster_n.spice
.include $ROOT/build/xschem/booster_p.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/cmfb.spice
.include $ROOT/build/xschem/tgate.spice
.include $ROOT/build/xschem/bootswitch.spice
.include $ROOT/build/xschem/clkbuf.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* common-mode control and outputs start near their settled levels
* The run starts in P1 with the amplifier open loop. Its outputs are held at vcm for the
* operating point, so the CMFB sense caps start with their settled charge and no start-up
* tail reaches the measured samples.
.ic v(xdut.cmc)=0.77 v(voutp)=0.9 v(voutn)=0.9

.include $ROOT/benches/step_drive.spice
.end
