* bypass for the logic benches: a device whose terminal voltages moved less than the
* tolerances keeps its last evaluation, and most of the array is idle at any time. at tt the
* figures moved by 0.2% or less. the power deck leaves it out, because it moved the standby
* figure by 7%
.option bypass=1
