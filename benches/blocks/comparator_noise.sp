* comparator_noise: input noise of the comparator with the divider, referred to VOUT, with FB at VREF
.include build/models_tt.spice
.include build/cells/bias.spice
.include build/cells/comparator.spice
.include build/cells/divider.spice
.param vdd=3.3
.temp 27

vvin vin 0 {vdd}
vvout vout 0 dc 1.8 ac 1
vref vref_s 0 1.2
rref vref_s vref 10k
xbias vin 0 nb pb ready bias
xcmp vin 0 fb vref nb cmpd comparator
* code 0 and TEST low: every switch of the divider off, because a fully-on nfet_g5v0d10v5 gives negative
* thermal noise in .noise
xdiv vout fb tap 0 0 0 0 0 0 0 divider
* next stage: one 5 V inverter
xli cmpb cmpd 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp cmpb cmpd vin vin sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let ratio = v(fb)/v(vout)
let vtrip = 1.2/ratio
echo "vtrip_v = $&vtrip"
alter vvout dc = $&vtrip
op
let fb_err_mv = 1000*(v(fb) - v(vref))
echo "fb_err_mv = $&fb_err_mv"
noise v(xcmp.a, xcmp.b) vvout dec 20 1 100meg
* the spectrum is the plot before the integrated one
setplot previous
let f = frequency
let sq = inoise_spectrum*inoise_spectrum
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let band = 0.5*(sq[1,n-1] + sq[0,n-2])*df
let to1 = band*(f[1,n-1] le 1.001e6)
let to10 = band*(f[1,n-1] le 1.001e7)
let vn_1mhz_uv = 1e6*sqrt(mean(to1)*length(to1))
let vn_10mhz_uv = 1e6*sqrt(mean(to10)*length(to10))
let code_mv = 4.5
let ratio_10mhz = vn_10mhz_uv*1e-3/code_mv

echo "vn_1mhz_uv = $&vn_1mhz_uv"
echo "vn_10mhz_uv = $&vn_10mhz_uv"
echo "vn_10mhz_per_code = $&ratio_10mhz"
.endc
.end
