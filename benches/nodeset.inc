* generic operating-point guesses (written by scripts/nodeset.tcl)
.param tree=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.param boost0={bst-2*floor(bst/2)} boost1={floor(bst/2)-2*floor(bst/4)} boost2={floor(bst/4)-2*floor(bst/8)} boost3={floor(bst/8)}

* filter nodes, reference and bias lines
.nodeset v(outp)=1.35 v(outn)=1.35 v(xdut.vinp)=1.35 v(xdut.vinn)=1.35
.nodeset v(xdut.vcm)=1.35 v(xdut.xcore.v1p)=1.35 v(xdut.xcore.v1n)=1.35 v(xdut.xcore.v2p)=1.35
.nodeset v(xdut.xcore.v2n)=1.35 v(irin)=0.9 v(iref)=0.9 v(xdut.vbp)={vdd-0.96}
.nodeset v(xdut.vbn)=0.86 v(xdut.vcp)=1.75 v(xdut.vcn)=1.75

* trim and boost logic
.nodeset v(xdut.t1)={vdd*bit1} v(xdut.t1b)={vdd*(1-bit1)} v(xdut.t2)={vdd*bit2} v(xdut.t2b)={vdd*(1-bit2)}
.nodeset v(xdut.xbias.t0)={vdd*bit0} v(xdut.xbias.t0b)={vdd*(1-bit0)} v(xdut.xbias.tx)={vdd-0.85*bit0} v(xdut.xboostctl.b0)={vdd*boost0}
.nodeset v(xdut.xboostctl.b0b)={vdd*(1-boost0)} v(xdut.xboostctl.b1)={vdd*boost1} v(xdut.xboostctl.b1b)={vdd*(1-boost1)} v(xdut.xboostctl.b2)={vdd*boost2}
.nodeset v(xdut.xboostctl.b2b)={vdd*(1-boost2)} v(xdut.xboostctl.b3)={vdd*boost3} v(xdut.xboostctl.b3b)={vdd*(1-boost3)}

* preamp
.nodeset v(xdut.ibpre)={vdd-1.09} v(xdut.xpreamp.nb)=1.46 v(xdut.xpreamp.nbs)=0.49 v(xdut.xpreamp.cg)=1.77
.nodeset v(xdut.xpreamp.cgs)=0.82 v(xdut.xpreamp.nt)=0.89 v(xdut.xpreamp.tail)=1.5 v(xdut.xpreamp.s1)=1.38
.nodeset v(xdut.xpreamp.s2)=1.38 v(xdut.xpreamp.f1)=0.8 v(xdut.xpreamp.f2)=0.8 v(xdut.xpreamp.sn1)=0.49
.nodeset v(xdut.xpreamp.sn2)=0.49 v(xdut.xpreamp.cms)=1.35 v(xdut.xpreamp.top)=1.58 v(xdut.xpreamp.cmo)={vdd-1.02}
.nodeset v(xdut.xpreamp.db)={vdd-1.02} v(xdut.xpreamp.es)=0.42

* bias generator and boost control
.nodeset v(xdut.xbias.vgo)=2.45 v(xdut.xbias.vgi)=1.34 v(xdut.xbias.sf)=0.16 v(xdut.xbias.g1)=0.97
.nodeset v(xdut.xboostctl.vbpd)={vdd-1.03} v(xdut.xboostctl.vnr)=0.83 v(xdut.xboostctl.vsteer)=1.75 v(xdut.xboostctl.rz)=0.65
.nodeset v(xdut.xboostctl.str)=0.46 v(xdut.xboostctl.net1)={vdd-2.0}

* the core: schematic names (tree=1) or the flat extraction's
.if (tree == 1)

* common-mode loops and banks
.nodeset v(xdut.xcore.ctn1)=0.86 v(xdut.xcore.ctp1)={vdd-1.05} v(xdut.xcore.xcmfb1.sns)=1.35 v(xdut.xcore.xcmfb1.xa)=0.86
.nodeset v(xdut.xcore.xcmfb1.ct)=2.1 v(xdut.xcore.xcap1.bp)=1.35 v(xdut.xcore.xcap1.bn)=1.35 v(xdut.xcore.ctn2)=0.86
.nodeset v(xdut.xcore.ctp2)={vdd-1.05} v(xdut.xcore.xcmfb2.sns)=1.35 v(xdut.xcore.xcmfb2.xa)=0.86 v(xdut.xcore.xcmfb2.ct)=2.1
.nodeset v(xdut.xcore.xcap2.bp)=1.35 v(xdut.xcore.xcap2.bn)=1.35 v(xdut.xcore.ctn3)=0.86 v(xdut.xcore.ctp3)={vdd-1.05}
.nodeset v(xdut.xcore.xcmfb3.sns)=1.35 v(xdut.xcore.xcmfb3.xa)=0.86 v(xdut.xcore.xcmfb3.ct)=2.1 v(xdut.xcore.xcap3.bp)=1.35
.nodeset v(xdut.xcore.xcap3.bn)=1.35

