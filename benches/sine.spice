Decabo stage coherent sine

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* common-mode control starts near its settled level
.ic v(xdut.cmc)=0.77

* 7 cycles in 64 samples
.param fin=1.09375meg
.include $ROOT/benches/sine_input.spice
.include $ROOT/benches/sine_drive.spice
.end
