bias_feed testbench, feed and delta-VBE currents of the bias alone at its operating point
* supply, pd low
vcc vcc 0 {vdd}
vpd pd 0 0

* VB and VTI held at their running levels, each through an ammeter
vvb vb 0 0.95
vvti vti 0 1.45
vfeed feed vb 0
vsink vti vti_sink 0
crun run_n 0 10f
xbias vcc 0 pd feed vti_sink run_n bias

.control
* The operating point must be the running one: run_n low and the feed above half its value.
op
if v(run_n) > 0.1
  echo "run_n is high at the operating point, so the bias does not run and no figure is given"
  quit 1
end
if i(vfeed) < 0.35m
  echo "the feed carries less than half its current, so no figure is given"
  quit 1
end
let feed_ua = 1e6 * i(vfeed)
let sink_ua = 1e6 * i(vsink)

* spread of the delta-VBE current over Q1 and its replicas, which sit across the block
let ic1 = @q.xbias.xq1.qnpn13g2[ic]
let ic50 = @q.xbias.xq5_0.qnpn13g2[ic]
let ic51 = @q.xbias.xq5_1.qnpn13g2[ic]
let ic52 = @q.xbias.xq5_2.qnpn13g2[ic]
let ic6 = @q.xbias.xq6_0.qnpn13g2[ic]
let ic7 = @q.xbias.xq7.qnpn13g2[ic]
let imax = ic1
let imin = ic1
let isum = 0
foreach current ic1 ic50 ic51 ic52 ic6 ic7
  let imax = (imax + $current + abs(imax - $current)) / 2
  let imin = (imin + $current - abs(imin - $current)) / 2
  let isum = isum + $current
end
let ptat_ua = 1e6 * isum / 6
let ptat_spread_pct = 100 * (imax - imin) / (isum / 6)
echo "feed_ua = $&feed_ua"
echo "sink_ua = $&sink_ua"
echo "ptat_ua = $&ptat_ua"
echo "ptat_spread_pct = $&ptat_spread_pct"
.endc
.end
