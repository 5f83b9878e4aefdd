vce testbench, largest collector-emitter voltage of every HBT
.include $ROOT/design/cocpam.sp
.include $ROOT/tests/cases/stream_vce.inc

* input common mode vcc - 0.25 V + dcm, inputs joined through rlink
.param dcm=0.05 rlink=1m

* pd held, released at 1 ns, the stream from 12 ns once the bias has woken, pd again at 13.6 ns while the stream plays on
vcca vcca 0 {vdd}
vcma cma vcca {-0.25+dcm}
vpda pda 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 13.6n 0 13.65n {vdd})
xsrc smp smn slp sln cma stream_vce
rlmp smp msb_p {rlink}
rlmn smn msb_n {rlink}
rllp slp lsb_p {rlink}
rlln sln lsb_n {rlink}
xa vcca 0 msb_p msb_n lsb_p lsb_n oap oan pda 0 0 0 vcca 0 0 0 vcca cocpam
roap oap vcca 50
roan oan vcca 50
coap oap vcca 60f
coan oan vcca 60f

.control
save v(xa.mcp) v(xa.mcn) v(xa.lcp) v(xa.lcn) v(xa.xcore.tail_m) v(xa.xcore.tail_l) v(xa.vb) v(xa.vti)
save v(xa.xbias.a) v(xa.xbias.b) v(xa.xbias.c4) v(xa.xbias.ngate) v(xa.xbias.e1) v(xa.xbias.e2)
save v(xa.xbias.e3_0) v(xa.xbias.e3_1) v(xa.xbias.e4_0) v(xa.xbias.e4_1) v(xa.xbias.e4_2) v(xa.xbias.e4_3)
save v(xa.xbias.e4_4) v(xa.xbias.e4_5) v(xa.xbias.e4_6) v(xa.xbias.e4_7) v(xa.xbias.e5_0) v(xa.xbias.e5_1)
save v(xa.xbias.e5_2) v(xa.xbias.e6_0) v(xa.xbias.c7) v(xa.xbias.e7)

* one run per case, each judged on its own
* Inputs driven at both ends of the common-mode range, then idle (open at the source) over the pd release.
foreach case 1 2 3
  if $case = 1
    set description = "common mode +50 mV"
  end
  if $case = 2
    set description = "common mode -50 mV"
    alterparam dcm=-0.05
    reset
  end
  if $case = 3
    set description = "inputs idle, common mode +50 mV at the source"
    alterparam dcm=0.05
    alterparam rlink=1e12
    reset
  end
  * gear with ten times the default truncation error. The trapezoidal rule stopped with "timestep
  * too small" on a bias HBT during the wake at tt with the bias extracted.
  option method=gear trtol=70
  if $case = 3
    tran 2p 14n 0 10p
    let stop = 14n
  else
    tran 2p 15.6n 0 10p
    let stop = 15.6n
  end
  let stop_time = time[length(time) - 1]
  if stop_time < stop*0.999
    echo "the transient with $description stopped at $&stop_time, so no figure is given"
    quit 1
  end

  * bound every device by nets that keep their names once the core is extracted
  * The DAC units' emitters never fall below vss, so each unit is bounded by its tail node,
  * and the reference units by VB.
  let pair_msb_p = v(xa.mcp) - v(xa.xcore.tail_m)
  let pair_msb_n = v(xa.mcn) - v(xa.xcore.tail_m)
  let pair_lsb_p = v(xa.lcp) - v(xa.xcore.tail_l)
  let pair_lsb_n = v(xa.lcn) - v(xa.xcore.tail_l)
  let dac_msb_units = v(xa.xcore.tail_m)
  let dac_lsb_units = v(xa.xcore.tail_l)
  let reference_units = v(xa.vb)
  let bias_q1 = v(xa.xbias.a) - v(xa.xbias.e1)
  let bias_q2 = v(xa.xbias.b) - v(xa.xbias.e2)
  let bias_q3_0 = v(xa.xbias.a) - v(xa.xbias.e3_0)
  let bias_q3_1 = v(xa.xbias.a) - v(xa.xbias.e3_1)
  let bias_q4_0 = v(xa.xbias.c4) - v(xa.xbias.e4_0)
  let bias_q4_1 = v(xa.xbias.c4) - v(xa.xbias.e4_1)
  let bias_q4_2 = v(xa.xbias.c4) - v(xa.xbias.e4_2)
  let bias_q4_3 = v(xa.xbias.c4) - v(xa.xbias.e4_3)
  let bias_q4_4 = v(xa.xbias.c4) - v(xa.xbias.e4_4)
  let bias_q4_5 = v(xa.xbias.c4) - v(xa.xbias.e4_5)
  let bias_q4_6 = v(xa.xbias.c4) - v(xa.xbias.e4_6)
  let bias_q4_7 = v(xa.xbias.c4) - v(xa.xbias.e4_7)
  let bias_q5_0 = v(xa.vb) - v(xa.xbias.e5_0)
  let bias_q5_1 = v(xa.vb) - v(xa.xbias.e5_1)
  let bias_q5_2 = v(xa.vb) - v(xa.xbias.e5_2)
  let bias_q6_0 = v(xa.xbias.ngate) - v(xa.xbias.e6_0)
  let bias_q7 = v(xa.xbias.c7) - v(xa.xbias.e7)

  * find the largest and when it occurs
  let vce_max_v = -1
  set worst = none
  foreach device pair_msb_p pair_msb_n pair_lsb_p pair_lsb_n dac_msb_units dac_lsb_units reference_units bias_q1 bias_q2 bias_q3_0 bias_q3_1 bias_q4_0 bias_q4_1 bias_q4_2 bias_q4_3 bias_q4_4 bias_q4_5 bias_q4_6 bias_q4_7 bias_q5_0 bias_q5_1 bias_q5_2 bias_q6_0 bias_q7
    let x = vecmax($device)
    if x > vce_max_v
      let vce_max_v = x
      set worst = $device
    end
  end
  let peak = $worst >= vce_max_v
  let peak_ns = 1e9*vecmax(peak * time)
  echo "vce: $description, largest on $worst at $&peak_ns ns"
  echo "vce_max_v = $&vce_max_v"
  * VTI at the moment of the largest
  if $case = 3
    let vti_idle_v = vecmax(peak * v(xa.vti))
    echo "vti_idle_v = $&vti_idle_v"
    echo "vce_idle_v = $&vce_max_v"
  end
end
.endc
.end
