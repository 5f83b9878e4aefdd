model ac, each path alone at balance
.include {header}
.include {netlist}
.include {root}/design/cocpam.sp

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

* modulator driver input, 50 ohm and 60 fF per side to vcc
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include {root}/bench/feed_copy.inc

.control
save v(out_p) v(out_n) {probes}
set wr_singlescale
set wr_vecnames
op
wrdata model_ac_op.dat {probes}
let iref = {iref}
if abs(iref) < {limit}
  echo "the bias is starved at the operating point, so no AC run follows"
  quit 1
end

* MSB path
* Each ac solves its own operating point, so each is held to the first.
ac dec 40 0.1g 100g
let iref_run = {iref}
if abs(iref_run - iref) > 0.01*abs(iref)
  echo "the MSB run's operating point has $&iref_run A of reference current against $&iref A, so no figure is given"
  quit 1
end
let h = v(out_p) - v(out_n)
wrdata model_ac_msb.dat h

* LSB path
alter @vmp[acmag] = 0
alter @vmn[acmag] = 0
alter @vlp[acmag] = 0.5
alter @vln[acmag] = 0.5
ac dec 40 0.1g 100g
let iref_run = {iref}
if abs(iref_run - iref) > 0.01*abs(iref)
  echo "the LSB run's operating point has $&iref_run A of reference current against $&iref A, so no figure is given"
  quit 1
end
let h = v(out_p) - v(out_n)
wrdata model_ac_lsb.dat h
.endc
.end
