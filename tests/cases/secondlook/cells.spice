* Made-up cells for bihold's second-look tests (tests/test_secondlook.py).

.subckt bh_gate_1 A B C Y VGND
* A drives one device in each bin, the wide one twice
Xa_n y A VGND VGND bh_nfet w=0.5 l=0.15
Xa_w y A VGND VGND bh_nfet w=1.0 l=0.15 mult=2
Xb_p y B VGND VGND bh_pfet w=0.5 l=0.15
Xc_o y C VGND VGND bh_oddfet w=0.5 l=0.15
Xy_n VGND Y VGND VGND bh_nfet
+ w=0.5 l=0.15
.ends

.subckt bh_gate_2 A Y VGND
Xa_u y A VGND VGND bh_nofet w=0.5 l=0.15
.ends
