* bank, extracted by Magic
.subckt bank D G S B
Cw0 D G 1.5e-15
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=2.5 w=2 l=0.15
X1 S G D B sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.7 ps=4.7 w=2 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=1.4848k pd=10.6112k as=0 ps=0 w=2 l=0.15
X3 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=2.5 w=2 l=0.5
X4 D G S B sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.2 ps=2.5 w=2 l=0.15
X5 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=2.5 w=4 l=0.15
X6 D S sky130_fd_pr__res_high_po_1p41 l=20.19
X7 D G S S sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=2.5 w=2 l=0.15
.ends
