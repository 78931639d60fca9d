v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
trim_delay.sch  turn-on delay cell with 4-bit trim
============================================================} -40 -460 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUTB}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=B0}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=B1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=B2}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=B3}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=VDDL}
C {iopin.sym} -400 -60 0 0 {name=p9 lab=VSS}
T {starved stage} -64 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 20 -290 0 1 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 -230 0 1 {name=l12 lab=T}
C {lab_pin.sym} 20 -260 0 1 {name=l13 lab=VDDL}
T {fast reset of T with the full bank on, so the falling edge of IN is not trimmed} 70 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -120 0 0 {name=M3 l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l14 lab=VDDL}
C {lab_pin.sym} 20 -150 0 1 {name=l15 lab=T}
C {lab_pin.sym} 20 -90 0 1 {name=l16 lab=P}
C {lab_pin.sym} 20 -120 0 1 {name=l17 lab=VSS}
T {starving device, long L sets the discharge current and so the step per unit} 70 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 20 -10 0 1 {name=l19 lab=P}
C {lab_pin.sym} 20 50 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 20 20 0 1 {name=l21 lab=VSS}
T {switch at the rail so that P never dumps charge onto T} 70 -25 0 0 0.2 0.2 {}
T {base load and trim bank} 896 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 960 -260 0 0 {name=CB1 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -290 0 1 {name=l22 lab=T}
C {lab_pin.sym} 960 -230 0 1 {name=l23 lab=VSS}
T {always-on base, unit copy} 1030 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 -120 0 0 {name=CB2 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -150 0 1 {name=l24 lab=T}
C {lab_pin.sym} 960 -90 0 1 {name=l25 lab=VSS}
T {always-on base, unit copy} 1030 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -260 0 0 {name=l201 lab=BN0}
C {lab_pin.sym} 1620 -290 0 1 {name=l202 lab=VDDL}
C {lab_pin.sym} 1620 -230 0 1 {name=l203 lab=G0}
C {lab_pin.sym} 1620 -260 0 1 {name=l204 lab=VDDL}
T {bottom-plate switch to VDDL, width in step with its 1 unit(s); an off unit's plate rests at VDDL, where its n-well junction holds it, so it never clamps T after an idle gap} 1670 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=MI0P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -600 0 0 {name=l205 lab=B0}
C {lab_pin.sym} 1620 -630 0 1 {name=l206 lab=VDDL}
C {lab_pin.sym} 1620 -570 0 1 {name=l207 lab=BN0}
C {lab_pin.sym} 1620 -600 0 1 {name=l208 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -480 0 0 {name=MI0N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -480 0 0 {name=l209 lab=B0}
C {lab_pin.sym} 1620 -510 0 1 {name=l210 lab=BN0}
C {lab_pin.sym} 1620 -450 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 1620 -480 0 1 {name=l212 lab=VSS}
T {bit inverter, smallest devices: it drives one switch gate and never toggles in a burst} 1670 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1632 -120 0 0 {name=C01 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1632 -150 0 1 {name=l30 lab=T}
C {lab_pin.sym} 1632 -90 0 1 {name=l31 lab=G0}
T {unit of bit 0, own instance for its own mismatch} 1702 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -260 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -260 0 0 {name=l213 lab=BN1}
C {lab_pin.sym} 2420 -290 0 1 {name=l214 lab=VDDL}
C {lab_pin.sym} 2420 -230 0 1 {name=l215 lab=G1}
C {lab_pin.sym} 2420 -260 0 1 {name=l216 lab=VDDL}
T {bottom-plate switch to VDDL, width in step with its 2 unit(s); an off unit's plate rests at VDDL, where its n-well junction holds it, so it never clamps T after an idle gap} 2470 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -600 0 0 {name=MI1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -600 0 0 {name=l217 lab=B1}
C {lab_pin.sym} 2420 -630 0 1 {name=l218 lab=VDDL}
C {lab_pin.sym} 2420 -570 0 1 {name=l219 lab=BN1}
C {lab_pin.sym} 2420 -600 0 1 {name=l220 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -480 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -480 0 0 {name=l221 lab=B1}
C {lab_pin.sym} 2420 -510 0 1 {name=l222 lab=BN1}
C {lab_pin.sym} 2420 -450 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 2420 -480 0 1 {name=l224 lab=VSS}
T {bit inverter, smallest devices: it drives one switch gate and never toggles in a burst} 2470 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2432 -120 0 0 {name=C11 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2432 -150 0 1 {name=l36 lab=T}
C {lab_pin.sym} 2432 -90 0 1 {name=l37 lab=G1}
T {unit of bit 1, own instance for its own mismatch} 2502 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2432 20 0 0 {name=C12 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2432 -10 0 1 {name=l38 lab=T}
C {lab_pin.sym} 2432 50 0 1 {name=l39 lab=G1}
T {unit of bit 1, own instance for its own mismatch} 2502 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -260 0 0 {name=MS2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -260 0 0 {name=l225 lab=BN2}
C {lab_pin.sym} 3220 -290 0 1 {name=l226 lab=VDDL}
C {lab_pin.sym} 3220 -230 0 1 {name=l227 lab=G2}
C {lab_pin.sym} 3220 -260 0 1 {name=l228 lab=VDDL}
T {bottom-plate switch to VDDL, width in step with its 4 unit(s); an off unit's plate rests at VDDL, where its n-well junction holds it, so it never clamps T after an idle gap} 3270 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -600 0 0 {name=MI2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -600 0 0 {name=l229 lab=B2}
C {lab_pin.sym} 3220 -630 0 1 {name=l230 lab=VDDL}
C {lab_pin.sym} 3220 -570 0 1 {name=l231 lab=BN2}
C {lab_pin.sym} 3220 -600 0 1 {name=l232 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -480 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -480 0 0 {name=l233 lab=B2}
C {lab_pin.sym} 3220 -510 0 1 {name=l234 lab=BN2}
C {lab_pin.sym} 3220 -450 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 3220 -480 0 1 {name=l236 lab=VSS}
T {bit inverter, smallest devices: it drives one switch gate and never toggles in a burst} 3270 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3232 -120 0 0 {name=C21 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3232 -150 0 1 {name=l44 lab=T}
C {lab_pin.sym} 3232 -90 0 1 {name=l45 lab=G2}
T {unit of bit 2, own instance for its own mismatch} 3302 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3232 20 0 0 {name=C22 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3232 -10 0 1 {name=l46 lab=T}
C {lab_pin.sym} 3232 50 0 1 {name=l47 lab=G2}
T {unit of bit 2, own instance for its own mismatch} 3302 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3232 160 0 0 {name=C23 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3232 130 0 1 {name=l48 lab=T}
C {lab_pin.sym} 3232 190 0 1 {name=l49 lab=G2}
T {unit of bit 2, own instance for its own mismatch} 3302 115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3232 300 0 0 {name=C24 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3232 270 0 1 {name=l50 lab=T}
C {lab_pin.sym} 3232 330 0 1 {name=l51 lab=G2}
T {unit of bit 2, own instance for its own mismatch} 3302 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -260 0 0 {name=MS3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -260 0 0 {name=l237 lab=BN3}
C {lab_pin.sym} 4020 -290 0 1 {name=l238 lab=VDDL}
C {lab_pin.sym} 4020 -230 0 1 {name=l239 lab=G3}
C {lab_pin.sym} 4020 -260 0 1 {name=l240 lab=VDDL}
T {bottom-plate switch to VDDL, width in step with its 8 unit(s); an off unit's plate rests at VDDL, where its n-well junction holds it, so it never clamps T after an idle gap} 4070 -305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -600 0 0 {name=MI3P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 -600 0 0 {name=l241 lab=B3}
C {lab_pin.sym} 4020 -630 0 1 {name=l242 lab=VDDL}
C {lab_pin.sym} 4020 -570 0 1 {name=l243 lab=BN3}
C {lab_pin.sym} 4020 -600 0 1 {name=l244 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -480 0 0 {name=MI3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 -480 0 0 {name=l245 lab=B3}
C {lab_pin.sym} 4020 -510 0 1 {name=l246 lab=BN3}
C {lab_pin.sym} 4020 -450 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 4020 -480 0 1 {name=l248 lab=VSS}
T {bit inverter, smallest devices: it drives one switch gate and never toggles in a burst} 4070 -645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 -120 0 0 {name=C31 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 -150 0 1 {name=l56 lab=T}
C {lab_pin.sym} 4032 -90 0 1 {name=l57 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 20 0 0 {name=C32 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 -10 0 1 {name=l58 lab=T}
C {lab_pin.sym} 4032 50 0 1 {name=l59 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 160 0 0 {name=C33 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 130 0 1 {name=l60 lab=T}
C {lab_pin.sym} 4032 190 0 1 {name=l61 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 115 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 300 0 0 {name=C34 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 270 0 1 {name=l62 lab=T}
C {lab_pin.sym} 4032 330 0 1 {name=l63 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 440 0 0 {name=C35 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 410 0 1 {name=l64 lab=T}
C {lab_pin.sym} 4032 470 0 1 {name=l65 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 580 0 0 {name=C36 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 550 0 1 {name=l66 lab=T}
C {lab_pin.sym} 4032 610 0 1 {name=l67 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 720 0 0 {name=C37 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 690 0 1 {name=l68 lab=T}
C {lab_pin.sym} 4032 750 0 1 {name=l69 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 675 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4032 860 0 0 {name=C38 model=cap_cmim w=1.5e-6 l=1.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4032 830 0 1 {name=l70 lab=T}
C {lab_pin.sym} 4032 890 0 1 {name=l71 lab=G3}
T {unit of bit 3, own instance for its own mismatch} 4102 815 0 0 0.2 0.2 {}
T {restoring stage} -64 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l72 lab=T}
C {lab_pin.sym} 20 310 0 1 {name=l73 lab=X}
C {lab_pin.sym} 20 370 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 20 340 0 1 {name=l75 lab=VSS}
T {small restoring inverter, light load on X so the keeper closes early} 70 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 480 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 480 0 0 {name=l76 lab=T}
C {lab_pin.sym} 20 510 0 1 {name=l77 lab=X}
C {lab_pin.sym} 20 450 0 1 {name=l78 lab=VDDL}
C {lab_pin.sym} 20 480 0 1 {name=l79 lab=VDDL}
T {twice the NMOS width} 70 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=M6 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 620 0 0 {name=l80 lab=X}
C {lab_pin.sym} 20 590 0 1 {name=l81 lab=T}
C {lab_pin.sym} 20 650 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l83 lab=VSS}
T {keeper finishes the slow fall of T, small enough for M1 to overpower} 70 575 0 0 0.2 0.2 {}
T {output inverters} 896 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 340 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 340 0 0 {name=l84 lab=X}
C {lab_pin.sym} 980 310 0 1 {name=l85 lab=OUTB}
C {lab_pin.sym} 980 370 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 980 340 0 1 {name=l87 lab=VSS}
T {drives an HV input gate in under 0.15 ns} 1030 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 480 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 480 0 0 {name=l88 lab=X}
C {lab_pin.sym} 980 510 0 1 {name=l89 lab=OUTB}
C {lab_pin.sym} 980 450 0 1 {name=l90 lab=VDDL}
C {lab_pin.sym} 980 480 0 1 {name=l91 lab=VDDL}
T {twice the NMOS width} 1030 435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 620 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 620 0 0 {name=l92 lab=OUTB}
C {lab_pin.sym} 980 590 0 1 {name=l93 lab=OUT}
C {lab_pin.sym} 980 650 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 980 620 0 1 {name=l95 lab=VSS}
T {OUT follows OUTB by one inverter} 1030 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 760 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 760 0 0 {name=l96 lab=OUTB}
C {lab_pin.sym} 980 790 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 980 730 0 1 {name=l98 lab=VDDL}
C {lab_pin.sym} 980 760 0 1 {name=l99 lab=VDDL}
T {twice the NMOS width} 1030 715 0 0 0.2 0.2 {}
