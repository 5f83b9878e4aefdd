wake testbench, pd release with the four input states held
.include $ROOT/design/cocpam.sp

* supply, codes 8 and 8
vcc vcc 0 {vdd}
vcm cm vcc -0.25
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* pd released at 1 ns with a 50 ps edge
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)

* one driver per input state, symbol k = 2 msb + lsb
vhi hi cm 0.2
vlo lo cm -0.2
.subckt held vcc pd m3 l3 mp mn lp ln out_p out_n
rmp mp msb_p 50
rmn mn msb_n 50
rlp lp lsb_p 50
rln ln lsb_n 50
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f
.ends held
x0 vcc pd m3 l3 lo hi lo hi o0p o0n held
x1 vcc pd m3 l3 lo hi hi lo o1p o1n held
x2 vcc pd m3 l3 hi lo lo hi o2p o2n held
x3 vcc pd m3 l3 hi lo hi lo o3p o3n held

.control
save v(o0p) v(o0n) v(o1p) v(o1n) v(o2p) v(o2n) v(o3p) v(o3n) v(pd) v(x0.xdut.xbias.a) v(x1.xdut.xbias.a) v(x2.xdut.xbias.a) v(x3.xdut.xbias.a)
* ten times the default truncation error and at most 100 ps a step. With run C's deck at tt (ngspice
* alone, extracted core) the wake time came out 3.908 ns against 3.859 ns with the defaults and
* 50 ps, in 54 CPU seconds instead of 149
option trtol=70
tran 5p 25n 0 100p
let stop_time = time[length(time) - 1]
if stop_time < 25n*0.999
  echo "the transient stopped at $&stop_time, so no figure is given"
  quit 1
end
* lowest A of any copy, against the collector-substrate junction of the bias HBTs
if vecmax(abs(v(x0.xdut.xbias.a))) = 0
  echo "xdut.xbias.a is not a net of the bias netlist, so no figure is given"
  quit 1
end
let amin = vecmin(v(x0.xdut.xbias.a))
let next = vecmin(v(x1.xdut.xbias.a))
let amin = (amin + next - abs(amin - next)) / 2
let next = vecmin(v(x2.xdut.xbias.a))
let amin = (amin + next - abs(amin - next)) / 2
let next = vecmin(v(x3.xdut.xbias.a))
let amin = (amin + next - abs(amin - next)) / 2
echo "a_min_v = $&amin"
let s0 = v(o0p) - v(o0n)
let s1 = v(o1p) - v(o1n)
let s2 = v(o2p) - v(o2n)
let s3 = v(o3p) - v(o3n)
set wr_singlescale
set wr_vecnames
wrdata wake.dat s0 s1 s2 s3 v(pd)
.endc
.end
