* the logic benches take twice ngspice's default truncation tolerance. at tt it moved rw's read
* access by 3 ps, standby's wake by 0.02 ns and its p-well kick by 0.3 mV, and cut the analysis
* time of standby and startup by 14 and 16%. energy and power keep the default, because their
* figures are integrals over the steps
.option trtol=14
