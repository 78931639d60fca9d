v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
ls_dyn.sch  latching level shifter, VDDL to VDDH, with hold
======================================================================} -420 -560 0 0 0.3 0.3 {}
T {LV inputs under a cascode at VMID, so the stack wins
at VDDL 0.9 V (ss, -20 C) while the LV drain stays near VDDL.
Turn-on is the node pulled low by its stack, the fast edge.} -420 -440 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -300 0 0 {name=p3 lab=OUT}
C {opin.sym} -300 -260 0 0 {name=p4 lab=OUTB}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=HOLD}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=HOLD_N}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VMID}
C {iopin.sym} -300 -180 0 0 {name=p8 lab=VDDH}
C {iopin.sym} -300 -140 0 0 {name=p9 lab=VSS}

T {latch, long and narrow
so the stack wins at 0.9 V} 40 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=OUTB}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=OUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MP2 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 320 -330 0 1 {name=l6 lab=VDDH}
C {lab_pin.sym} 320 -300 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 320 -270 0 1 {name=l8 lab=OUTB}

T {hold cut, no current held
small drain on the latch node} 40 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MNA1 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l9 lab=HOLD_N}
C {lab_pin.sym} 20 -130 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 20 -100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -70 0 1 {name=l12 lab=xa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNB1 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l13 lab=HOLD_N}
C {lab_pin.sym} 320 -130 0 1 {name=l14 lab=OUTB}
C {lab_pin.sym} 320 -100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 -70 0 1 {name=l16 lab=xb}

T {cascode at VMID
LV drain below 1.32 V} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNA2 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=VMID}
C {lab_pin.sym} 20 70 0 1 {name=l18 lab=xa}
C {lab_pin.sym} 20 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l20 lab=ya}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MNB2 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l21 lab=VMID}
C {lab_pin.sym} 320 70 0 1 {name=l22 lab=xb}
C {lab_pin.sym} 320 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l24 lab=yb}

T {LV input, 0.84 ns at 0.94 V
ss, -20 C, VDDH 3.6 V} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 20 270 0 1 {name=l26 lab=ya}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 320 270 0 1 {name=l30 lab=yb}
C {lab_pin.sym} 320 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 330 0 1 {name=l32 lab=VSS}

T {forces OUT low while held} 640 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MNH l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l33 lab=HOLD}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=OUT}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -70 0 1 {name=l36 lab=VSS}
T {dummy, equal load on OUTB} 640 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MND l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 70 0 1 {name=l38 lab=OUTB}
C {lab_pin.sym} 620 100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l40 lab=VSS}