* gmcell slices
.nodeset v(xdut.xcore.xgm1.x0.gp)={vdd-0.96*(1)} v(xdut.xcore.xgm1.x0.gm)={vdd-0.96*(1)} v(xdut.xcore.xgm1.x0.sp)={1.35+0.95*(1)} v(xdut.xcore.xgm1.x0.sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm1.x0.net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm1.x0.net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm1.x0.gn)={0.86*(1)} v(xdut.xcore.xgm1.x0.gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm1.xa.gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm1.xa.gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm1.xa.sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm1.xa.sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm1.xa.net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm1.xa.net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm1.xa.gn)={0.86*(bit1)} v(xdut.xcore.xgm1.xa.gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm1.xb.gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm1.xb.gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm1.xb.sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm1.xb.sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm1.xb.net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm1.xb.net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm1.xb.gn)={0.86*(bit2)} v(xdut.xcore.xgm1.xb.gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm1.xc.gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm1.xc.gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm1.xc.sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm1.xc.sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm1.xc.net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm1.xc.net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm1.xc.gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm1.xc.gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgmq.x0.gp)={vdd-0.96*(1)} v(xdut.xcore.xgmq.x0.gm)={vdd-0.96*(1)} v(xdut.xcore.xgmq.x0.sp)={1.35+0.95*(1)} v(xdut.xcore.xgmq.x0.sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgmq.x0.net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgmq.x0.net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgmq.x0.gn)={0.86*(1)} v(xdut.xcore.xgmq.x0.gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgmq.xa.gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgmq.xa.gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgmq.xa.sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgmq.xa.sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgmq.xa.net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgmq.xa.net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgmq.xa.gn)={0.86*(bit1)} v(xdut.xcore.xgmq.xa.gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgmq.xb.gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgmq.xb.gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgmq.xb.sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgmq.xb.sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgmq.xb.net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgmq.xb.net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgmq.xb.gn)={0.86*(bit2)} v(xdut.xcore.xgmq.xb.gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgmq.xc.gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgmq.xc.gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgmq.xc.sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgmq.xc.sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgmq.xc.net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgmq.xc.net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgmq.xc.gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgmq.xc.gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm2.x0.gp)={vdd-0.96*(1)} v(xdut.xcore.xgm2.x0.gm)={vdd-0.96*(1)} v(xdut.xcore.xgm2.x0.sp)={1.35+0.95*(1)} v(xdut.xcore.xgm2.x0.sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm2.x0.net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm2.x0.net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm2.x0.gn)={0.86*(1)} v(xdut.xcore.xgm2.x0.gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm2.xa.gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm2.xa.gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm2.xa.sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm2.xa.sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm2.xa.net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm2.xa.net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm2.xa.gn)={0.86*(bit1)} v(xdut.xcore.xgm2.xa.gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm2.xb.gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm2.xb.gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm2.xb.sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm2.xb.sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm2.xb.net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm2.xb.net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm2.xb.gn)={0.86*(bit2)} v(xdut.xcore.xgm2.xb.gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm2.xc.gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm2.xc.gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm2.xc.sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm2.xc.sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm2.xc.net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm2.xc.net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm2.xc.gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm2.xc.gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm3.x0.gp)={vdd-0.96*(1)} v(xdut.xcore.xgm3.x0.gm)={vdd-0.96*(1)} v(xdut.xcore.xgm3.x0.sp)={1.35+0.95*(1)} v(xdut.xcore.xgm3.x0.sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm3.x0.net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm3.x0.net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm3.x0.gn)={0.86*(1)} v(xdut.xcore.xgm3.x0.gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm3.xa.gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm3.xa.gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm3.xa.sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm3.xa.sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm3.xa.net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm3.xa.net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm3.xa.gn)={0.86*(bit1)} v(xdut.xcore.xgm3.xa.gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm3.xb.gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm3.xb.gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm3.xb.sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm3.xb.sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm3.xb.net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm3.xb.net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm3.xb.gn)={0.86*(bit2)} v(xdut.xcore.xgm3.xb.gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm3.xc.gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm3.xc.gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm3.xc.sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm3.xc.sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm3.xc.net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm3.xc.net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm3.xc.gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm3.xc.gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm4.x0.gp)={vdd-0.96*(1)} v(xdut.xcore.xgm4.x0.gm)={vdd-0.96*(1)} v(xdut.xcore.xgm4.x0.sp)={1.35+0.95*(1)} v(xdut.xcore.xgm4.x0.sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm4.x0.net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm4.x0.net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm4.x0.gn)={0.86*(1)} v(xdut.xcore.xgm4.x0.gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm4.xa.gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm4.xa.gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm4.xa.sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm4.xa.sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm4.xa.net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm4.xa.net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm4.xa.gn)={0.86*(bit1)} v(xdut.xcore.xgm4.xa.gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm4.xb.gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm4.xb.gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm4.xb.sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm4.xb.sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm4.xb.net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm4.xb.net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm4.xb.gn)={0.86*(bit2)} v(xdut.xcore.xgm4.xb.gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm4.xc.gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm4.xc.gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm4.xc.sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm4.xc.sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm4.xc.net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm4.xc.net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm4.xc.gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm4.xc.gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm5.x0.gp)={vdd-0.96*(1)} v(xdut.xcore.xgm5.x0.gm)={vdd-0.96*(1)} v(xdut.xcore.xgm5.x0.sp)={1.35+0.95*(1)} v(xdut.xcore.xgm5.x0.sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm5.x0.net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm5.x0.net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm5.x0.gn)={0.86*(1)} v(xdut.xcore.xgm5.x0.gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm5.xa.gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm5.xa.gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm5.xa.sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm5.xa.sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm5.xa.net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm5.xa.net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm5.xa.gn)={0.86*(bit1)} v(xdut.xcore.xgm5.xa.gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm5.xb.gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm5.xb.gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm5.xb.sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm5.xb.sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm5.xb.net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm5.xb.net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm5.xb.gn)={0.86*(bit2)} v(xdut.xcore.xgm5.xb.gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm5.xc.gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm5.xc.gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm5.xc.sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm5.xc.sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm5.xc.net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm5.xc.net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm5.xc.gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm5.xc.gnm)={0.86*(bit1*bit2)}

