* Decabo sine input held at each sample

* Sample k is taken at the p1e fall, 49 ns into period k. Its value is applied from 60 ns
* into period k-1, through a 1 ns ramp while the sampling gates are off, so the gates
* see no dv/dt at the sampling edge while the history of the outputs stays that of the sine.
.param period=100n
.func sample_index(t) {floor((t - 60n)/period) + 1}
.func sine_at(k) {sin(2*pi*fin*(k*period + 49n))}
.func ramp(t) {min(1, max(0, (t - 60n - (sample_index(t) - 1)*period)/1n))}
.func held(t) {sine_at(sample_index(t) - 1)*(1 - ramp(t)) + sine_at(sample_index(t))*ramp(t)}
bheldp vinpi 0 v = 0.9 + 0.2*held(time)
bheldn vinni 0 v = 0.9 - 0.2*held(time)
