* bias generator block bench

* supply, with an ammeter into the bias cell alone
.param vfrom=1 tramp=10n pdhi=1
vsup vcc 0 pwl(0 {vdd*vfrom} {tramp} {vdd} 1 {vdd})
vib vcc vcc_bias 0

* pd from a CMOS driver, released at 5 ns and raised again at 30 ns
vpd pd_src 0 pwl(0 {vdd*pdhi} 5n {vdd*pdhi} 5.05n 0 30n 0 30.05n {vdd*pdhi})
rpd pd_src pd 200

xbias vcc_bias 0 pd feed vti_sink run_n bias

* VB load of eight diode-connected reference units, each with 1.2 kohm and an emitter switch
vfeed feed vb 0
xu0 vb vb ue0 0 npn13G2 Nx=1
xu1 vb vb ue1 0 npn13G2 Nx=1
xu2 vb vb ue2 0 npn13G2 Nx=1
xu3 vb vb ue3 0 npn13G2 Nx=1
xu4 vb vb ue4 0 npn13G2 Nx=1
xu5 vb vb ue5 0 npn13G2 Nx=1
xu6 vb vb ue6 0 npn13G2 Nx=1
xu7 vb vb ue7 0 npn13G2 Nx=1
xur0 ue0 us0 0 rppd w=1u l=4.45u b=0
xur1 ue1 us1 0 rppd w=1u l=4.45u b=0
xur2 ue2 us2 0 rppd w=1u l=4.45u b=0
xur3 ue3 us3 0 rppd w=1u l=4.45u b=0
xur4 ue4 us4 0 rppd w=1u l=4.45u b=0
xur5 ue5 us5 0 rppd w=1u l=4.45u b=0
xur6 ue6 us6 0 rppd w=1u l=4.45u b=0
xur7 ue7 us7 0 rppd w=1u l=4.45u b=0
xus0 us0 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus1 us1 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus2 us2 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus3 us3 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus4 us4 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus5 us5 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus6 us6 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u
xus7 us7 vcc 0 0 sg13_hv_nmos w=10u l=0.45u ng=2 as=2.7p ad=1.9p ps=16.16u pd=10.76u

* VTI node with 1 kohm through a PMOS switch, a bypass MIM and a keeper divider
vsink vti vti_sink 0
xvsw vti_top run_n vcc vcc sg13_hv_pmos w=80u l=0.45u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
xvr vti_top vti 0 rppd w=2u l=7.4u b=0
xvc vti 0 cap_cmim w=30u l=30u
xvdt vcc vti 0 rhigh w=0.5u l=46u b=0
xvdb vti 0 0 rhigh w=0.5u l=285u b=0

* rppd reference for the temperature coefficient
iref 0 rref dc 1m
xrref rref 0 0 rppd w=1u l=40u b=0

.control
save all @n.xbias.xmkick.nsg13_hv_nmos[ids] @n.xbias.xmpb.nsg13_hv_pmos[ids]

* wake, run and power down at the corner
tran 20p 60n
let ifeed = i(vfeed)
let isink = i(vsink)
let ibias = i(vib)
let ikick = abs(@n.xbias.xmkick.nsg13_hv_nmos[ids])
let icore = abs(@n.xbias.xmpb.nsg13_hv_pmos[ids])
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
echo "vce_max_v = $&hi"

* slow supply ramp with pd low
alterparam vfrom=0
alterparam tramp=10u
alterparam pdhi=0
reset
tran 1n 14u
meas tran ramp_slow avg i(vfeed) from=13u to=14u
let ramp_slow_ua = ramp_slow * 1e6
echo "ramp_slow_feed_ua = $&ramp_slow_ua"

* fast supply ramp with pd low
alterparam tramp=10n
reset
tran 20p 40n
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
echo "vce_ramp_v = $&hi"

* feed x rppd over temperature, each point from its own wake
alterparam vfrom=1
alterparam pdhi=1
reset
set products = ( )
foreach t 0 27 55 80 105
  option temp=$t
  tran 50p 25n
  meas tran fr_t avg i(vfeed) from=22n to=25n
  meas tran rr_t avg v(rref) from=22n to=25n
  let fr = fr_t * rr_t
  set products = ( $products $&fr )
end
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
.endc
.end
