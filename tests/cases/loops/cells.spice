* Test netlists for the storage-loop rule, written for the tests.

* A latch transparent while G is high, with an input inverter ahead of the gate.
.subckt bh_test_latch_p D G VGND VNB VPB VPWR Q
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
Xq_p Q lat VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xq_n Q lat VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* A positive-edge flop: D straight into the master gate, the inverters after it, clocked-inverter feedback.
.subckt bh_test_dff_ci CLK D VGND VNB VPB VPWR Q
Xckb_p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xckb_n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xck_p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xck_n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_n D ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_p D ck m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xm2_p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xm2_n m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmf_p mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmfc_p m1 ckb mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmfc_n m1 ck mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmf_n mfn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_n m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_p m2 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xs2_p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xs2_n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsf_p sfp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsfc_p s1 ck sfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsfc_n s1 ckb sfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsf_n sfn s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_p Q s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xq_n Q s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* A positive-edge flop with active-low set and reset on NAND2 gates in both latches.
.subckt bh_test_dfbb CLK D RESET_B SET_B VGND VNB VPB VPWR Q
Xckb_p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xckb_n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xck_p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xck_n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdn_p dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xdn_n dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_n dn ckb m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_p dn ck m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xm2a_p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xm2b_p m2 SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xm2a_n m2 m1 m2x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm2b_n m2x SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmfa_p mfb m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmfb_p mfb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmfa_n mfb m2 mfx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmfb_n mfx RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgmf_n mfb ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgmf_p mfb ckb m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xtgs_n m2 ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_p m2 ckb s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xs2a_p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xs2b_p s2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xs2a_n s2 s1 s2x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xs2b_n s2x RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsfa_p sfb s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsfb_p sfb SET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsfa_n sfb s2 sfx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsfb_n sfx SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgsf_n sfb ckb s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgsf_p sfb ck s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xq_p Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xq_n Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* An enable flop: an AOI22 mux takes Q back ahead of the master, clocked inverters into and around each latch.
.subckt bh_test_edff CLK D DE VGND VNB VPB VPWR Q
Xckb_p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xckb_n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xck_p ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xck_n ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdeb_p deb DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xdeb_n deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxd_p mxp D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmxe_p mxp DE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmxq_p mx Q mxp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmxb_p mx deb mxp VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmxd_n mx D mxn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxe_n mxn1 DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxq_n mx Q mxn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmxb_n mxn2 deb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmi_p mip mx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmic_p m1 ck mip VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmic_n m1 ckb min VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmi_n min mx VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm2_p m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xm2_n m2 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmf_p mfp m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmfc_p m1 ckb mfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmfc_n m1 ck mfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmf_n mfn m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsi_p sip m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsic_p s1 ckb sip VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsic_n s1 ck sin VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsi_n sin m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xs2_p s2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xs2_n s2 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsf_p sfp s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsfc_p s1 ck sfp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsfc_n s1 ckb sfn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsf_n sfn s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xq_p Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xq_n Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* A clock gate: a latch open while CLK is low, then CLK AND the latched GATE.
.subckt bh_test_icg CLK GATE VGND VNB VPB VPWR GCLK
Xckb_p ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xckb_n ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xen_p en GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xen_n en GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgi_n en ckb lat VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgi_p en CLK lat VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xlb_p lb lat VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xlb_n lb lat VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfb_p fb lb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfb_n fb lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgf_n fb CLK lat VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgf_p fb ckb lat VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xna_p gcb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xnb_p gcb lb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xna_n gcb CLK gcx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xnb_n gcx lb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xo_p GCLK gcb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xo_n GCLK gcb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* An XOR of four NAND2 gates: n2 and n3 are drawn crossed over n1 but feed only forward.
.subckt bh_test_xor2 A B VGND VNB VPB VPWR X
Xn1a_p n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn1b_p n1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn1a_n n1 A n1x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn1b_n n1x B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn2a_p n2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn2b_p n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn2a_n n2 A n2x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn2b_n n2x n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn3a_p n3 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn3b_p n3 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xn3a_n n3 B n3x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xn3b_n n3x n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxa_p X n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xxb_p X n3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xxa_n X n2 xx VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xxb_n xx n3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* Two transmission gates in a chain, each with both sides on gates: the second one is directed in the second round.
.subckt bh_test_tgchain D E VGND VNB VPB VPWR W Y Z
Xa_p a D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xa_n a D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xz_p Z a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xz_n Z a VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xen_p en E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xen_n en E VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtg1_n a E b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtg1_p a en b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xy_p Y b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xy_n Y b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtg2_n b E c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtg2_p b en c VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xw_p W c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xw_n W c VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
