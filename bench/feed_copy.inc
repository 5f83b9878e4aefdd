* feed copy
* A copy of the feed PMOS xmpf on its own supply, its gate and drain driven by copies of pgate and VB.
* The drawn bias renumbers its MOS devices, so the feed current is read from this copy. A copied node
* that the netlist lacks is created by the copy and stays at 0 V, which the control section refuses.
vfeed_s feed_s 0 {vdd}
bfeed_g feed_g 0 v = v(xdut.xbias.pgate)
bfeed_d feed_d 0 v = v(xdut.vb)
xfeed feed_d feed_g feed_s feed_s sg13_hv_pmos w=79.8u l=0.5u ng=42 as=15.73p ad=15.16p ps=100.2u pd=95.76u