* Gilbert cells and slices
.nodeset v(xdut.xcore.xboost0.vbpl)={vdd-2.0} v(xdut.xcore.xboost0.net1)={vdd-0.04} v(xdut.xcore.xboost0.net2)={vdd-0.08} v(xdut.xcore.xboost0.net3)={vdd-0.55}
.nodeset v(xdut.xcore.xboost0.net4)=0.47
.nodeset v(xdut.xcore.xboost0.xbase.midp)={(vdd-0.04)*(1)} v(xdut.xcore.xboost0.xbase.q)={(vdd-0.08)*(1)} v(xdut.xcore.xboost0.xbase.net1)={(vdd-0.55)*(1)} v(xdut.xcore.xboost0.xbase.net2)={(vdd-0.55)*(1)}
.nodeset v(xdut.xcore.xboost0.xbase.da)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost0.xbase.db)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost0.xbase.st)={vdd-(vdd-0.45)*(1)} v(xdut.xcore.xboost0.xbase.gn)={0.86*(1)}
.nodeset v(xdut.xcore.xboost0.xbase.midn)={0.86*(1)} v(xdut.xcore.xboost0.xbase.ya)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost0.xbase.yb)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost0.xbase.sa)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost0.xbase.sb)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost0.xtrim1.midp)={(vdd-0.04)*(bit1)} v(xdut.xcore.xboost0.xtrim1.q)={(vdd-0.08)*(bit1)} v(xdut.xcore.xboost0.xtrim1.net1)={(vdd-0.55)*(bit1)} v(xdut.xcore.xboost0.xtrim1.net2)={(vdd-0.55)*(bit1)}
.nodeset v(xdut.xcore.xboost0.xtrim1.da)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost0.xtrim1.db)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost0.xtrim1.st)={vdd-(vdd-0.45)*(bit1)} v(xdut.xcore.xboost0.xtrim1.gn)={0.86*(bit1)}
.nodeset v(xdut.xcore.xboost0.xtrim1.midn)={0.86*(bit1)} v(xdut.xcore.xboost0.xtrim1.ya)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost0.xtrim1.yb)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost0.xtrim1.sa)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost0.xtrim1.sb)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost0.xtrim2.midp)={(vdd-0.04)*(bit2)} v(xdut.xcore.xboost0.xtrim2.q)={(vdd-0.08)*(bit2)} v(xdut.xcore.xboost0.xtrim2.net1)={(vdd-0.55)*(bit2)} v(xdut.xcore.xboost0.xtrim2.net2)={(vdd-0.55)*(bit2)}
.nodeset v(xdut.xcore.xboost0.xtrim2.da)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost0.xtrim2.db)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost0.xtrim2.st)={vdd-(vdd-0.45)*(bit2)} v(xdut.xcore.xboost0.xtrim2.gn)={0.86*(bit2)}
.nodeset v(xdut.xcore.xboost0.xtrim2.midn)={0.86*(bit2)} v(xdut.xcore.xboost0.xtrim2.ya)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost0.xtrim2.yb)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost0.xtrim2.sa)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost0.xtrim2.sb)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost0.xcross.midp)={(vdd-0.04)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.q)={(vdd-0.08)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.net1)={(vdd-0.55)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.net2)={(vdd-0.55)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost0.xcross.da)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.db)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.st)={vdd-(vdd-0.45)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.gn)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost0.xcross.midn)={0.86*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.ya)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.yb)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost0.xcross.sa)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost0.xcross.sb)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1.vbpl)={vdd-2.0} v(xdut.xcore.xboost1.net1)={vdd-0.04} v(xdut.xcore.xboost1.net2)={vdd-0.08} v(xdut.xcore.xboost1.net3)={vdd-0.55}
.nodeset v(xdut.xcore.xboost1.net4)=0.47
.nodeset v(xdut.xcore.xboost1.xbase.midp)={(vdd-0.04)*(1)} v(xdut.xcore.xboost1.xbase.q)={(vdd-0.08)*(1)} v(xdut.xcore.xboost1.xbase.net1)={(vdd-0.55)*(1)} v(xdut.xcore.xboost1.xbase.net2)={(vdd-0.55)*(1)}
.nodeset v(xdut.xcore.xboost1.xbase.da)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost1.xbase.db)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost1.xbase.st)={vdd-(vdd-0.45)*(1)} v(xdut.xcore.xboost1.xbase.gn)={0.86*(1)}
.nodeset v(xdut.xcore.xboost1.xbase.midn)={0.86*(1)} v(xdut.xcore.xboost1.xbase.ya)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost1.xbase.yb)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost1.xbase.sa)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost1.xbase.sb)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost1.xtrim1.midp)={(vdd-0.04)*(bit1)} v(xdut.xcore.xboost1.xtrim1.q)={(vdd-0.08)*(bit1)} v(xdut.xcore.xboost1.xtrim1.net1)={(vdd-0.55)*(bit1)} v(xdut.xcore.xboost1.xtrim1.net2)={(vdd-0.55)*(bit1)}
.nodeset v(xdut.xcore.xboost1.xtrim1.da)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost1.xtrim1.db)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost1.xtrim1.st)={vdd-(vdd-0.45)*(bit1)} v(xdut.xcore.xboost1.xtrim1.gn)={0.86*(bit1)}
.nodeset v(xdut.xcore.xboost1.xtrim1.midn)={0.86*(bit1)} v(xdut.xcore.xboost1.xtrim1.ya)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost1.xtrim1.yb)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost1.xtrim1.sa)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost1.xtrim1.sb)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost1.xtrim2.midp)={(vdd-0.04)*(bit2)} v(xdut.xcore.xboost1.xtrim2.q)={(vdd-0.08)*(bit2)} v(xdut.xcore.xboost1.xtrim2.net1)={(vdd-0.55)*(bit2)} v(xdut.xcore.xboost1.xtrim2.net2)={(vdd-0.55)*(bit2)}
.nodeset v(xdut.xcore.xboost1.xtrim2.da)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost1.xtrim2.db)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost1.xtrim2.st)={vdd-(vdd-0.45)*(bit2)} v(xdut.xcore.xboost1.xtrim2.gn)={0.86*(bit2)}
.nodeset v(xdut.xcore.xboost1.xtrim2.midn)={0.86*(bit2)} v(xdut.xcore.xboost1.xtrim2.ya)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost1.xtrim2.yb)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost1.xtrim2.sa)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost1.xtrim2.sb)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost1.xcross.midp)={(vdd-0.04)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.q)={(vdd-0.08)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.net1)={(vdd-0.55)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.net2)={(vdd-0.55)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1.xcross.da)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.db)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.st)={vdd-(vdd-0.45)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.gn)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1.xcross.midn)={0.86*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.ya)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.yb)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost1.xcross.sa)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1.xcross.sb)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2.vbpl)={vdd-2.0} v(xdut.xcore.xboost2.net1)={vdd-0.04} v(xdut.xcore.xboost2.net2)={vdd-0.08} v(xdut.xcore.xboost2.net3)={vdd-0.55}
.nodeset v(xdut.xcore.xboost2.net4)=0.47
.nodeset v(xdut.xcore.xboost2.xbase.midp)={(vdd-0.04)*(1)} v(xdut.xcore.xboost2.xbase.q)={(vdd-0.08)*(1)} v(xdut.xcore.xboost2.xbase.net1)={(vdd-0.55)*(1)} v(xdut.xcore.xboost2.xbase.net2)={(vdd-0.55)*(1)}
.nodeset v(xdut.xcore.xboost2.xbase.da)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost2.xbase.db)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost2.xbase.st)={vdd-(vdd-0.45)*(1)} v(xdut.xcore.xboost2.xbase.gn)={0.86*(1)}
.nodeset v(xdut.xcore.xboost2.xbase.midn)={0.86*(1)} v(xdut.xcore.xboost2.xbase.ya)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost2.xbase.yb)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost2.xbase.sa)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost2.xbase.sb)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost2.xtrim1.midp)={(vdd-0.04)*(bit1)} v(xdut.xcore.xboost2.xtrim1.q)={(vdd-0.08)*(bit1)} v(xdut.xcore.xboost2.xtrim1.net1)={(vdd-0.55)*(bit1)} v(xdut.xcore.xboost2.xtrim1.net2)={(vdd-0.55)*(bit1)}
.nodeset v(xdut.xcore.xboost2.xtrim1.da)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost2.xtrim1.db)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost2.xtrim1.st)={vdd-(vdd-0.45)*(bit1)} v(xdut.xcore.xboost2.xtrim1.gn)={0.86*(bit1)}
.nodeset v(xdut.xcore.xboost2.xtrim1.midn)={0.86*(bit1)} v(xdut.xcore.xboost2.xtrim1.ya)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost2.xtrim1.yb)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost2.xtrim1.sa)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost2.xtrim1.sb)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost2.xtrim2.midp)={(vdd-0.04)*(bit2)} v(xdut.xcore.xboost2.xtrim2.q)={(vdd-0.08)*(bit2)} v(xdut.xcore.xboost2.xtrim2.net1)={(vdd-0.55)*(bit2)} v(xdut.xcore.xboost2.xtrim2.net2)={(vdd-0.55)*(bit2)}
.nodeset v(xdut.xcore.xboost2.xtrim2.da)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost2.xtrim2.db)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost2.xtrim2.st)={vdd-(vdd-0.45)*(bit2)} v(xdut.xcore.xboost2.xtrim2.gn)={0.86*(bit2)}
.nodeset v(xdut.xcore.xboost2.xtrim2.midn)={0.86*(bit2)} v(xdut.xcore.xboost2.xtrim2.ya)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost2.xtrim2.yb)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost2.xtrim2.sa)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost2.xtrim2.sb)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost2.xcross.midp)={(vdd-0.04)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.q)={(vdd-0.08)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.net1)={(vdd-0.55)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.net2)={(vdd-0.55)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2.xcross.da)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.db)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.st)={vdd-(vdd-0.45)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.gn)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2.xcross.midn)={0.86*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.ya)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.yb)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost2.xcross.sa)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2.xcross.sb)={vdd-(vdd-0.46)*(bit1*bit2)}
.else

