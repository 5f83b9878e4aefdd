eye25 testbench, PRBS-7 PAM-4 at 25 GBaud
.include $ROOT/design/cocpam.sp
.include $ROOT/tests/cases/stream_25g.inc

* supply and stream common mode
vcc vcc 0 {vdd}
vcm cm vcc -0.25

* pd low from the operating point, codes 8 and 8
vpd pd 0 0
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* streams from 50 ohm sources, held for 0.5 ns, then the last 19 bits of a period and one whole period
xsrc msb_p msb_n lsb_p lsb_n cm stream_25g
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam

* modulator driver input, 50 ohm and 60 fF per side to vcc
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include $ROOT/bench/feed_copy.inc

.control
save v(out_p) v(out_n) v(vcc) i(vcc) v(xdut.xbias.pgate) @n.xfeed.nsg13_hv_pmos[ids] @q.xdut.xbias.xq5_0.qnpn13g2[ic] @q.xdut.xbias.xq5_1.qnpn13g2[ic] @q.xdut.xbias.xq5_2.qnpn13g2[ic]
* Integrate by the trapezoidal rule with ten times the default truncation error, as eye20 does
option method=trap trtol=70
tran 1p 6.64n 0 2.5p
let stop_time = time[length(time) - 1]
if stop_time < 6.64n*0.999
  echo "the transient stopped at $&stop_time, so no figure is given"
  quit 1
end
let vd = v(out_p) - v(out_n)
if vecmax(abs(v(xdut.xbias.pgate))) = 0
  echo "xdut.xbias.pgate is not a net of the bias netlist, so no figure is given"
  quit 1
end
* current into VB, the bias feed less its PTAT replicas
let iref = @n.xfeed.nsg13_hv_pmos[ids] - @q.xdut.xbias.xq5_0.qnpn13g2[ic] - @q.xdut.xbias.xq5_1.qnpn13g2[ic] - @q.xdut.xbias.xq5_2.qnpn13g2[ic]
meas tran ivcc avg i(vcc) from=1.26n to=6.34n
meas tran vsup avg v(vcc) from=1.26n to=6.34n
let power_mw = -1000*vsup*ivcc
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata eye25.dat vd iref
.endc
.end
