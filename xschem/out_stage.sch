v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
out_stage.sch  3-level output stage into the element
======================================================================} -420 -560 0 0 0.3 0.3 {}
T {The switch halves are mirror images. SWN alone makes 0 to VMID and
SWP alone VDDH to VMID, both ending at an overdrive of VDDH/2 less a
body-raised threshold, so the width ratio matches their tails.
Widths set 10-90% near 2 to 3 ns at tt into 2.5 pF.} -420 -480 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=PU_G}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=SWN_G}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=SWP_G}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=PD_G}
C {iopin.sym} -300 -300 0 0 {name=p5 lab=OUT}
C {iopin.sym} -300 -260 0 0 {name=p6 lab=VMID}
C {iopin.sym} -300 -220 0 0 {name=p7 lab=VDDH}
C {iopin.sym} -300 -180 0 0 {name=p8 lab=VSS}

T {pull-up, 2 ns 10-90% at tt
6 um fingers} 40 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPU l=0.5u w=18u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=PU_G}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDDH}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=OUT}
T {pull-down, 1/3 of the pull-up width} 40 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MPD l=0.6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 lab=PD_G}
C {lab_pin.sym} 20 70 0 1 {name=l6 lab=OUT}
C {lab_pin.sym} 20 100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l8 lab=VSS}

T {switch N half, 0 to VMID} 340 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MSN l=0.6u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 100 0 0 {name=l9 lab=SWN_G}
C {lab_pin.sym} 320 70 0 1 {name=l10 lab=OUT}
C {lab_pin.sym} 320 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=l12 lab=VMID}
T {switch P half, VDDH to VMID, 4.3 x the N half:
its tail into VMID, slowed by body effect
at ss_cold, sets the width} 340 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MSP l=0.5u w=43.2u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l13 lab=SWP_G}
C {lab_pin.sym} 320 -330 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 320 -300 0 1 {name=l15 lab=VDDH}
C {lab_pin.sym} 320 -270 0 1 {name=l16 lab=VMID}
