* Cases the storage-loop rule gets wrong, found by reasoning on the rule's text. Each is a listed miss.

* A positive latch whose output inverter reads the feedback node instead of the latch node. The feedback gate then
* has both sides on gates and both driven, stays undirected, and the three-stage ring is no pair of stages.
.subckt bh_test_latch_qfb D G VGND VNB VPB VPWR Q
Xgn_p gn G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xgn_n gn G VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdn_p dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xdn_n dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgi_n dn G lat VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgi_p dn gn lat VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xlb_p lb lat VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xlb_n lb lat VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfb_p fb lb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfb_n fb lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgf_n fb gn lat VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgf_p fb G lat VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xq_p Q fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xq_n Q fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* A positive-edge flop with clocked-inverter feedback whose clock devices sit next to the rails. The clock nets
* then gate access devices with a supply on their channel and read as the set/reset kind.
.subckt bh_test_dff_ckrail CLK D VGND VNB VPB VPWR Q
Xckb_p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xckb_n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xck_p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xck_n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_n D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_p D ck m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xm2_p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xm2_n m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmfc_p mfp ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmf_p m1 m2 mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmf_n m1 m2 mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmfc_n mfn ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_n m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_p m2 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xs2_p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xs2_n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsfc_p sfp ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsf_p s1 s2 sfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsf_n s1 s2 sfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsfc_n sfn ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_p Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
