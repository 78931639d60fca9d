v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
por_clamp.sch  VDDL power-on hold, VDDH supplied
============================================================} -40 -680 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VDDL}
C {opin.sym} -400 -270 0 0 {name=p2 lab=HOLD}
C {opin.sym} -400 -240 0 0 {name=p3 lab=HOLD_N}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
T {detector} -64 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MD l=9.5u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=D}
C {lab_pin.sym} 20 -90 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 -120 0 1 {name=l9 lab=VSS}
T {long L sets the release between the 1.08 V minimum of VDDL and the level shifters' lowest working VDDL at ss_cold, 14 um2 of gate for a release sigma under 3 mV} 70 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1A l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 20 -430 0 1 {name=l11 lab=VDDH}
C {lab_pin.sym} 20 -370 0 1 {name=l12 lab=N1}
C {lab_pin.sym} 20 -400 0 1 {name=l13 lab=VDDH}
T {load at full VSG like a level-shifter PMOS, 40 of its 60 um} 70 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MP1B l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 20 -290 0 1 {name=l15 lab=N1}
C {lab_pin.sym} 20 -230 0 1 {name=l16 lab=D}
C {lab_pin.sym} 20 -260 0 1 {name=l17 lab=VDDH}
T {last 20 um of the load, bypassed while held} 70 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -260 0 0 {name=MPH l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -260 0 0 {name=l18 lab=X}
C {lab_pin.sym} 820 -290 0 1 {name=l19 lab=N1}
C {lab_pin.sym} 820 -230 0 1 {name=l20 lab=D}
C {lab_pin.sym} 820 -260 0 1 {name=l21 lab=VDDH}
T {hysteresis, 1.5x load current while X is low} 870 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -100 0 0 {name=CD model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l22 lab=VDDH}
C {lab_pin.sym} 800 -70 0 1 {name=l23 lab=D}
T {keeps D at VDDH while VDDH ramps, against the gate load of MP1A and MP1B} 870 -145 0 0 0.2 0.2 {}
T {starving devices} 1536 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -260 0 0 {name=MPS2 l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -260 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1620 -290 0 1 {name=l25 lab=VDDH}
C {lab_pin.sym} 1620 -230 0 1 {name=l26 lab=VS2}
C {lab_pin.sym} 1620 -260 0 1 {name=l27 lab=VDDH}
T {caps the crowbar of the first inverter near 2 uA} 1670 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MNS3 l=40u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l28 lab=VDDH}
C {lab_pin.sym} 1620 -130 0 1 {name=l29 lab=VG3}
C {lab_pin.sym} 1620 -70 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1620 -100 0 1 {name=l31 lab=VSS}
T {same limit for the second inverter} 1670 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -260 0 0 {name=MPS4 l=15u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -260 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 2420 -290 0 1 {name=l33 lab=VDDH}
C {lab_pin.sym} 2420 -230 0 1 {name=l34 lab=VS4}
C {lab_pin.sym} 2420 -260 0 1 {name=l35 lab=VDDH}
T {same limit for the third inverter} 2470 -305 0 0 0.2 0.2 {}
T {Each inverter has its own starving device on the side opposite its power-up level. A shared one let a crowbar in one stage pull the high level of the next off its rail.} 1536 -20 0 0 0.3 0.3 {}
T {inverters} -64 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 240 0 0 {name=l36 lab=D}
C {lab_pin.sym} 20 210 0 1 {name=l37 lab=VS2}
C {lab_pin.sym} 20 270 0 1 {name=l38 lab=X}
C {lab_pin.sym} 20 240 0 1 {name=l39 lab=VDDH}
T {rated L, MPS2 sets the current} 70 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 380 0 0 {name=MN2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l40 lab=D}
C {lab_pin.sym} 20 350 0 1 {name=l41 lab=X}
C {lab_pin.sym} 20 410 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 20 380 0 1 {name=l43 lab=VSS}
T {rated L} 70 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 540 0 0 {name=CX model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 510 0 1 {name=l44 lab=X}
C {lab_pin.sym} 0 570 0 1 {name=l45 lab=VSS}
T {keeps X low while VDDH ramps} 70 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 240 0 0 {name=MP4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l46 lab=X}
C {lab_pin.sym} 820 210 0 1 {name=l47 lab=VDDH}
C {lab_pin.sym} 820 270 0 1 {name=l48 lab=HOLD}
C {lab_pin.sym} 820 240 0 1 {name=l49 lab=VDDH}
T {drives eight gates and 20 fF of wire} 870 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 380 0 0 {name=MN3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 380 0 0 {name=l50 lab=X}
C {lab_pin.sym} 820 350 0 1 {name=l51 lab=HOLD}
C {lab_pin.sym} 820 410 0 1 {name=l52 lab=VG3}
C {lab_pin.sym} 820 380 0 1 {name=l53 lab=VSS}
T {half the PMOS width} 870 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 240 0 0 {name=MP5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 240 0 0 {name=l54 lab=HOLD}
C {lab_pin.sym} 1620 210 0 1 {name=l55 lab=VS4}
C {lab_pin.sym} 1620 270 0 1 {name=l56 lab=HOLD_N}
C {lab_pin.sym} 1620 240 0 1 {name=l57 lab=VDDH}
T {same load as HOLD} 1670 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 380 0 0 {name=MN4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 380 0 0 {name=l58 lab=HOLD}
C {lab_pin.sym} 1620 350 0 1 {name=l59 lab=HOLD_N}
C {lab_pin.sym} 1620 410 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 1620 380 0 1 {name=l61 lab=VSS}
T {half the PMOS width} 1670 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 540 0 0 {name=CH model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 510 0 1 {name=l62 lab=VDDH}
C {lab_pin.sym} 800 570 0 1 {name=l63 lab=HOLD}
T {pulls HOLD up with VDDH while every device is below threshold} 870 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 540 0 0 {name=CHN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 510 0 1 {name=l64 lab=HOLD_N}
C {lab_pin.sym} 1600 570 0 1 {name=l65 lab=VSS}
T {holds HOLD_N down against the gate coupling of its loads} 1670 495 0 0 0.2 0.2 {}
