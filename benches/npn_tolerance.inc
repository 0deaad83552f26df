* ------------------------------------------------------------------------------
* npn_tolerance.inc    current tolerance of the whole-circuit transients
* ------------------------------------------------------------------------------
* Included by the startup, supply, devices and bgstart benches. Each npn13G2
* unit carries about 10 nA, and with the kit's default abstol of 1 pA the
* convergence test of each unit held the current through its 52 Ohm internal
* collector resistance (rci of the Nx=1 card) to 0.05 nV, so a step cut in
* the array, as on the VDDC detector's edge, ended in 'timestep too small'
* (design notes 4.13). 1 nA is 50 nV across rci; the node voltages are still
* held to reltol and vntol.
.option abstol=1e-9
