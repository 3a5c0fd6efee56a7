Decabo sampling network: gate on-resistance and capacitors

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice

* gates fully on at the clock levels
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* sampling gate, b held 1 mV above a
va a 0 0.9
eb bref 0 a 0 1
vprobe b bref 1m
xsample a b en enb vdd 0 tgate wn=sample_wn wp=sample_wp nfn=sample_nfn nfp=sample_nfp

* top-plate gate at the common mode
vtop atop 0 0.9
vtopprobe btop atop 1m
xtop atop btop en enb vdd 0 tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp

* Cs and Cf of the p half, top plate grounded
xarray 0 0 0 0 0 csp 0 cfp 0 core_array
vcs csp 0 dc 0 ac 1
vcf cfp 0 dc 0 ac 1

* one side's sampling network: source, both gates, Cs and Cf, top-plate gate to vcm
vsource source 0 dc 0.9 ac 0
rsource source node 100
xgate_cs node plate_cs en enb vdd 0 tgate wn=sample_wn wp=sample_wp nfn=sample_nfn nfp=sample_nfp
xgate_cf node plate_cf en enb vdd 0 tgate wn=sample_wn wp=sample_wp nfn=sample_nfn nfp=sample_nfp
xnetwork 0 top 0 0 0 plate_cs 0 plate_cf 0 core_array
vcm vcm 0 0.9
xgate_top top vcm en enb vdd 0 tgate wn=top_wn wp=top_wp nfn=top_nfn nfp=top_nfp

.control
set num_threads=1

* on-resistance past the input range of 0.7 to 1.1 V a side
dc va 0.6 1.2 0.01
let ron = 1m / abs(i(vprobe))
let ron_top = 1m / abs(i(vtopprobe))
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sampling.txt ron ron_top

* capacitors at 1 MHz
ac lin 1 1meg 1meg
let cs_f = mag(i(vcs)) / (2*pi*1meg)
let cf_f = mag(i(vcf)) / (2*pi*1meg)
echo "cs_f = $&cs_f"
echo "cf_f = $&cf_f"

* lag of the input node and of each plate behind the source, at each input level
alter vcs acmag = 0
alter vcf acmag = 0
alter vsource acmag = 1
setplot const
let level = 0.6
while const.level < 1.201
  alter vsource dc = const.level
  ac lin 1 1meg 1meg
  let lag_node = -cph(v(node)) / (2*pi*1meg)
  let lag_cs = -cph(v(plate_cs) - v(top)) / (2*pi*1meg)
  let lag_cf = -cph(v(plate_cf) - v(top)) / (2*pi*1meg)
  echo "level $&const.level lag_node $&lag_node lag_cs $&lag_cs lag_cf $&lag_cf"
  let const.level = const.level + 0.02
end
.endc
.end
