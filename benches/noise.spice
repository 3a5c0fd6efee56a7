Decabo dynamic range estimate

.include $ROOT/spice/core.spice
.include $ROOT/spice/stage.spice
.include $ROOT/benches/board_linear.spice

* outputs at the common mode; the noise analysis needs an input with an AC value
vsetp setp 0 dc 0.9 ac 1
vsetn setn 0 0.9

* temperature for kT
btemp kelvin 0 v = temper + 273.15

.control
set num_threads=1
op
let kelvin_k = v(kelvin)

* amplifier and switch noise of the amplify state, 1 kHz to 10 GHz
noise v(voutp, voutn) vsetp dec 20 1k 10g 1
setplot noise2
let amp_v2 = onoise_total^2

* kT/C of Cs and Cf sampled and carried to the output, 2kT(Cs+Cf)/Cf^2 differential
let ktc_v2 = 2 * 1.380649e-23 * op1.kelvin_k * 2e-12 / (1e-12)^2

* full scale 0.8 V amplitude differential
let dr_estimate_db = 10*log10(0.32/(amp_v2 + ktc_v2))
let amp_noise_uv2 = amp_v2 * 1e12
let ktc_noise_uv2 = ktc_v2 * 1e12
echo "amp_noise_uv2 = $&amp_noise_uv2"
echo "ktc_noise_uv2 = $&ktc_noise_uv2"
echo "dr_estimate_db = $&dr_estimate_db"

* main contributors, output noise power of both halves in uV2
let input_pair_uv2 = 2e12 * onoise_total.m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt^2
let top_sources_uv2 = 2e12 * onoise_total.m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_01v8^2
let fixed_sinks_uv2 = 2e12 * onoise_total.m.xdut.xcore.xota.xm9.msky130_fd_pr__nfet_01v8^2
let cmc_sinks_uv2 = 2e12 * onoise_total.m.xdut.xcore.xota.xm11.msky130_fd_pr__nfet_01v8^2
let pmos_cascodes_uv2 = 2e12 * onoise_total.m.xdut.xcore.xota.xm5.msky130_fd_pr__pfet_01v8_lvt^2
let nmos_cascodes_uv2 = 2e12 * onoise_total.m.xdut.xcore.xota.xm7.msky130_fd_pr__nfet_01v8^2
let cs_switches_uv2 = 2e12 * (onoise_total.m.xdut.xring.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xring.xa1.xm2.msky130_fd_pr__pfet_01v8_lvt^2)
let cf_switches_uv2 = 2e12 * (onoise_total.m.xdut.xring.xa3.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xring.xa3.xm2.msky130_fd_pr__pfet_01v8_lvt^2)
echo "input_pair_uv2 = $&input_pair_uv2"
echo "top_sources_uv2 = $&top_sources_uv2"
echo "fixed_sinks_uv2 = $&fixed_sinks_uv2"
echo "cmc_sinks_uv2 = $&cmc_sinks_uv2"
echo "pmos_cascodes_uv2 = $&pmos_cascodes_uv2"
echo "nmos_cascodes_uv2 = $&nmos_cascodes_uv2"
echo "cs_switches_uv2 = $&cs_switches_uv2"
echo "cf_switches_uv2 = $&cf_switches_uv2"
.endc
.end
