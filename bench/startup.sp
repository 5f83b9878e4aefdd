startup testbench, 10 us supply ramp with pd low, then both outer states
.include $ROOT/design/cocpam.sp

* supply ramp, codes 8 and 8, pd low
vcc vcc 0 pwl(0 0 10u {vdd})
vpd pd 0 0
bm3 m3 0 v = v(vcc)
bl3 l3 0 v = v(vcc)

* streams, common mode follows the supply, outer high then outer low at 10.5 us
bcm cm 0 v = max(v(vcc) - 0.25, 0)
vdata data 0 pwl(0 0.2 10.5u 0.2 10.50001u -0.2)
bmp smp 0 v = v(cm) + v(data)
bmn smn 0 v = v(cm) - v(data)
rmp smp msb_p 50
rmn smn msb_n 50
rlp smp lsb_p 50
rln smn lsb_n 50
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.control
save v(out_p) v(out_n) v(vcc) @n.xdut.xbias.xmkick.nsg13_hv_nmos[ids] @n.xdut.xbias.xmhold.nsg13_hv_nmos[ids] @n.xdut.xbias.xmpb.nsg13_hv_pmos[ids]
* At most 4 ns a step: with run C's decks (ngspice alone, extracted core) this gave the same swing
* and kick as 2 ns at every corner, in about 90 CPU seconds instead of 165. Raising reltol to 1e-3
* as well stalled the run at fast_hot.
tran 1n 11u 0 4n
let stop_time = time[length(time) - 1]
if stop_time < 11u*0.999
  echo "the transient stopped at $&stop_time, so no figure is given"
  quit 1
end
let vd = v(out_p) - v(out_n)
meas tran vhigh avg vd from=10.4u to=10.5u
meas tran vlow avg vd from=10.9u to=11u
let swing_mvppd = 1000*(vhigh - vlow)
echo "swing_mvppd = $&swing_mvppd"

* start-up device currents once the bias runs, against the core branch current
let ik = abs(@n.xdut.xbias.xmkick.nsg13_hv_nmos[ids]) + abs(@n.xdut.xbias.xmhold.nsg13_hv_nmos[ids])
let ib = @n.xdut.xbias.xmpb.nsg13_hv_pmos[ids]
meas tran ikick avg ik from=10.3u to=10.5u
meas tran ibranch avg ib from=10.3u to=10.5u
let kick_ua = 1e6*abs(ikick)
let kick_pct = 100*abs(ikick)/abs(ibranch)
echo "kick_ua = $&kick_ua"
echo "kick_pct = $&kick_pct"
.endc
.end