* common-mode loops and banks
.nodeset v(xdut.xcore.ctn1)=0.86 v(xdut.xcore.ctp1)={vdd-1.05} v(xdut.xcore.xcmfb1_sns)=1.35 v(xdut.xcore.xcmfb1_xa)=0.86
.nodeset v(xdut.xcore.xcmfb1_ct)=2.1 v(xdut.xcore.xcap1_bp)=1.35 v(xdut.xcore.xcap1_bn)=1.35 v(xdut.xcore.ctn2)=0.86
.nodeset v(xdut.xcore.ctp2)={vdd-1.05} v(xdut.xcore.xcmfb2_sns)=1.35 v(xdut.xcore.xcmfb2_xa)=0.86 v(xdut.xcore.xcmfb2_ct)=2.1
.nodeset v(xdut.xcore.xcap2_bp)=1.35 v(xdut.xcore.xcap2_bn)=1.35 v(xdut.xcore.ctn3)=0.86 v(xdut.xcore.ctp3)={vdd-1.05}
.nodeset v(xdut.xcore.xcmfb3_sns)=1.35 v(xdut.xcore.xcmfb3_xa)=0.86 v(xdut.xcore.xcmfb3_ct)=2.1 v(xdut.xcore.xcap3_bp)=1.35
.nodeset v(xdut.xcore.xcap3_bn)=1.35

