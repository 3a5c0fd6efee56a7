Transmission gate on-resistance

.include $ROOT/spice/stage.spice

* Power the gate fully on
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* Hold b 1 mV above a
va a 0 0.9
eb bref 0 a 0 1
vprobe b bref 1m

* Flip-around size
x1 a b en enb vdd 0 tgate wn=40 wp=80 nfn=8 nfp=8

* Step a over the sampled range
.dc va 0.7 1.1 0.1

.control
set num_threads=1
run

let ron = 1m / abs(i(vprobe))
print v(a) ron

let ron_max = vecmax(ron)
let ron_change = vecmax(ron) - vecmin(ron)
echo "ron_max_ohm = $&ron_max"
echo "ron_change_ohm = $&ron_change"
.endc

.end
