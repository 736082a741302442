# Worked by hand from the text of the storage-loop rule, before bihold.char.loops was run on any of these cells.
# A loop is named by the output nets of its two stages, and its access devices are given by name.
# Marks cover every net on a gate other than the supplies.

[bh_dff_tg_1]
netlist = "cells/bh_dff_tg_1.spice"
description = "cells/bh_dff_tg_1.toml"
marked = {ckn = "clock", ckp = "clock"}
marks = {CLK = 0, ckn = 2, ckp = 2, D = 1, mst = 0, mstb = 0, slv = 0, slvb = 0}
reach = {CLK = 2, ckn = 18, ckp = 16, D = 8, dn = 8, mst = 10, mfb = 8, mstb = 12, slv = 8, sfb = 4, slvb = 8, Q = 2}
undirected = [["Xtgs_n", "Xtgs_p"]]

[[bh_dff_tg_1.loop]]
outputs = ["mst", "mstb"]
access = ["Xdn_p", "Xdn_n", "Xtgm_n", "Xtgm_p", "Xtgmf_n", "Xtgmf_p", "Xtgs_n", "Xtgs_p"]

[[bh_dff_tg_1.loop]]
outputs = ["slv", "slvb"]
access = ["Xtgsf_n", "Xtgsf_p", "Xtgs_n", "Xtgs_p"]

# POSITIVE LATCH
[bh_test_latch_p]
marked = {}
marks = {D = 1, G = 1, gn = 1, lat = 0, lb = 0}
reach = {G = 10, gn = 10, D = 8, dn = 8, lat = 12, fb = 8, lb = 10, Q = 2}

[[bh_test_latch_p.loop]]
outputs = ["lat", "lb"]
access = ["Xdn_p", "Xdn_n", "Xtgi_n", "Xtgi_p", "Xtgf_n", "Xtgf_p"]

# FLOP WITH CLOCKED-INVERTER FEEDBACK
[bh_test_dff_ci]
marked = {ck = "clock", ckb = "clock"}
marks = {CLK = 0, ckb = 2, ck = 2, m1 = 0, m2 = 0, s1 = 0, s2 = 0}
undirected = [["Xtgs_n", "Xtgs_p"]]

[[bh_test_dff_ci.loop]]
outputs = ["m1", "m2"]
access = ["Xtgm_n", "Xtgm_p", "Xmfc_p", "Xmfc_n", "Xtgs_n", "Xtgs_p"]

[[bh_test_dff_ci.loop]]
outputs = ["s1", "s2"]
access = ["Xsfc_p", "Xsfc_n", "Xtgs_n", "Xtgs_p"]

# FLOP WITH SET AND RESET
[bh_test_dfbb]
marked = {RESET_B = "setreset", SET_B = "setreset", ck = "clock", ckb = "clock"}
marks = {CLK = 0, ckb = 2, ck = 2, D = 1, m1 = 0, SET_B = 2, m2 = 0, RESET_B = 2, s1 = 0, s2 = 0}
undirected = [["Xtgs_n", "Xtgs_p"]]

[[bh_test_dfbb.loop]]
outputs = ["m1", "m2"]
access = ["Xdn_p", "Xdn_n", "Xtgm_n", "Xtgm_p", "Xmfb_p", "Xmfb_n", "Xtgmf_n", "Xtgmf_p", "Xm2b_p", "Xm2b_n",
          "Xtgs_n", "Xtgs_p"]

[[bh_test_dfbb.loop]]
outputs = ["s1", "s2"]
access = ["Xtgsf_n", "Xtgsf_p", "Xsfb_p", "Xsfb_n", "Xs2b_p", "Xs2b_n", "Xtgs_n", "Xtgs_p"]

# ENABLE FLOP
# The stages driving mx, m1, m2, s1, s2 and Q lead round through each other, but only two pairs lead both ways.
[bh_test_edff]
marked = {ck = "clock", ckb = "clock"}
marks = {CLK = 0, ckb = 2, ck = 2, DE = 0, D = 0, Q = 0, deb = 0, mx = 1, m1 = 0, m2 = 1, s1 = 0, s2 = 0}
strongly_connected = ["Q", "m1", "m2", "mx", "s1", "s2"]

[[bh_test_edff.loop]]
outputs = ["m1", "m2"]
access = ["Xmi_p", "Xmic_p", "Xmic_n", "Xmi_n", "Xmfc_p", "Xmfc_n"]

[[bh_test_edff.loop]]
outputs = ["s1", "s2"]
access = ["Xsi_p", "Xsic_p", "Xsic_n", "Xsi_n", "Xsfc_p", "Xsfc_n"]

# CLOCK GATE
[bh_test_icg]
marked = {}
marks = {CLK = 1, ckb = 1, GATE = 1, lat = 0, lb = 0, gcb = 0}

[[bh_test_icg.loop]]
outputs = ["lat", "lb"]
access = ["Xen_p", "Xen_n", "Xtgi_n", "Xtgi_p", "Xtgf_n", "Xtgf_p"]

# COMBINATIONAL
[bh_test_xor2]
marked = {}
marks = {A = 0, B = 0, n1 = 0, n2 = 0, n3 = 0}
loop = []

[bh_test_tgchain]
marked = {}
marks = {D = 0, a = 0, E = 0, en = 0, b = 0, c = 0}
reach = {D = 2, a = 6, Z = 2, E = 6, en = 6, b = 6, Y = 2, c = 4, W = 2}
loop = []

[[bh_test_tgchain.directed]]
devices = ["Xtg1_n", "Xtg1_p"]
from = "a"
to = "b"

[[bh_test_tgchain.directed]]
devices = ["Xtg2_n", "Xtg2_p"]
from = "b"
to = "c"
