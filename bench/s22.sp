s22 testbench, output return loss into a 100 ohm differential port
.include $ROOT/design/cocpam.sp

* supply, codes 8 and 8, pd low
* Every operating point sees pd low. The waveform serves the start-up transient that the corner
* crossings run first, in which pd falls at 0.15 ns.
vcc vcc 0 {vdd}
vcm cm vcc -0.25
vpd pd 0 dc 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* streams at balance
rmp cm msb_p 50
rmn cm msb_n 50
rlp cm lsb_p 50
rln cm lsb_n 50
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam

* output pad and ESD stay with the driver, the port replaces the load
cop out_p vcc 60f
con out_n vcc 60f
vpp pp vcc dc 0 ac 0.5
vpn pn vcc dc 0 ac 0.5 180
rpp pp out_p 50
rpn pn out_n 50

.control
* The ac run solves its own operating point, so the reference current is read after it.
ac dec 40 0.1g 16g
let iref_ua = 8e6*@q.xdut.xcore.xqr1.qnpn13g2[ic]
echo "iref_ua = $&iref_ua"
if iref_ua < 350
  echo "the bias is not running at the operating point, so no figure is given"
  quit 1
end
let s22 = 2*(v(out_p) - v(out_n)) - 1
let rl = -db(s22)
meas ac rl_min_db min rl
set wr_singlescale
set wr_vecnames
wrdata s22.dat rl
.endc
.end