* gmcell slices
.nodeset v(xdut.xcore.xgm1_x0_gp)={vdd-0.96*(1)} v(xdut.xcore.xgm1_x0_gm)={vdd-0.96*(1)} v(xdut.xcore.xgm1_x0_sp)={1.35+0.95*(1)} v(xdut.xcore.xgm1_x0_sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm1_x0_net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm1_x0_net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm1_x0_gn)={0.86*(1)} v(xdut.xcore.xgm1_x0_gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm1_xa_gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm1_xa_gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm1_xa_sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm1_xa_sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm1_xa_net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm1_xa_net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm1_xa_gn)={0.86*(bit1)} v(xdut.xcore.xgm1_xa_gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm1_xb_gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm1_xb_gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm1_xb_sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm1_xb_sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm1_xb_net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm1_xb_net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm1_xb_gn)={0.86*(bit2)} v(xdut.xcore.xgm1_xb_gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm1_xc_gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm1_xc_gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm1_xc_sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm1_xc_sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm1_xc_net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm1_xc_net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm1_xc_gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm1_xc_gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgmq_x0_gp)={vdd-0.96*(1)} v(xdut.xcore.xgmq_x0_gm)={vdd-0.96*(1)} v(xdut.xcore.xgmq_x0_sp)={1.35+0.95*(1)} v(xdut.xcore.xgmq_x0_sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgmq_x0_net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgmq_x0_net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgmq_x0_gn)={0.86*(1)} v(xdut.xcore.xgmq_x0_gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgmq_xa_gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgmq_xa_gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgmq_xa_sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgmq_xa_sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgmq_xa_net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgmq_xa_net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgmq_xa_gn)={0.86*(bit1)} v(xdut.xcore.xgmq_xa_gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgmq_xb_gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgmq_xb_gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgmq_xb_sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgmq_xb_sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgmq_xb_net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgmq_xb_net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgmq_xb_gn)={0.86*(bit2)} v(xdut.xcore.xgmq_xb_gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgmq_xc_gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgmq_xc_gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgmq_xc_sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgmq_xc_sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgmq_xc_net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgmq_xc_net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgmq_xc_gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgmq_xc_gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm2_x0_gp)={vdd-0.96*(1)} v(xdut.xcore.xgm2_x0_gm)={vdd-0.96*(1)} v(xdut.xcore.xgm2_x0_sp)={1.35+0.95*(1)} v(xdut.xcore.xgm2_x0_sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm2_x0_net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm2_x0_net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm2_x0_gn)={0.86*(1)} v(xdut.xcore.xgm2_x0_gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm2_xa_gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm2_xa_gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm2_xa_sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm2_xa_sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm2_xa_net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm2_xa_net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm2_xa_gn)={0.86*(bit1)} v(xdut.xcore.xgm2_xa_gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm2_xb_gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm2_xb_gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm2_xb_sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm2_xb_sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm2_xb_net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm2_xb_net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm2_xb_gn)={0.86*(bit2)} v(xdut.xcore.xgm2_xb_gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm2_xc_gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm2_xc_gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm2_xc_sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm2_xc_sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm2_xc_net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm2_xc_net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm2_xc_gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm2_xc_gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm3_x0_gp)={vdd-0.96*(1)} v(xdut.xcore.xgm3_x0_gm)={vdd-0.96*(1)} v(xdut.xcore.xgm3_x0_sp)={1.35+0.95*(1)} v(xdut.xcore.xgm3_x0_sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm3_x0_net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm3_x0_net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm3_x0_gn)={0.86*(1)} v(xdut.xcore.xgm3_x0_gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm3_xa_gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm3_xa_gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm3_xa_sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm3_xa_sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm3_xa_net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm3_xa_net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm3_xa_gn)={0.86*(bit1)} v(xdut.xcore.xgm3_xa_gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm3_xb_gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm3_xb_gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm3_xb_sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm3_xb_sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm3_xb_net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm3_xb_net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm3_xb_gn)={0.86*(bit2)} v(xdut.xcore.xgm3_xb_gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm3_xc_gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm3_xc_gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm3_xc_sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm3_xc_sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm3_xc_net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm3_xc_net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm3_xc_gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm3_xc_gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm4_x0_gp)={vdd-0.96*(1)} v(xdut.xcore.xgm4_x0_gm)={vdd-0.96*(1)} v(xdut.xcore.xgm4_x0_sp)={1.35+0.95*(1)} v(xdut.xcore.xgm4_x0_sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm4_x0_net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm4_x0_net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm4_x0_gn)={0.86*(1)} v(xdut.xcore.xgm4_x0_gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm4_xa_gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm4_xa_gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm4_xa_sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm4_xa_sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm4_xa_net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm4_xa_net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm4_xa_gn)={0.86*(bit1)} v(xdut.xcore.xgm4_xa_gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm4_xb_gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm4_xb_gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm4_xb_sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm4_xb_sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm4_xb_net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm4_xb_net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm4_xb_gn)={0.86*(bit2)} v(xdut.xcore.xgm4_xb_gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm4_xc_gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm4_xc_gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm4_xc_sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm4_xc_sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm4_xc_net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm4_xc_net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm4_xc_gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm4_xc_gnm)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm5_x0_gp)={vdd-0.96*(1)} v(xdut.xcore.xgm5_x0_gm)={vdd-0.96*(1)} v(xdut.xcore.xgm5_x0_sp)={1.35+0.95*(1)} v(xdut.xcore.xgm5_x0_sn)={vdd-(vdd-0.32)*(1)}
.nodeset v(xdut.xcore.xgm5_x0_net1)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm5_x0_net2)={vdd-(vdd-0.35)*(1)} v(xdut.xcore.xgm5_x0_gn)={0.86*(1)} v(xdut.xcore.xgm5_x0_gnm)={0.86*(1)}
.nodeset v(xdut.xcore.xgm5_xa_gp)={vdd-0.96*(bit1)} v(xdut.xcore.xgm5_xa_gm)={vdd-0.96*(bit1)} v(xdut.xcore.xgm5_xa_sp)={1.35+0.95*(bit1)} v(xdut.xcore.xgm5_xa_sn)={vdd-(vdd-0.32)*(bit1)}
.nodeset v(xdut.xcore.xgm5_xa_net1)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm5_xa_net2)={vdd-(vdd-0.35)*(bit1)} v(xdut.xcore.xgm5_xa_gn)={0.86*(bit1)} v(xdut.xcore.xgm5_xa_gnm)={0.86*(bit1)}
.nodeset v(xdut.xcore.xgm5_xb_gp)={vdd-0.96*(bit2)} v(xdut.xcore.xgm5_xb_gm)={vdd-0.96*(bit2)} v(xdut.xcore.xgm5_xb_sp)={1.35+0.95*(bit2)} v(xdut.xcore.xgm5_xb_sn)={vdd-(vdd-0.32)*(bit2)}
.nodeset v(xdut.xcore.xgm5_xb_net1)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm5_xb_net2)={vdd-(vdd-0.35)*(bit2)} v(xdut.xcore.xgm5_xb_gn)={0.86*(bit2)} v(xdut.xcore.xgm5_xb_gnm)={0.86*(bit2)}
.nodeset v(xdut.xcore.xgm5_xc_gp)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm5_xc_gm)={vdd-0.96*(bit1*bit2)} v(xdut.xcore.xgm5_xc_sp)={1.35+0.95*(bit1*bit2)} v(xdut.xcore.xgm5_xc_sn)={vdd-(vdd-0.32)*(bit1*bit2)}
.nodeset v(xdut.xcore.xgm5_xc_net1)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm5_xc_net2)={vdd-(vdd-0.35)*(bit1*bit2)} v(xdut.xcore.xgm5_xc_gn)={0.86*(bit1*bit2)} v(xdut.xcore.xgm5_xc_gnm)={0.86*(bit1*bit2)}

