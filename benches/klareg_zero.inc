* Typed out by benches/zero_start.tcl from klareg_hints.inc: do not edit.
* 0 V at the start of a uic transient on every node that the hints name.
.ic v(vout)=0
.ic v(xdut.clr_n)=0
.ic v(xdut.xcore.clr)=0
.ic v(xdut.xcore.ibt)=0
.ic v(xdut.xcore.iea)=0
.ic v(xdut.xcore.ipark)=0
.ic v(xdut.xcore.nhold)=0
.ic v(xdut.xcore.pgate)=0
.ic v(xdut.xcore.sel0)=0
.ic v(xdut.xcore.sel1)=0
.ic v(xdut.xcore.sel2)=0
.ic v(xdut.xcore.sel3)=0
.ic v(xdut.xcore.selb0)=0
.ic v(xdut.xcore.selb1)=0
.ic v(xdut.xcore.selb2)=0
.ic v(xdut.xcore.selb3)=0
.ic v(xdut.xcore.tap)=0
.ic v(xdut.xcore.vg)=0
.ic v(xdut.xcore.vls)=0
.ic v(xdut.xcore.vref)=0
.ic v(xdut.xcore.xbandgap.pg)=0
.ic v(xdut.xcore.xbandgap.pg_gate)=0
.ic v(xdut.xcore.xbandgap.xopen.iamp)=0
.ic v(xdut.xcore.xbandgap.xopen.na)=0
.ic v(xdut.xcore.xbandgap.xopen.nb)=0
.ic v(xdut.xcore.xbandgap.xopen.nt)=0
.ic v(xdut.xcore.xbandgap.xopen.vclamp)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.lda)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.ldb)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.nmir)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.tail)=0
.ic v(xdut.xcore.xbandgap.xopen.xcore.amp_s)=0
.ic v(xdut.xcore.xbandgap.xopen.xcore.e)=0
.ic v(xdut.xcore.xbandgap.xopen.xcore.nq2)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.ns)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.rr)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.vbias)=0
.ic v(xdut.xcore.xdomain.fbl)=0
.ic v(xdut.xcore.xdomain.nbo)=0
.ic v(xdut.xcore.xdomain.nbuf)=0
.ic v(xdut.xcore.xdomain.ndbias)=0
.ic v(xdut.xcore.xdomain.ndeg)=0
.ic v(xdut.xcore.xdomain.ndet)=0
.ic v(xdut.xcore.xdomain.ngate)=0
.ic v(xdut.xcore.xdomain.nhys)=0
.ic v(xdut.xcore.xdomain.nsink)=0
.ic v(xdut.xcore.xdomain.ntail)=0
.ic v(xdut.xcore.xdriver.en)=0
.ic v(xdut.xcore.xdriver.nbref)=0
.ic v(xdut.xcore.xdriver.nsrc)=0
.ic v(xdut.xcore.xea.nref)=0
.ic v(xdut.xcore.xea.tail)=0
.ic v(xdut.xcore.xmux.nnor1)=0
.ic v(xdut.xcore.xmux.nnor2)=0
.ic v(xdut.xcore.xmux.nnor3)=0
.ic v(xdut.xcore.xmux.npd)=0
.ic v(xdut.xcore.xmux.ntap)=0
.ic v(xdut.xcore.xshift0.inb)=0
.ic v(xdut.xcore.xshift0.nset)=0
.ic v(xdut.xcore.xshift0.set)=0
.ic v(xdut.xcore.xshift1.inb)=0
.ic v(xdut.xcore.xshift1.nset)=0
.ic v(xdut.xcore.xshift1.set)=0
.ic v(xdut.xcore.xshift2.inb)=0
.ic v(xdut.xcore.xshift2.nset)=0
.ic v(xdut.xcore.xshift2.set)=0
.ic v(xdut.xcore.xshift3.inb)=0
.ic v(xdut.xcore.xshift3.nset)=0
.ic v(xdut.xcore.xshift3.set)=0
