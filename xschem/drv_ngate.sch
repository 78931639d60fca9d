v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {======================================================================
drv_ngate.sch  gate driver of the pull-down and SWN NMOS
======================================================================} -420 -560 0 0 0.3 0.3 {}
T {IN falling turns the NMOS on. FOFF high forces the gate low,
FON_N low forces it high, so one cell serves SWN (held off)
and the pull-down (held on). Three stages into 40 to 60 fF with
the flag wiring; the last one is kept small to save VDDH energy.
The NMOS turns on, held or not, only while every OTHER flag is low.
The gate net itself is the device's active flag for the other drivers.} -420 -460 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -300 -300 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=FOFF}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=FON_N}
C {iopin.sym} -300 -260 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -300 -220 0 0 {name=p6 lab=VSS}

T {OAI21, (IN | FOFF) & FON_N, under the flag stack,
series PMOS small to keep the shifter node light} 40 -340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=FOFF}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=p0}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=VDDH}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=p1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 20 -130 0 1 {name=l6 lab=p1}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 20 -70 0 1 {name=l8 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MP3 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=FON_N}
C {lab_pin.sym} 220 -130 0 1 {name=l10 lab=p0}
C {lab_pin.sym} 220 -100 0 1 {name=l11 lab=VDDH}
C {lab_pin.sym} 220 -70 0 1 {name=l12 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN1 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l13 lab=IN}
C {lab_pin.sym} 20 70 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 20 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MN2 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l17 lab=FOFF}
C {lab_pin.sym} 220 70 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 220 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l20 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN3 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=FON_N}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=n2}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=VSS}

T {taper x2} 440 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 420 -130 0 1 {name=l26 lab=VDDH}
C {lab_pin.sym} 420 -100 0 1 {name=l27 lab=VDDH}
C {lab_pin.sym} 420 -70 0 1 {name=l28 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN4 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 420 70 0 1 {name=l30 lab=n3}
C {lab_pin.sym} 420 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l32 lab=VSS}

T {output, pull-up turns on fast} 640 -140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP5 l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l33 lab=n3}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=VDDH}
C {lab_pin.sym} 620 -100 0 1 {name=l35 lab=VDDH}
C {lab_pin.sym} 620 -70 0 1 {name=l36 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN5 l=0.6u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l37 lab=n3}
C {lab_pin.sym} 620 70 0 1 {name=l38 lab=OUT}
C {lab_pin.sym} 620 100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l40 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p8 lab=OTHER0}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=OTHER1}
C {ipin.sym} -400 -100 0 0 {name=p10 lab=OTHER2}
T {interlock} 800 -560 0 0 0.3 0.3 {}
T {OTHER flags head the n1 stack and pull n1 down, complementary, so no inner node toggles} 800 -520 0 0 0.15 0.15 {}
T {drives two interlock NOR inputs} 1140 95 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MPL2 l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l41 lab=OTHER2}
C {lab_pin.sym} 820 -430 0 1 {name=l42 lab=VDDH}
C {lab_pin.sym} 820 -400 0 1 {name=l43 lab=VDDH}
C {lab_pin.sym} 820 -370 0 1 {name=l44 lab=c2}
T {stack head, flags ahead of IN, 1.6 um for the n1 rise} 840 -445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=MPL1 l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -400 0 0 {name=l45 lab=OTHER1}
C {lab_pin.sym} 1020 -430 0 1 {name=l46 lab=c2}
C {lab_pin.sym} 1020 -400 0 1 {name=l47 lab=VDDH}
C {lab_pin.sym} 1020 -370 0 1 {name=l48 lab=c1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=MPL0 l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l49 lab=OTHER0}
C {lab_pin.sym} 1220 -430 0 1 {name=l50 lab=c1}
C {lab_pin.sym} 1220 -400 0 1 {name=l51 lab=VDDH}
C {lab_pin.sym} 1220 -370 0 1 {name=l52 lab=p0}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MNL0 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l53 lab=OTHER0}
C {lab_pin.sym} 820 -230 0 1 {name=l54 lab=n1}
C {lab_pin.sym} 820 -200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l56 lab=VSS}
T {holds n1 low while a flag is high} 840 -245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MNL1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l57 lab=OTHER1}
C {lab_pin.sym} 1020 -230 0 1 {name=l58 lab=n1}
C {lab_pin.sym} 1020 -200 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1020 -170 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MNL2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l61 lab=OTHER2}
C {lab_pin.sym} 1220 -230 0 1 {name=l62 lab=n1}
C {lab_pin.sym} 1220 -200 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1220 -170 0 1 {name=l64 lab=VSS}
