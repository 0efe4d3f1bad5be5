* operating-point guesses
* The channel has eight loops and many switched slices, so Newton needs a start near the operating point.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xdut.vcmf)={vdd/2} v(xdut.vinp)=1.1 v(xdut.vinn)=1.1
.nodeset v(xdut.xcore.v1p)={vdd/2} v(xdut.xcore.v1n)={vdd/2} v(xdut.xcore.v2p)={vdd/2} v(xdut.xcore.v2n)={vdd/2}
.nodeset v(xdut.xcore.ctn1)=0.77 v(xdut.xcore.ctn2)=0.77 v(xdut.xcore.ctn3)=0.77 v(xdut.xcore.ctp3)={vdd-1.1}
.nodeset v(xdut.xcore.xcmfb1.sns)={vdd/2} v(xdut.xcore.xcmfb2.sns)={vdd/2} v(xdut.xcore.xcmfb3.sns)={vdd/2}
.nodeset v(xdut.xcore.xcmfb1.ct)={vdd-0.7} v(xdut.xcore.xcmfb2.ct)={vdd-0.7} v(xdut.xcore.xcmfb3.ct)={vdd-0.7}
.nodeset v(xdut.xcore.xcmfb1.xa)=0.75 v(xdut.xcore.xcmfb2.xa)=0.75 v(xdut.xcore.xcmfb3.xa)=0.75
.nodeset v(xdut.xpreamp.cmo)=0.8 v(xdut.xpreamp.ret)=0.25 v(xdut.xpreamp.sns)=1.1 v(xdut.vcp)={vdd/2+0.27} v(xdut.vcn)={vdd/2+0.27-0.04*bst}
.nodeset v(xdut.vbp)={vdd-0.86} v(xdut.vbn)=0.763 v(xdut.vbpg)=1.3825
.nodeset v(xdut.xcore.xcap1.bp)={vdd/2} v(xdut.xcore.xcap1.bn)={vdd/2} v(xdut.xcore.xcap2.bp)={vdd/2} v(xdut.xcore.xcap2.bn)={vdd/2} v(xdut.xcore.xcap3.bp)={vdd/2} v(xdut.xcore.xcap3.bn)={vdd/2}
.nodeset v(irin)=0.88 v(iref)=0.88
.nodeset v(xdut.ibpre)={vdd-1} v(xdut.xpreamp.tail)={vdd-1.22} v(xdut.xpreamp.s1)=1.82 v(xdut.xpreamp.s2)=1.82 v(xdut.xpreamp.na)=0.8 v(xdut.xpreamp.ct)={vdd-0.93}
.nodeset v(xdut.xpreamp.bld)=1.5 v(xdut.xpreamp.ref)=1.1 v(xdut.xpreamp.refd)=0.9 v(xdut.xboostctl.s)=0.79 v(xdut.xboostctl.s2)=1.0
