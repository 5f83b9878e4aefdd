ac testbench, each path alone at balance
* The sweep runs past the line cutoff (50 GHz) so that the MSB path's -3 dB point lies inside it.
.include $ROOT/design/cocpam.sp

* supply, codes 8 and 8, pd low
vcc vcc 0 {vdd}
vcm cm vcc -0.25
vpd pd 0 0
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
op
let iref = 8*@q.xdut.xcore.xqr1.qnpn13g2[ic]
let iref_ua = 1e6*iref
echo "iref_ua = $&iref_ua"
if iref_ua < 350
  echo "the bias is not running at the operating point, so no figure is given"
  quit 1
end
set wr_singlescale
set wr_vecnames

* MSB path
ac dec 40 0.1g 100g
let h = v(out_p) - v(out_n)
wrdata ac_msb.dat h

* LSB path
alter @vmp[acmag] = 0
alter @vmn[acmag] = 0
alter @vlp[acmag] = 0.5
alter @vln[acmag] = 0.5
ac dec 40 0.1g 100g
let h = v(out_p) - v(out_n)
wrdata ac_lsb.dat h
.endc
.end
