* bh_sdff_tg_1: positive-edge transmission-gate master-slave flip-flop with a scan mux (SE selects SI)
* sky130_fd_pr nfet_01v8 and pfet_01v8_hvt, plain netlist (no parasitics)

.subckt bh_sdff_tg_1 CLK D SE SI VGND VNB VPB VPWR Q

* LOCAL CLOCK INVERTERS
Xckn_p ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xckn_n ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xckp_p ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xckp_n ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* LOCAL SCAN ENABLE INVERTER
Xseb_p seb SE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xseb_n seb SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* INPUT INVERTERS
Xdb_p db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xdb_n db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsib_p sib SI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsib_n sib SI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* SCAN MUX, D WHILE SE IS LOW AND SI WHILE SE IS HIGH
Xtgd_n db seb dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgd_p db SE dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xtgsi_n sib SE dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgsi_p sib seb dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* MASTER LATCH, TRANSPARENT WHILE CLK IS LOW
Xtgm_n dn ckn mst VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgm_p dn ckp mst VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmb_p mstb mst VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xmb_n mstb mst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xmf_p mfb mstb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xmf_n mfb mstb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgmf_n mfb ckp mst VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgmf_p mfb ckn mst VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* SLAVE LATCH, TRANSPARENT WHILE CLK IS HIGH
Xtgs_n mstb ckp slv VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgs_p mstb ckn slv VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsb_p slvb slv VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
Xsb_n slvb slv VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsf_p sfb slvb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xsf_n sfb slvb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgsf_n sfb ckn slv VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xtgsf_p sfb ckp slv VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* OUTPUT INVERTER
Xq_p Q slvb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xq_n Q slvb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

.ends
