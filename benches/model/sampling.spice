Decabo sampling network: switch on-resistance and capacitors

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice

* supply and the P1 clock buffer, clocks starting inside P1
* The operating point sees the clock low, where the switches hold a defined state.
vdd vdd 0 {vdd}
vclk clk 0 dc 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clk p1 50
xk1 p1 p1t p1b vdd 0 clkbuf

* sampling switch, b held 1 mV above a
va a 0 0.9
eb bref 0 a 0 1
vprobe b bref 1m
xsample a b p1t p1b vdd 0 bootswitch w=sample_w nf=sample_nf

* top-plate gate at the common mode, fully on
ven en 0 {vdd}
venb enb 0 0
vtop atop 0 0.9
vtopprobe btop atop 1m
xtop atop btop en enb vdd 0 tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp

* Cs and Cf of the p half, top plate grounded
xarray 0 0 0 0 0 csp 0 cfp 0 core_array
vcs csp 0 dc 0 ac 1
vcf cfp 0 dc 0 ac 1

* one side's sampling network: source, both switches, Cs and Cf, top-plate gate to vcm
* The source ramps at 5 V/us from 125 ns, in the second P1, and passes the level of a at
* 140 ns, so the lag of each node is its offset from the source once the ramp has settled.
bsource source 0 v = v(a) + 5e6*((time - 125n)*u(time - 125n) - 15n)
rsource source node 100
xswitch_cs node plate_cs p1t p1b vdd 0 bootswitch w=sample_w nf=sample_nf
xswitch_cf node plate_cf p1t p1b vdd 0 bootswitch w=sample_w nf=sample_nf
xnetwork 0 top 0 0 0 plate_cs 0 plate_cf 0 core_array
vcm vcm 0 0.9
xgate_top top vcm en enb vdd 0 tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp

.options reltol=1e-6
.save i(vcs) i(vcf) i(vtopprobe) i(vprobe) v(source) v(node) v(plate_cs) v(plate_cf) v(top)

.control
set num_threads=1

* capacitors at 1 MHz
ac lin 1 1meg 1meg
let cs_f = mag(i(vcs)) / (2*pi*1meg)
let cf_f = mag(i(vcf)) / (2*pi*1meg)
echo "cs_f = $&cs_f"
echo "cf_f = $&cf_f"

* top-plate gate
op
setplot const
let ron_top_value = 1m / abs(op1.i(vtopprobe))

* on-resistance 40 ns into the second P1, after the boost, and the lag of each node
* Every level runs its own two periods, so the boost capacitors start from the same state.
let points = 61
let ron_levels = vector(points)
let index = 0
let level_now = 0.6
while const.index < const.points
  let const.level_now = 0.6 + 0.01*const.index
  alter va dc = const.level_now
  tran 0.05n 142n 0 0.05n
  meas tran iprobe find i(vprobe) at=140n
  let gap_node = v(source) - v(node)
  let gap_cs = v(source) - v(plate_cs) + v(top)
  let gap_cf = v(source) - v(plate_cf) + v(top)
  meas tran offset_node avg gap_node from=138n to=142n
  meas tran start_node avg gap_node from=120n to=125n
  meas tran offset_cs avg gap_cs from=138n to=142n
  meas tran start_cs avg gap_cs from=120n to=125n
  meas tran offset_cf avg gap_cf from=138n to=142n
  meas tran start_cf avg gap_cf from=120n to=125n
  let const.ron_levels[const.index] = 1m / abs(iprobe)
  let lag_node = (offset_node - start_node) / 5e6
  let lag_cs = (offset_cs - start_cs) / 5e6
  let lag_cf = (offset_cf - start_cf) / 5e6
  echo "level $&const.level_now lag_node $&lag_node lag_cs $&lag_cs lag_cf $&lag_cf"
  destroy
  setplot const
  let const.index = const.index + 1
end

* on-resistance against the level, on the scale of a DC sweep
setplot new
compose v-sweep start=0.6 stop=1.2 lin=61
let ron = const.ron_levels
let ron_top = 0*ron + const.ron_top_value
setscale v-sweep
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sampling.txt ron ron_top
.endc
.end
