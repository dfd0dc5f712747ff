* HS switch candidates per um: on-current at 50 mV against off current with VIN across
.include build/models_tt.spice
.temp 27
.param vdd=2.5

* NMOS, bootstrapped: gate at VIN above the source when on, at the source when off
Vgn_on gn_on 0 {vdd}
Vdn_on dn_on 0 0.05
Xn_on dn_on gn_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1
Vdn_off dn_off 0 {vdd}
Xn_off dn_off 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1

* PMOS from VIN: gate at ground when on, at VIN when off
Vsp sp 0 {vdd}
Vdp_on dp_on 0 {vdd-0.05}
Xp_on dp_on 0 sp sp sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1
Vdp_off dp_off 0 0
Xp_off dp_off sp sp sp sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1

.control
set num_threads=1
op
let ron_n = 0.05/abs(i(Vdn_on))*10
let ron_p = 0.05/abs(i(Vdp_on))*10
let leak_n = abs(i(Vdn_off))/10
let leak_p = abs(i(Vdp_off))/10
echo "width_n_um_1ohm = $&ron_n"
echo "width_p_um_1ohm = $&ron_p"
let leak_n_pa = leak_n*1e12
echo "leak_n_pa_um = $&leak_n_pa"
let leak_p_pa = leak_p*1e12
echo "leak_p_pa_um = $&leak_p_pa"
let idle_n = leak_n*ron_n*1e9
let idle_p = leak_p*ron_p*1e9
echo "idle_n_na_at_1ohm = $&idle_n"
echo "idle_p_na_at_1ohm = $&idle_p"
.endc
.end
