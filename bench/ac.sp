ac testbench, each path alone at balance
* The sweep runs past the line cutoff (50 GHz) so that the MSB path's -3 dB point lies inside it.
.include $ROOT/design/cocpam.sp

* supply, codes 8 and 8, pd low
* Every operating point sees pd low. The waveform serves the start-up transient that the corner
* crossings run first, in which pd falls at 0.15 ns.
vcc vcc 0 {vdd}
vcm cm vcc -0.25
vpd pd 0 dc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* streams at balance from 50 ohm sources
vmp smp cm dc 0 ac 0.5
vmn smn cm dc 0 ac 0.5 180
vlp slp cm dc 0 ac 0
vln sln cm dc 0 ac 0 180
rmp smp msb_p 50
rmn smn msb_n 50
rlp slp lsb_p 50
rln sln lsb_n 50
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam

* modulator driver input
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.control
set wr_singlescale
set wr_vecnames

* MSB path
* Each ac solves its own operating point, so the reference current is read after the run.
ac dec 40 0.1g 100g
let iref_ua = 8e6*@q.xdut.xcore.xqr1.qnpn13g2[ic]
echo "iref_ua = $&iref_ua"
set iref_msb_ua = $&iref_ua
if iref_ua < 350
  echo "the bias is not running at the operating point, so no figure is given"
  quit 1
end
let h = v(out_p) - v(out_n)
wrdata ac_msb.dat h

* LSB path
* Hold its operating point to the MSB run's, since gmin stepping at 105 C has ended in the zero
* state of the bias after the first operating point had converged.
alter @vmp[acmag] = 0
alter @vmn[acmag] = 0
alter @vlp[acmag] = 0.5
alter @vln[acmag] = 0.5
ac dec 40 0.1g 100g
let iref_lsb_ua = 8e6*@q.xdut.xcore.xqr1.qnpn13g2[ic]
if abs(iref_lsb_ua - $iref_msb_ua) > 0.01*$iref_msb_ua
  echo "the LSB run's operating point has $&iref_lsb_ua uA of reference current against $iref_msb_ua, so no figure is given"
  quit 1
end
let h = v(out_p) - v(out_n)
wrdata ac_lsb.dat h
.endc
.end
