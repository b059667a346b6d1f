* CMOS 4:1 branch

.subckt cmos_branch l0 l1 l2 l3 ck312 ck625 y vdd vss

* retime lanes on ck312
* Both muxes sample on the ck312 falling edge, half a period after the lane register loads.
xeven l0 l2 ck312 even vdd vss cmos_mux2
xodd l1 l3 ck312 odd vdd vss cmos_mux2

* interleave on ck625
xout even odd ck625 y vdd vss cmos_mux2

.ends cmos_branch
