Decabo numerical floor, coherent sine on an ideal stage

.include $ROOT/benches/floor/ideal_stage.spice
.include $ROOT/benches/board.spice

* ideal stage in place of the stage
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 stage_ideal

* 7 cycles in 64 samples
.param fin=1.09375meg
.include $ROOT/benches/sine_input.spice
.include $ROOT/benches/sine_drive.spice
.end
