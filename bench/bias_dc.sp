* bias generator block bench

* supply, with an ammeter into the bias cell alone
.param vfrom=1 tramp=10n pdhi=1
vsup vcc 0 pwl(0 {vdd*vfrom} {tramp} {vdd} 1 {vdd})
vib vcc vcc_bias 0

* pd from a CMOS driver, released at 5 ns and raised again at 30 ns
vpd pd_src 0 pwl(0 {vdd*pdhi} 5n {vdd*pdhi} 5.05n 0 30n 0 30.05n {vdd*pdhi})
rpd pd_src pd 200

xbias vcc_bias 0 pd feed vti_sink run_n bias

* the real loads: the core on VB (eight reference units and 78 DAC unit bases) and the input termination on VTI
* The pair bases sit on the line ends of the termination and the collectors on 50 ohm, codes 8 and 8.
vfeed feed vb 0
vsink vti vti_sink 0
xcore mbp mbn lbp lbn mcp mcn lcp lcn vb pd 0 0 0 vcc 0 0 0 vcc vcc 0 core
xtin mbp mbn lbp lbn vti run_n vcc 0 term_in
rmcp mcp vcc 50
rmcn mcn vcc 50
rlcp lcp vcc 50
rlcn lcn vcc 50

* wire loads of the top level
cwvb vb 0 20f
cwvti vti 0 20f
cwrun run_n 0 10f

* rppd reference for the temperature coefficient
iref 0 rref dc 1m
xrref rref 0 0 rppd w=1u l=40u b=0

* copies of the start-up devices xmfa, xmfb and xmhold and of the branch PMOS xmpb, on copies of their nets
* The drawn bias renumbers its MOS devices, so their currents are read from these copies. A copied node
* that the netlist lacks is created by the copy and stays at 0 V, which the control section refuses.
bcopy_s copy_s 0 v = v(vcc_bias)
bcopy_g copy_g 0 v = v(xbias.pgate)
bcopy_k copy_k 0 v = v(xbias.fade)
bcopy_i copy_i 0 v = v(xbias.inja)
bcopy_j copy_j 0 v = v(xbias.injb)
bcopy_h copy_h 0 v = v(xbias.vlow)
bcopy_b copy_b 0 v = v(xbias.b)
xfa copy_i copy_k copy_s copy_s sg13_hv_pmos w=16u l=1u ng=4 as=3.52p ad=3.04p ps=24.4u pd=19.52u
xfb copy_j copy_k copy_s copy_s sg13_hv_pmos w=8u l=1u ng=2 as=2.04p ad=1.52p ps=12.68u pd=9.52u
xhold copy_g copy_h 0 0 sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbranch copy_b copy_g copy_s copy_s sg13_hv_pmos w=11.4u l=0.5u ng=6 as=2.736p ad=2.166p ps=18.08u pd=13.68u

.control
save all @n.xfa.nsg13_hv_pmos[ids] @n.xfb.nsg13_hv_pmos[ids] @n.xhold.nsg13_hv_nmos[ids] @n.xbranch.nsg13_hv_pmos[ids]

* wake, run and power down at the corner
tran 20p 60n
let ifeed = i(vfeed)
let isink = i(vsink)
let ibias = i(vib)
foreach node pgate fade inja injb vlow b
  if vecmax(abs(v(xbias.$node))) = 0
    echo "xbias.$node is not a net of the bias netlist, so no figure is given"
    quit 1
  end
end
let ikick = abs(@n.xfa.nsg13_hv_pmos[ids]) + abs(@n.xfb.nsg13_hv_pmos[ids]) + abs(@n.xhold.nsg13_hv_nmos[ids])
let icore = abs(@n.xbranch.nsg13_hv_pmos[ids])
meas tran feed_end avg ifeed from=25n to=30n
meas tran feed_a avg ifeed from=25n to=26n
meas tran feed_b avg ifeed from=29n to=30n
meas tran sink_end avg isink from=25n to=30n
meas tran vb_end avg v(vb) from=25n to=30n
meas tran vti_end avg v(vti) from=25n to=30n
meas tran vti_low min v(vti) from=5n to=25n
meas tran run_on avg v(run_n) from=25n to=30n
meas tran run_off avg v(run_n) from=55n to=60n
meas tran kick_end avg ikick from=25n to=30n
meas tran core_end avg icore from=25n to=30n
meas tran ipd_end avg ibias from=55n to=60n
meas tran feed_off avg ifeed from=55n to=60n
meas tran sink_off avg isink from=55n to=60n

