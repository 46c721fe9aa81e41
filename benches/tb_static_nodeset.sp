* Working point of tx_core at tt for the static benches (tb_static), as nodesets
* A nodeset on a net that a layout no longer has is ignored with a warning.
.nodeset v(xs.xdut.xcore.cmc)=0.523 v(xs.xdut.xcore.gn)=0.371 v(xs.xdut.xcore.gp)=0.371
+ v(xs.xdut.xcore.mn)=0.559 v(xs.xdut.xcore.mp)=0.559 v(xs.xdut.xcore.outn)=0.348
+ v(xs.xdut.xcore.outp)=0.348 v(xs.xdut.xcore.sumn)=0.299 v(xs.xdut.xcore.sump)=0.299
+ v(xs.xdut.xcore.vbn)=0.490 v(xs.xdut.xcore.vbp)=0.545 v(xs.xdut.xcore.vcm)=0.350
+ v(xs.xdut.xcore.vcn)=0.744 v(xs.xdut.xcore.vcp)=0.278 v(xs.xdut.xcore.xamp.f1)=0.200
+ v(xs.xdut.xcore.xamp.f2)=0.200 v(xs.xdut.xcore.xamp.fo1)=0.805 v(xs.xdut.xcore.xamp.fo2)=0.805
+ v(xs.xdut.xcore.xamp.lb)=0.530 v(xs.xdut.xcore.xamp.lg)=0.530
+ v(xs.xdut.xcore.xamp.nref)=0.316 v(xs.xdut.xcore.xamp.ntr)=0.334 v(xs.xdut.xcore.xamp.ob)=0.744
+ v(xs.xdut.xcore.xamp.r1)=0.530 v(xs.xdut.xcore.xamp.rtail)=0.825
+ v(xs.xdut.xcore.xamp.t1)=0.819 v(xs.xdut.xcore.xamp.t2)=0.819 v(xs.xdut.xcore.xamp.tail)=0.824
+ v(xs.xdut.xcore.xamp.tb)=0.722 v(xs.xdut.xcore.xamp.u1)=0.900 v(xs.xdut.xcore.xamp.u2)=0.900
+ v(xs.xdut.xcore.xamp.vcl)=0.571 v(xs.xdut.xcore.xamp.xa)=0.192 v(xs.xdut.xcore.xamp.xr)=0.201
+ v(xs.xdut.xcore.xamp.z1)=0.805 v(xs.xdut.xcore.xamp.z2)=0.805 v(xs.xdut.xcore.xbias.cz)=0.350
+ v(xs.xdut.xcore.xbias.gcn)=0.377 v(xs.xdut.xcore.xbias.gcp)=0.701 v(xs.xdut.xcore.xbias.nr)=0.141
+ v(xs.xdut.xcore.xbias.o1)=0.319 v(xs.xdut.xcore.xbias.o1a)=0.327 v(xs.xdut.xcore.xbias.r1t)=1.195
+ v(xs.xdut.xcore.xbias.su)=0.009 v(xs.xdut.xcore.xbias.tail)=0.791
+ v(xs.xdut.xcore.xbias.vref)=0.351 v(xs.xdut.xcore.xbias.xv)=0.370 v(xs.xdut.xcore.xcmfb.cm)=0.348
+ v(xs.xdut.xcore.xcmfb.da)=0.499 v(xs.xdut.xcore.xcmfb.db)=0.495 v(xs.xdut.xcore.xcmfb.pb)=0.526
+ v(xs.xdut.xcore.xcmfb.tail)=0.853
