* Three parallel units of one device, one unit on other nets, a capacitor and a continued line,
* written for tests/test_netlist.py
.subckt other A B
X0 A B A B sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=1 as=1 pd=1 ps=1
X1 A B A B sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=1 as=1 pd=1 ps=1
.ends
.subckt pair D G S VSSA
X0 D G S VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.3 ps=3 w=0.42 l=0.2
X1 D G S VSSA sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.3 ps=3 w=0.42 l=0.2
X2 D G S VSSA sky130_fd_pr__nfet_01v8
+ ad=0.3 pd=3 as=0.3 ps=3 w=0.42 l=0.2
X3 D G VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.2
X4 D G S VSSA sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.84 l=0.2
C0 D VSSA 1.5f
.ends