* Gilbert cells and slices
.nodeset v(xdut.xcore.xboost0_vbpl)={vdd-2.0} v(xdut.xcore.xboost0_net1)={vdd-0.04} v(xdut.xcore.xboost0_net2)={vdd-0.08} v(xdut.xcore.xboost0_net3)={vdd-0.55}
.nodeset v(xdut.xcore.xboost0_net4)=0.47
.nodeset v(xdut.xcore.xboost0_xbase_midp)={(vdd-0.04)*(1)} v(xdut.xcore.xboost0_xbase_q)={(vdd-0.08)*(1)} v(xdut.xcore.xboost0_xbase_net1)={(vdd-0.55)*(1)} v(xdut.xcore.xboost0_xbase_net2)={(vdd-0.55)*(1)}
.nodeset v(xdut.xcore.xboost0_xbase_da)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost0_xbase_db)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost0_xbase_st)={vdd-(vdd-0.45)*(1)} v(xdut.xcore.xboost0_xbase_gn)={0.86*(1)}
.nodeset v(xdut.xcore.xboost0_xbase_midn)={0.86*(1)} v(xdut.xcore.xboost0_xbase_ya)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost0_xbase_yb)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost0_xbase_sa)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost0_xbase_sb)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost0_xtrim1_midp)={(vdd-0.04)*(bit1)} v(xdut.xcore.xboost0_xtrim1_q)={(vdd-0.08)*(bit1)} v(xdut.xcore.xboost0_xtrim1_net1)={(vdd-0.55)*(bit1)} v(xdut.xcore.xboost0_xtrim1_net2)={(vdd-0.55)*(bit1)}
.nodeset v(xdut.xcore.xboost0_xtrim1_da)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost0_xtrim1_db)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost0_xtrim1_st)={vdd-(vdd-0.45)*(bit1)} v(xdut.xcore.xboost0_xtrim1_gn)={0.86*(bit1)}
.nodeset v(xdut.xcore.xboost0_xtrim1_midn)={0.86*(bit1)} v(xdut.xcore.xboost0_xtrim1_ya)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost0_xtrim1_yb)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost0_xtrim1_sa)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost0_xtrim1_sb)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost0_xtrim2_midp)={(vdd-0.04)*(bit2)} v(xdut.xcore.xboost0_xtrim2_q)={(vdd-0.08)*(bit2)} v(xdut.xcore.xboost0_xtrim2_net1)={(vdd-0.55)*(bit2)} v(xdut.xcore.xboost0_xtrim2_net2)={(vdd-0.55)*(bit2)}
.nodeset v(xdut.xcore.xboost0_xtrim2_da)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost0_xtrim2_db)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost0_xtrim2_st)={vdd-(vdd-0.45)*(bit2)} v(xdut.xcore.xboost0_xtrim2_gn)={0.86*(bit2)}
.nodeset v(xdut.xcore.xboost0_xtrim2_midn)={0.86*(bit2)} v(xdut.xcore.xboost0_xtrim2_ya)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost0_xtrim2_yb)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost0_xtrim2_sa)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost0_xtrim2_sb)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost0_xcross_midp)={(vdd-0.04)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_q)={(vdd-0.08)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_net1)={(vdd-0.55)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_net2)={(vdd-0.55)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost0_xcross_da)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_db)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_st)={vdd-(vdd-0.45)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_gn)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost0_xcross_midn)={0.86*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_ya)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_yb)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost0_xcross_sa)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost0_xcross_sb)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1_vbpl)={vdd-2.0} v(xdut.xcore.xboost1_net1)={vdd-0.04} v(xdut.xcore.xboost1_net2)={vdd-0.08} v(xdut.xcore.xboost1_net3)={vdd-0.55}
.nodeset v(xdut.xcore.xboost1_net4)=0.47
.nodeset v(xdut.xcore.xboost1_xbase_midp)={(vdd-0.04)*(1)} v(xdut.xcore.xboost1_xbase_q)={(vdd-0.08)*(1)} v(xdut.xcore.xboost1_xbase_net1)={(vdd-0.55)*(1)} v(xdut.xcore.xboost1_xbase_net2)={(vdd-0.55)*(1)}
.nodeset v(xdut.xcore.xboost1_xbase_da)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost1_xbase_db)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost1_xbase_st)={vdd-(vdd-0.45)*(1)} v(xdut.xcore.xboost1_xbase_gn)={0.86*(1)}
.nodeset v(xdut.xcore.xboost1_xbase_midn)={0.86*(1)} v(xdut.xcore.xboost1_xbase_ya)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost1_xbase_yb)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost1_xbase_sa)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost1_xbase_sb)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost1_xtrim1_midp)={(vdd-0.04)*(bit1)} v(xdut.xcore.xboost1_xtrim1_q)={(vdd-0.08)*(bit1)} v(xdut.xcore.xboost1_xtrim1_net1)={(vdd-0.55)*(bit1)} v(xdut.xcore.xboost1_xtrim1_net2)={(vdd-0.55)*(bit1)}
.nodeset v(xdut.xcore.xboost1_xtrim1_da)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost1_xtrim1_db)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost1_xtrim1_st)={vdd-(vdd-0.45)*(bit1)} v(xdut.xcore.xboost1_xtrim1_gn)={0.86*(bit1)}
.nodeset v(xdut.xcore.xboost1_xtrim1_midn)={0.86*(bit1)} v(xdut.xcore.xboost1_xtrim1_ya)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost1_xtrim1_yb)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost1_xtrim1_sa)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost1_xtrim1_sb)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost1_xtrim2_midp)={(vdd-0.04)*(bit2)} v(xdut.xcore.xboost1_xtrim2_q)={(vdd-0.08)*(bit2)} v(xdut.xcore.xboost1_xtrim2_net1)={(vdd-0.55)*(bit2)} v(xdut.xcore.xboost1_xtrim2_net2)={(vdd-0.55)*(bit2)}
.nodeset v(xdut.xcore.xboost1_xtrim2_da)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost1_xtrim2_db)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost1_xtrim2_st)={vdd-(vdd-0.45)*(bit2)} v(xdut.xcore.xboost1_xtrim2_gn)={0.86*(bit2)}
.nodeset v(xdut.xcore.xboost1_xtrim2_midn)={0.86*(bit2)} v(xdut.xcore.xboost1_xtrim2_ya)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost1_xtrim2_yb)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost1_xtrim2_sa)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost1_xtrim2_sb)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost1_xcross_midp)={(vdd-0.04)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_q)={(vdd-0.08)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_net1)={(vdd-0.55)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_net2)={(vdd-0.55)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1_xcross_da)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_db)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_st)={vdd-(vdd-0.45)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_gn)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1_xcross_midn)={0.86*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_ya)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_yb)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost1_xcross_sa)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost1_xcross_sb)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2_vbpl)={vdd-2.0} v(xdut.xcore.xboost2_net1)={vdd-0.04} v(xdut.xcore.xboost2_net2)={vdd-0.08} v(xdut.xcore.xboost2_net3)={vdd-0.55}
.nodeset v(xdut.xcore.xboost2_net4)=0.47
.nodeset v(xdut.xcore.xboost2_xbase_midp)={(vdd-0.04)*(1)} v(xdut.xcore.xboost2_xbase_q)={(vdd-0.08)*(1)} v(xdut.xcore.xboost2_xbase_net1)={(vdd-0.55)*(1)} v(xdut.xcore.xboost2_xbase_net2)={(vdd-0.55)*(1)}
.nodeset v(xdut.xcore.xboost2_xbase_da)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost2_xbase_db)={vdd-(vdd-0.7)*(1)} v(xdut.xcore.xboost2_xbase_st)={vdd-(vdd-0.45)*(1)} v(xdut.xcore.xboost2_xbase_gn)={0.86*(1)}
.nodeset v(xdut.xcore.xboost2_xbase_midn)={0.86*(1)} v(xdut.xcore.xboost2_xbase_ya)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost2_xbase_yb)={vdd-(vdd-0.5)*(1)} v(xdut.xcore.xboost2_xbase_sa)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost2_xbase_sb)={vdd-(vdd-0.46)*(1)}
.nodeset v(xdut.xcore.xboost2_xtrim1_midp)={(vdd-0.04)*(bit1)} v(xdut.xcore.xboost2_xtrim1_q)={(vdd-0.08)*(bit1)} v(xdut.xcore.xboost2_xtrim1_net1)={(vdd-0.55)*(bit1)} v(xdut.xcore.xboost2_xtrim1_net2)={(vdd-0.55)*(bit1)}
.nodeset v(xdut.xcore.xboost2_xtrim1_da)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost2_xtrim1_db)={vdd-(vdd-0.7)*(bit1)} v(xdut.xcore.xboost2_xtrim1_st)={vdd-(vdd-0.45)*(bit1)} v(xdut.xcore.xboost2_xtrim1_gn)={0.86*(bit1)}
.nodeset v(xdut.xcore.xboost2_xtrim1_midn)={0.86*(bit1)} v(xdut.xcore.xboost2_xtrim1_ya)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost2_xtrim1_yb)={vdd-(vdd-0.5)*(bit1)} v(xdut.xcore.xboost2_xtrim1_sa)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost2_xtrim1_sb)={vdd-(vdd-0.46)*(bit1)}
.nodeset v(xdut.xcore.xboost2_xtrim2_midp)={(vdd-0.04)*(bit2)} v(xdut.xcore.xboost2_xtrim2_q)={(vdd-0.08)*(bit2)} v(xdut.xcore.xboost2_xtrim2_net1)={(vdd-0.55)*(bit2)} v(xdut.xcore.xboost2_xtrim2_net2)={(vdd-0.55)*(bit2)}
.nodeset v(xdut.xcore.xboost2_xtrim2_da)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost2_xtrim2_db)={vdd-(vdd-0.7)*(bit2)} v(xdut.xcore.xboost2_xtrim2_st)={vdd-(vdd-0.45)*(bit2)} v(xdut.xcore.xboost2_xtrim2_gn)={0.86*(bit2)}
.nodeset v(xdut.xcore.xboost2_xtrim2_midn)={0.86*(bit2)} v(xdut.xcore.xboost2_xtrim2_ya)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost2_xtrim2_yb)={vdd-(vdd-0.5)*(bit2)} v(xdut.xcore.xboost2_xtrim2_sa)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost2_xtrim2_sb)={vdd-(vdd-0.46)*(bit2)}
.nodeset v(xdut.xcore.xboost2_xcross_midp)={(vdd-0.04)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_q)={(vdd-0.08)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_net1)={(vdd-0.55)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_net2)={(vdd-0.55)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2_xcross_da)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_db)={vdd-(vdd-0.7)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_st)={vdd-(vdd-0.45)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_gn)={0.86*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2_xcross_midn)={0.86*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_ya)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_yb)={vdd-(vdd-0.5)*(bit1*bit2)} v(xdut.xcore.xboost2_xcross_sa)={vdd-(vdd-0.46)*(bit1*bit2)}
.nodeset v(xdut.xcore.xboost2_xcross_sb)={vdd-(vdd-0.46)*(bit1*bit2)}
.endif
