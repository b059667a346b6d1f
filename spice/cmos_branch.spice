* CMOS 4:1 branch

.subckt cmos_branch l0 l1 l2 l3 ck312 ck625 y vdd vss

* retime on ck312
* Both muxes sample on the ck312 falling edge, 1.6 ns after the lane register loads.
xeven l0 l2 ck312 even vdd vss cmos_mux2
xodd l1 l3 ck312 odd vdd vss cmos_mux2

* interleave on ck625
* The ck625 falling edge 2.4 ns after the loading ck312 edge puts l0 on y.
* l1, l2 and l3 follow on the next three ck625 edges, 800 ps apart.
xout even odd ck625 y vdd vss cmos_mux2

.ends cmos_branch
