trim {label}
.include {header}
.include {netlist}
.include {root}/design/cocpam.sp

vcc vcc 0 {vdd}
vcm cm vcc -0.25
vpd pd 0 0

* codes and input states, 50 ohm sources of 400 mVppd about vcc - 0.25 V
{states}
bmp smp cm v = {amplitude}*(2*v(msel) - 1)
bmn smn cm v = -{amplitude}*(2*v(msel) - 1)
blp slp cm v = {amplitude}*(2*v(lsel) - 1)
bln sln cm v = -{amplitude}*(2*v(lsel) - 1)
rmp smp msb_p 50
rmn smn msb_n 50
rlp slp lsb_p 50
rln sln lsb_n 50

xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd m0 m1 m2 m3 l0 l1 l2 l3 cocpam
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include {root}/bench/feed_copy.inc

.control
save v(out_p) v(out_n) v(mcode) v(lcode) v(msel) v(lsel) {probes}
{sweep}
let vd = v(out_p) - v(out_n)
let iref = {iref}
set wr_singlescale
set wr_vecnames
wrdata {table} v(mcode) v(lcode) v(msel) v(lsel) vd iref
{transient}
.endc
.end
