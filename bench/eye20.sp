eye20 testbench, PRBS-7 PAM-4 at 20 GBaud
.include $ROOT/design/cocpam.sp
.include $ROOT/tests/cases/stream_20g.inc

* supply and stream common mode
vcc vcc 0 {vdd}
vcm cm vcc -0.25

* pd low from the operating point, codes 8 and 8, or 15 and 15 with full = 1
.param full=0
vpd pd 0 0
vm0 m0 0 {full*vdd}
vm1 m1 0 {full*vdd}
vm2 m2 0 {full*vdd}
vm3 m3 0 {vdd}
vl0 l0 0 {full*vdd}
vl1 l1 0 {full*vdd}
vl2 l2 0 {full*vdd}
vl3 l3 0 {vdd}

* streams from 50 ohm sources, held for 0.5 ns, then the last 19 bits of a period and one whole period
xsrc msb_p msb_n lsb_p lsb_n cm stream_20g
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd m0 m1 m2 m3 l0 l1 l2 l3 cocpam

* modulator driver input, 50 ohm and 60 fF per side to vcc
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include $ROOT/bench/feed_copy.inc

.control
save v(out_p) v(out_n) v(vcc) i(vcc) v(xdut.xbias.pgate) @n.xfeed.nsg13_hv_pmos[ids] @q.xdut.xbias.xq5_0.qnpn13g2[ic] @q.xdut.xbias.xq5_1.qnpn13g2[ic] @q.xdut.xbias.xq5_2.qnpn13g2[ic]
* Integrate by the trapezoidal rule, which needs fewer steps than gear for the same eye, with the
* time step held to ten times ngspice's default truncation error (trtol 70). The operating point
* keeps reltol 1e-4. With run C's deck at tt (ngspice alone, extracted core) the smallest eye came
* out 129.9 mV at trtol 70,
* 132.5 mV at trtol 7 and 133.3 mV at trtol 7 with reltol 1e-5 (94, 193 and 365 CPU seconds); the
* outer swing moved by 1.2 mVppd. The coarser figure is the lower one.
option method=trap trtol=70
tran 1p 8.1n 0 2.5p
let stop_time = time[length(time) - 1]
if stop_time < 8.1n*0.999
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
meas tran ivcc avg i(vcc) from=1.45n to=7.8n
meas tran vsup avg v(vcc) from=1.45n to=7.8n
let power_mw = -1000*vsup*ivcc
echo "power_mw = $&power_mw"
set wr_singlescale
set wr_vecnames
wrdata eye20.dat vd iref
.endc
.end
