Decabo sine near Nyquist with the input held at each sample

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board.spice

* stage under test
xdut vdd 0 vinp vinn voutp voutn vcm p1 p1e p2 pd stage

* common-mode control and outputs start near their settled levels
* The run starts in P1 with the amplifier open loop. Its outputs are held at vcm for the
* operating point, so the CMFB sense caps start with their settled charge and no start-up
* tail reaches the measured samples.
.ic v(xdut.cmc)=0.77 v(voutp)=0.9 v(voutn)=0.9

* the sine bench's values at 31 cycles in 64 samples
.param fin=4.84375meg
.include $ROOT/benches/sine_held_input.spice
.include $ROOT/benches/sine_drive.spice
.end
