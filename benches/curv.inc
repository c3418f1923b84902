* ----------------------------------------------------------------------------
* curv.inc  Production curvature code on CURV[1:0]
* ----------------------------------------------------------------------------
* Every bench takes the code from here, so the datasheet's code is set once.
* A bench may override curv after the include (.param curv=N) for a sweep.

.param curv = 1
vcurv0 curvsrc0 0 {vdd * (curv - 2 * floor(curv / 2))}
vcurv1 curvsrc1 0 {vdd * floor(curv / 2)}
rcurv0 curvsrc0 curv0 1k
rcurv1 curvsrc1 curv1 1k
