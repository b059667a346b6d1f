* CMOS 32:8 rank

.subckt cmos_rank l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31
+ ck312 ck625 y0 y1 y2 y3 y4 y5 y6 y7 vdd vss

* branch j takes lanes j, j+8, j+16 and j+24
xbranch0 l0 l8 l16 l24 ck312 ck625 y0 vdd vss cmos_branch
xbranch1 l1 l9 l17 l25 ck312 ck625 y1 vdd vss cmos_branch
xbranch2 l2 l10 l18 l26 ck312 ck625 y2 vdd vss cmos_branch
xbranch3 l3 l11 l19 l27 ck312 ck625 y3 vdd vss cmos_branch
xbranch4 l4 l12 l20 l28 ck312 ck625 y4 vdd vss cmos_branch
xbranch5 l5 l13 l21 l29 ck312 ck625 y5 vdd vss cmos_branch
xbranch6 l6 l14 l22 l30 ck312 ck625 y6 vdd vss cmos_branch
xbranch7 l7 l15 l23 l31 ck312 ck625 y7 vdd vss cmos_branch
.ends cmos_rank
