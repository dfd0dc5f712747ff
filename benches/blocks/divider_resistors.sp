* divider_resistors: FB/VOUT at every code, the cell against two twins in res_xhigh_po
.include build/models_tt.spice
.include build/cells/divider.spice

* twin of the cell: the same 122 units in res_xhigh_po, W 0.69 and L 5.9 unless given (18.57 kOhm at tt, the cell's unit before L 47; only ratios are compared)
.subckt unit_xhigh r0 r1 w=0.69 l=5.9
x1 r1 r0 0 sky130_fd_pr__res_xhigh_po W={w} L={l} mult=1 m=1
.ends
.subckt pair_xhigh r0 r1 w=0.69 l=5.9
x1 r0 r1 unit_xhigh w={w} l={l}
x2 r0 r1 unit_xhigh w={w} l={l}
.ends
.subckt quad_xhigh r0 r1 w=0.69 l=5.9
x1 r0 r1 unit_xhigh w={w} l={l}
x2 r0 r1 unit_xhigh w={w} l={l}
x3 r0 r1 unit_xhigh w={w} l={l}
x4 r0 r1 unit_xhigh w={w} l={l}
.ends
.subckt s2_xhigh r0 r1 w=0.69 l=5.9
x1 r0 m unit_xhigh w={w} l={l}
x2 m r1 unit_xhigh w={w} l={l}
.ends
.subckt s4_xhigh r0 r1 w=0.69 l=5.9
x1 r0 m s2_xhigh w={w} l={l}
x2 m r1 s2_xhigh w={w} l={l}
.ends
.subckt s8_xhigh r0 r1 w=0.69 l=5.9
x1 r0 m s4_xhigh w={w} l={l}
x2 m r1 s4_xhigh w={w} l={l}
.ends
.subckt s16_xhigh r0 r1 w=0.69 l=5.9
x1 r0 m s8_xhigh w={w} l={l}
x2 m r1 s8_xhigh w={w} l={l}
.ends
.subckt s32_xhigh r0 r1 w=0.69 l=5.9
x1 r0 m s16_xhigh w={w} l={l}
x2 m r1 s16_xhigh w={w} l={l}
.ends
.subckt divider_xhigh vout fb tap gnd t0 t1 t2 t3 t4 tst w=0.69 l=5.9
* top leg: 29 units and a pair above the tap, 4 below
xtb1 vout b1 s16_xhigh w={w} l={l}
xtb2 b1 b2 s8_xhigh w={w} l={l}
xtb3 b2 b3 s4_xhigh w={w} l={l}
xtb4 b3 b4 unit_xhigh w={w} l={l}
xtb5 b4 tap pair_xhigh w={w} l={l}
xta tap fb s4_xhigh w={w} l={l}
* fixed bottom: 58 units, a pair and a quad
xf1 fb f1 s32_xhigh w={w} l={l}
xf2 f1 f2 s16_xhigh w={w} l={l}
xf3 f2 f3 s8_xhigh w={w} l={l}
xf4 f3 f4 s2_xhigh w={w} l={l}
xf5 f4 f5 pair_xhigh w={w} l={l}
xf6 f5 n6 quad_xhigh w={w} l={l}
* TEST offset and trim bits, each shorted while its gate is high
xo1 n6 n6a pair_xhigh w={w} l={l}
xo2 n6a n5 quad_xhigh w={w} l={l}
xr0 n5 n4 pair_xhigh w={w} l={l}
xr1 n4 n3 unit_xhigh w={w} l={l}
xr2 n3 n2 s2_xhigh w={w} l={l}
xr3 n2 n1 s4_xhigh w={w} l={l}
xr4 n1 gnd s8_xhigh w={w} l={l}
xmso n6 tst n5 gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xms0 n5 t0 n4 gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xms1 n4 t1 n3 gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xms2 n3 t2 n2 gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xms3 n2 t3 n1 gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
xms4 n1 t4 gnd gnd sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* antenna diodes on the two gate inputs
xdfb gnd fb sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
xdtap gnd tap sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2
.ends

vout vout 0 1.8
vg0 t0 0 0
vg1 t1 0 0
vg2 t2 0 0
vg3 t3 0 0
vg4 t4 0 0
vtst tst 0 0
xcell vout fb_cell tap_cell 0 t0 t1 t2 t3 t4 tst divider
xtwin vout fb_twin tap_twin 0 t0 t1 t2 t3 t4 tst divider_xhigh
* wider and longer units (W 1.41, L 12.54, 18.5 kOhm): twice the length for the same field
xwide vout fb_wide tap_wide 0 t0 t1 t2 t3 t4 tst divider_xhigh w=1.41 l=12.54

.control
set num_threads=1
echo "code tst high xhigh ppm wide ppm"
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach k 0 1 2 3 4
    let level = 3.3*(floor($code/2^$k) - 2*floor($code/2^($k + 1)))
    alter vg$k dc = $&level
  end
  foreach test 0 1
    let level = 3.3*$test
    alter vtst dc = $&level
    op
    let rc = v(fb_cell)/1.8
    let rt = v(fb_twin)/1.8
    let rw = v(fb_wide)/1.8
    let ppm = 1e6*(rt/rc - 1)
    let ppmw = 1e6*(rw/rc - 1)
    * a behavioural twin can settle on a false solution: flag it rather than print it as a ratio
    if abs(ppm) gt 1e4
      set twin = "false_operating_point"
    else
      set twin = "$&ppm"
    end
    if abs(ppmw) gt 1e4
      set wide = "false_operating_point"
    else
      set wide = "$&ppmw"
    end
    echo "$code $test $&rc $&rt $twin $&rw $wide"
  end
end
quit
.endc
.end
