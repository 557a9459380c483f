* two cells, three output fingers, one drawn source first
.subckt jtp_rep gate drain src vss
X0 drain gate src vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6
.ends
.subckt jtp_out drain gate rep src vss src_fixed src_low
Cw0 drain gate 6.4e-14
X0 src gate drain vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.6
X1 drain gate src vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.6
X2 rep rep src_fixed vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.6
X3 src src src vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.6
X26 drain gate src vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.5 pd=10.6 as=0.775 ps=5.31 w=5 l=0.6
.ends jtp_out
