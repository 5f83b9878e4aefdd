model level sweep
.include {header}
.include {netlist}
.include {root}/design/cocpam.sp

* supply, codes and input states of each request
vcc vcc 0 {vdd}
vcm cm vcc -0.25
vpd pd 0 0

* 50 ohm sources of 400 mVppd about vcc - 0.25 V
{sources}
bmp smp cm v = 0.2*(2*v(msel) - 1)
bmn smn cm v = -0.2*(2*v(msel) - 1)
blp slp cm v = 0.2*(2*v(lsel) - 1)
bln sln cm v = -0.2*(2*v(lsel) - 1)
rmp smp msb_p 50
rmn smn msb_n 50
rlp slp lsb_p 50
rln sln lsb_n 50
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd m0 m1 m2 m3 l0 l1 l2 l3 cocpam

* modulator driver input, 50 ohm and 60 fF per side to vcc
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include {root}/bench/feed_copy.inc

.control
save v(out_p) v(out_n) v(step) v(mcode) v(lcode) v(msel) v(lsel) i(vcc) i(vcm) v(vcc) {probes}
set wr_singlescale
set wr_vecnames

* every request, with substeps between them; the first point is the bias's operating point, and
* a separate op before it would solve that point twice
{sweep}
let vd = v(out_p) - v(out_n)
let iref = {iref}
* The supply current counts the load's terminations on the same supply, as the power and
* power-down rows do, and leaves out the common-mode source's, which the serializer carries.
let isupply = -i(vcc) + i(vcm)
wrdata model_sweep.dat v(step) v(mcode) v(lcode) v(msel) v(lsel) vd iref isupply
.endc
.end
