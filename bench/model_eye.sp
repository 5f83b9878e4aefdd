model eye, transistors on the model's PRBS-7 stream
.include {header}
.include {netlist}
.include {root}/design/cocpam.sp
.include {root}/tests/cases/stream_model.inc

* supply and stream common mode
vcc vcc 0 {vdd}
vcm cm vcc -0.25

* pd low from the operating point, codes 8 and 8
vpd pd 0 0
vm3 m3 0 {vdd}
vl3 l3 0 {vdd}

* streams from 50 ohm sources, held until 0.5 ns, then the last 19 bits of a period and one whole period
xsrc msb_p msb_n lsb_p lsb_n cm stream_model
xdut vcc 0 msb_p msb_n lsb_p lsb_n out_p out_n pd 0 0 0 m3 0 0 0 l3 cocpam

* modulator driver input, 50 ohm and 60 fF per side to vcc
rop out_p vcc 50
ron out_n vcc 50
cop out_p vcc 60f
con out_n vcc 60f

.include {root}/bench/feed_copy.inc

.control
save v(out_p) v(out_n) {probes}

{transient}
.endc
.end
