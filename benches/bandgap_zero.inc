* Typed out by benches/zero_start.tcl from bandgap_hints.inc: do not edit.
* 0 V at the start of a uic transient on every node that the hints name.
.ic v(xdut.xcore.xbandgap.pg)=0
.ic v(xdut.xcore.xbandgap.pg_gate)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.lda)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.ldb)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.nmir)=0
.ic v(xdut.xcore.xbandgap.xopen.xamp.tail)=0
.ic v(xdut.xcore.xbandgap.xopen.xcore.amp_s)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick1)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick2)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick3)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick4)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick5)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick6)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick7)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick8)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.kick9)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.ninj)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.nq)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.ns)=0
.ic v(xdut.xcore.xbandgap.xopen.xstart.nsrc)=0