* report the running figures only if the feed drifts by less than 0.3% over the last 5 ns
let drift = abs(feed_b - feed_a) / feed_end
if drift < 0.003
  let feed_ua = feed_end * 1e6
  let sink_ua = sink_end * 1e6
  let kick_ua = kick_end * 1e6
  let core_ua = core_end * 1e6
  let kick_pct = 100 * kick_end / core_end
  echo "feed_ua = $&feed_ua"
  echo "sink_ua = $&sink_ua"
  echo "vb_v = $&vb_end"
  echo "vti_v = $&vti_end"
  let vti_dip_mv = (vti_end - vti_low) * 1e3
  echo "vti_dip_mv = $&vti_dip_mv"
  echo "run_n_on_v = $&run_on"
  echo "core_branch_ua = $&core_ua"
  echo "kick_ua = $&kick_ua"
  echo "kick_pct = $&kick_pct"
  let err = abs(ifeed / feed_end - 1)
  let late = time * (err gt 0.01) * (time gt 5.025n) * (time lt 30n)
  let wake_ns = (vecmax(late) - 5.025n) * 1e9
  echo "wake_ns = $&wake_ns"
end
let ipd_ua = ipd_end * 1e6
let feed_off_ua = feed_off * 1e6
let sink_off_ua = sink_off * 1e6
echo "ipd_ua = $&ipd_ua"
echo "feed_pd_ua = $&feed_off_ua"
echo "sink_pd_ua = $&sink_off_ua"
echo "run_n_pd_v = $&run_off"

* largest Vce of any bias HBT over power-down, wake, run and power-down again
let hi = vecmax(v(xbias.a) - v(xbias.e1))
let next = vecmax(v(xbias.b) - v(xbias.e2))
let hi = (hi + next + abs(hi - next)) / 2
let next = vecmax(v(xbias.a) - v(xbias.e3_0))
let hi = (hi + next + abs(hi - next)) / 2
let next = vecmax(v(xbias.c4) - v(xbias.e4_0))
let hi = (hi + next + abs(hi - next)) / 2
let next = vecmax(v(vb) - v(xbias.e5_0))
let hi = (hi + next + abs(hi - next)) / 2
let next = vecmax(v(xbias.ngate) - v(xbias.e6_0))
let hi = (hi + next + abs(hi - next)) / 2
let next = vecmax(v(xbias.c7) - v(xbias.e7))
let hi = (hi + next + abs(hi - next)) / 2
echo "vce_max_v = $&hi"

* slow supply ramp with pd low
alterparam vfrom=0
alterparam tramp=10u
alterparam pdhi=0
reset
tran 1n 14u 0 2n
let stop_time = time[length(time) - 1]
if stop_time < 14u*0.999
  echo "the slow ramp stopped at $&stop_time, so no ramp_slow_feed_ua is given"
else
  meas tran ramp_slow avg i(vfeed) from=13u to=14u
  let ramp_slow_ua = ramp_slow * 1e6
  echo "ramp_slow_feed_ua = $&ramp_slow_ua"
end

* fast supply ramp with pd low
alterparam tramp=10n
reset
tran 20p 40n
let stop_time = time[length(time) - 1]
if stop_time < 40n*0.999
  echo "the fast ramp stopped at $&stop_time, so no ramp figure is given"
else
  meas tran ramp_fast avg i(vfeed) from=35n to=40n
  let ramp_fast_ua = ramp_fast * 1e6
  echo "ramp_fast_feed_ua = $&ramp_fast_ua"
  let hi = vecmax(v(xbias.c4) - v(xbias.e4_0))
  let next = vecmax(v(xbias.a) - v(xbias.e1))
  let hi = (hi + next + abs(hi - next)) / 2
  let next = vecmax(v(xbias.b) - v(xbias.e2))
  let hi = (hi + next + abs(hi - next)) / 2
  let next = vecmax(v(vb) - v(xbias.e5_0))
  let hi = (hi + next + abs(hi - next)) / 2
  let next = vecmax(v(xbias.ngate) - v(xbias.e6_0))
  let hi = (hi + next + abs(hi - next)) / 2
  let next = vecmax(v(xbias.c7) - v(xbias.e7))
  let hi = (hi + next + abs(hi - next)) / 2
  echo "vce_ramp_v = $&hi"
end

* feed x rppd over temperature, each point from its own wake
alterparam vfrom=1
alterparam pdhi=1
reset
set products = ( )
set stopped = 0
foreach t 0 27 55 80 105
  option temp=$t
  tran 50p 25n
  let stop_time = time[length(time) - 1]
  if stop_time < 25n*0.999
    set stopped = 1
  end
  meas tran fr_t avg i(vfeed) from=22n to=25n
  meas tran rr_t avg v(rref) from=22n to=25n
  let fr = fr_t * rr_t
  set products = ( $products $&fr )
end
if $stopped = 1
  echo "a wake of the temperature sweep stopped early, so no feed_r_spread_pct is given"
else
  let fmax = 0
  let fmin = 1
  let fsum = 0
  foreach product $products
    let fmax = (fmax + $product + abs(fmax - $product)) / 2
    let fmin = (fmin + $product - abs(fmin - $product)) / 2
    let fsum = fsum + $product
  end
  let feed_r_spread_pct = 100 * (fmax - fmin) / (fsum / 5)
  echo "feed_r_spread_pct = $&feed_r_spread_pct"
end
.endc
.end
