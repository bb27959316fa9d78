case 3: s2 off, junction current into fb with bodies on fb
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.subckt gate x fb pwell nwell vdd
xn x 0 fb pwell sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp x vdd fb nwell sky130_fd_pr__pfet_01v8 w=36.6 l=0.15 nf=10 ad=5.307 as=6.368 pd=39.5 ps=47.4
.ends

vrefp vrefp 0 1.2
vvdd vdd 0 1.8

* wells fixed, x 1.2 v, fb 0.22 v
vxa xa 0 1.2
vfba fba 0 0.22
xa xa fba 0 vrefp vdd gate

* bodies on fb, x 1.2 v, fb 0.22 v
vxb xb 0 1.2
vfbb fbb 0 0.22
vbodyb bodyb fbb 0
xb xb fbb bodyb bodyb vdd gate

* mirror, wells fixed, x 0 v, fb 0.8 v
vxc xc 0 0
vfbc fbc 0 0.8
xc xc fbc 0 vrefp vdd gate

* mirror, bodies on fb, x 0 v, fb 0.8 v
vxd xd 0 0
vfbd fbd 0 0.8
vbodyd bodyd fbd 0
xd xd fbd bodyd bodyd vdd gate

.control
op
let q = 61n / (1p * 1.2)
let ia = i(vfba)
let ib = i(vfbb)
let ibody = i(vbodyb)
let ic = i(vfbc)
let id = i(vfbd)
let ibodyd = i(vbodyd)
let sa = abs(ia) * q
let sb = abs(ib) * q
let sc = abs(ic) * q
let sd = abs(id) * q
echo i_fb_wells_fixed = $&ia
echo charge_share_wells_fixed = $&sa
echo i_fb_bodies_on_fb = $&ib
echo i_body_bodies_on_fb = $&ibody
echo charge_share_bodies_on_fb = $&sb
echo i_fb_mirror_wells_fixed = $&ic
echo charge_share_mirror_wells_fixed = $&sc
echo i_fb_mirror_bodies_on_fb = $&id
echo i_body_mirror_bodies_on_fb = $&ibodyd
echo charge_share_mirror_bodies_on_fb = $&sd
.endc
.end
