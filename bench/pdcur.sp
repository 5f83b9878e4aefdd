pdcur testbench, supply current in power-down
.include $ROOT/design/cocpam.sp

* supply through an ammeter, pd held, codes 8 and 8
* The load's terminations hang on the ammetered supply too, so the figure counts every
* ampere that the supply delivers, the share that enters through out_p and out_n included.
vcc vcc 0 {vdd}
vamm vcc dvcc 0
vcm cm vcc -0.25
vpd pd 0 {vdd}
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* streams held at the outer high state
vmp smp cm 0.2
vmn smn cm -0.2
vlp slp cm 0.2
vln sln cm -0.2
rmp smp msb_p 50
rmn smn msb_n 50
rlp slp lsb_p 50
rln sln lsb_n 50
xdut dvcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam
rop out_p dvcc 50 ; the load, 50 ohm per side to the same supply
ron out_n dvcc 50

* settle from the power-down state, then average
.control
tran 10p 200n 0 1n
let stop_time = time[length(time) - 1]
if stop_time < 200n*0.999
  echo "the transient stopped at $&stop_time, so no figure is given"
  quit 1
end
meas tran ipd avg i(vamm) from=150n to=200n
let ipd_ua = 1e6*ipd
echo "ipd_ua = $&ipd_ua"
.endc
.end
