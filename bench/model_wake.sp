model wake, pd released and asserted again with the outer state held
.include {header}
.include {netlist}
.include {root}/design/cocpam.sp

* supply, codes 8 and 8
vcc vcc 0 {vdd}
vcm cm vcc -0.25
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* pd released at 1 ns and asserted at 16 ns, 50 ps edges
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 16n 0 16.05n {vdd})

* streams held at the outer high state
vmp smp cm 0.2
vmn smn cm -0.2
vlp slp cm 0.2
vln sln cm -0.2
rmp smp msb_p 50
rmn smn msb_n 50
rlp slp lsb_p 50
rln sln lsb_n 50
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam

* modulator driver input, 50 ohm and 60 fF per side to vcc
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include {root}/bench/feed_copy.inc

.control
save v(out_p) v(out_n) v(pd) i(vcc) i(vcm) v(vcc) {probes}
* ten times the default truncation error, as the wake bench uses
option trtol=70
tran 5p 20n 0 20p
let stop_time = time[length(time) - 1]
if stop_time < 20n*0.999
  echo "the transient stopped at $&stop_time"
  quit 1
end
let vd = v(out_p) - v(out_n)
let iref = {iref}
* The supply current counts the load's terminations on the same supply, as the power and
* power-down rows do, and leaves out the common-mode source's, which the serializer carries.
let isupply = -i(vcc) + i(vcm)
set wr_singlescale
set wr_vecnames
wrdata model_wake.dat vd iref isupply v(pd)
.endc
.end
