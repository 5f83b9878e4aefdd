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

* copies of the start-up devices xmfa, xmfb and xmhold and of the branch PMOS xmpb, on copies of their nets
* The drawn bias renumbers its MOS devices, so their currents are read from these copies. A copied node
* that the netlist lacks is created by the copy and stays at 0 V, which the control section refuses.
bcopy_s copy_s 0 v = v(vcc)
bcopy_g copy_g 0 v = v(xdut.xbias.pgate)
bcopy_k copy_k 0 v = v(xdut.xbias.fade)
bcopy_i copy_i 0 v = v(xdut.xbias.inja)
bcopy_j copy_j 0 v = v(xdut.xbias.injb)
bcopy_h copy_h 0 v = v(xdut.xbias.vlow)
bcopy_b copy_b 0 v = v(xdut.xbias.b)
xfa copy_i copy_k copy_s copy_s sg13_hv_pmos w=16u l=1u ng=4 as=3.52p ad=3.04p ps=24.4u pd=19.52u
xfb copy_j copy_k copy_s copy_s sg13_hv_pmos w=8u l=1u ng=2 as=2.04p ad=1.52p ps=12.68u pd=9.52u
xhold copy_g copy_h 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbranch copy_b copy_g copy_s copy_s sg13_hv_pmos w=11.4u l=0.5u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u

.control
save v(out_p) v(out_n) v(vcc) v(xdut.xbias.pgate) v(xdut.xbias.fade) v(xdut.xbias.inja) v(xdut.xbias.injb) v(xdut.xbias.vlow) v(xdut.xbias.b)
save @n.xfa.nsg13_hv_pmos[ids] @n.xfb.nsg13_hv_pmos[ids] @n.xhold.nsg13_hv_nmos[ids] @n.xbranch.nsg13_hv_pmos[ids]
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
foreach node pgate fade inja injb vlow b
  if vecmax(abs(v(xdut.xbias.$node))) = 0
    echo "xdut.xbias.$node is not a net of the bias netlist, so no kick figure is given"
    quit 1
  end
end
let ik = abs(@n.xfa.nsg13_hv_pmos[ids]) + abs(@n.xfb.nsg13_hv_pmos[ids]) + abs(@n.xhold.nsg13_hv_nmos[ids])
let ib = @n.xbranch.nsg13_hv_pmos[ids]
meas tran ikick avg ik from=10.3u to=10.5u
meas tran ibranch avg ib from=10.3u to=10.5u
let kick_ua = 1e6*abs(ikick)
let kick_pct = 100*abs(ikick)/abs(ibranch)
echo "kick_ua = $&kick_ua"
echo "kick_pct = $&kick_pct"
.endc
.end
