* dco: ring core and coarse bank with their wiring
.subckt dco p0 p1 p2 p3 p4 p5 p6 p7 win0 win1 win2 win3 main0 main1 main2 main3 edge_a edge_b
+ f0 f1 f2 f3 f4 f5 fh c0 c1 c2 c3 c4 vbn vdd vss

xcore p0 p1 p2 p3 p4 p5 p6 p7 win0 win1 win2 win3 main0 main1 main2 main3 edge_a edge_b f0 f1 f2 f3
+ f4 f5 fh vbn vdd vss ring_core
xbank p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 vdd vss coarse_bank

* estimated wire, 150 um a node to the bank and to two phase buffers
cw_p0 p0 vss 15f
cw_p1 p1 vss 15f
cw_p2 p2 vss 15f
cw_p3 p3 vss 15f
cw_p4 p4 vss 15f
cw_p5 p5 vss 15f
cw_p6 p6 vss 15f
cw_p7 p7 vss 15f
.ends dco
