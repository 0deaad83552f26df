* Typed out by benches/zero_start.tcl from bandgap_hints.inc: do not edit.
* 0 V at the start of a uic transient on every node that the hints name.
.ic v(xdut.xcore.xbandgap.pg)=0
.ic v(xdut.xcore.xbandgap.pg_gate)=0
.ic v(xdut.xcore.xbandgap.xopen.vclamp)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.lda)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.ldb)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.nmir)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.tail)=0
.ic v(xdut.xcore.xbandgap.xopen.xcore.amp_s)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.ns)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.rr)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.vbias)=0
