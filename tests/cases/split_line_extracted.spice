* dll_line, extracted by Magic, one element of each kind
.subckt dll_line vdd vss ref ictl tap_p0 tap_p1 tap_p2 tap_p3 tap_p4 tap_p5 tap_p6 tap_p7 tap_p8 tap_p9 tap_p10 tap_p11 tap_p12 tap_p13 tap_p14 tap_p15 tap_p16 tap_n0 tap_n1 tap_n2 tap_n3 tap_n4 tap_n5 tap_n6 tap_n7 tap_n8 tap_n9 tap_n10 tap_n11 tap_n12 tap_n13 tap_n14 tap_n15 tap_n16 s0 s16 clk_s boost
X0 vdd pbias x11_xa_sp vdd sky130_fd_pr__pfet_01v8 ad=0.56115 pd=2.515 as=0.40238 ps=2.515 w=1.935 l=1.8
X1 s12a s11a x12_xa_sn vss sky130_fd_pr__nfet_01v8 ad=0.348 pd=2.98 as=0.464 ps=2.58 w=1.2 l=0.25
X2 xt9_xta_sp s9a xt9_xta_mid vdd sky130_fd_pr__pfet_01v8 ad=0.31392 pd=1.78 as=0.348 ps=2.98 w=1.2 l=0.25
X3 vdd pbuf xt0_xsb_sp vdd sky130_fd_pr__pfet_01v8 ad=1.0092 pd=4.06 as=0.5655 ps=4.06 w=3.48 l=1.8
X4 vdd pbuf xt0_xca_xf_sp vdd sky130_fd_pr__pfet_01v8 ad=1.0092 pd=4.06 as=0.5655 ps=4.06 w=3.48 l=1.8
X5 xt16_xca_xf_sp s16a xt16_xca_ramp vdd sky130_fd_pr__pfet_01v8 ad=0.5655 pd=4.06 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 vdd pbias xbias_pap vdd sky130_fd_pr__pfet_01v8 ad=1.682 pd=12.18 as=1.682 ps=12.18 w=5.8 l=1.8
X7 pbias vdd xbias_pap vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X8 vdd pbias xbias_pbp vdd sky130_fd_pr__pfet_01v8 ad=1.682 pd=12.18 as=1.682 ps=12.18 w=5.8 l=1.8
X9 pbias boost xbias_pbp vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.15
X10 vdd pbuf xbias_rbp vdd sky130_fd_pr__pfet_01v8 ad=1.682 pd=12.18 as=1.682 ps=12.18 w=5.8 l=1.8
X11 vdd pbias nbuf vdd sky130_fd_pr__pfet_01v8 ad=0.464 pd=3.78 as=0.464 ps=3.78 w=1.6 l=1.8
X12 vdd xbias_xservo_d xbias_xservo_la vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.725 ps=4.58 w=1 l=2
X13 vdd net_30_n4_575 vss sky130_fd_pr__res_high_po_0p35 l=27
X14 ictl ictl vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2.9
X15 vss ictl ictl vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2.9
X16 nbuf nbuf vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2.9
X17 xsw1_xa_sp spb dsa vdd sky130_fd_pr__pfet_01v8_lvt ad=0.244 pd=2.26 as=0.244 ps=2.26 w=0.84 l=0.35
X18 vdd pbuf xtsw_xtb_sp vdd sky130_fd_pr__pfet_01v8 ad=0.27985 pd=1.545 as=0.31392 ps=1.78 w=0.965 l=1.8
X19 vdd s12b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.15
X20 vdd dsa vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.15
X21 vdd lda vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.15
X22 spb vdd refb vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 vdd pbuf xld_xb_sp vdd sky130_fd_pr__pfet_01v8 ad=0.56115 pd=2.515 as=0.40238 ps=2.515 w=1.935 l=1.8
X24 xt3_xta_mid s3a xt3_xta_sn vss sky130_fd_pr__nfet_01v8 ad=0.244 pd=2.26 as=0.244 ps=2.26 w=0.84 l=0.25
Cw3 boost vdd 8.7806e-16
Cw125 ictl nbuf 3.8702e-16
.ends dll_line
