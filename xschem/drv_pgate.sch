v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
drv_pgate.sch  gate driver of the pull-up and SWP PMOS
======================================================================} -420 -560 0 0 0.3 0.3 {}
T {IN falling turns the PMOS on. HOLD forces the gate high (off).
Two stages, fan-out about 4.5 each, into 50 to 90 fF of gate.} -420 -440 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -300 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=HOLD}
C {iopin.sym} -300 -260 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -300 -220 0 0 {name=p5 lab=VSS}

T {NOR2, series PMOS twice wide} 40 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP2 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=HOLD}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.5u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=l10 lab=n1}
C {lab_pin.sym} 20 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l16 lab=VSS}

T {output, pull-down turns on
fast, 2 fingers} 440 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP3 l=0.5u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 lab=n1}
C {lab_pin.sym} 420 -130 0 1 {name=l18 lab=VDDH}
C {lab_pin.sym} 420 -100 0 1 {name=l19 lab=VDDH}
C {lab_pin.sym} 420 -70 0 1 {name=l20 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN3 l=0.6u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l24 lab=VSS}
