* ======================================================================
* static_codes.spice  one START edge and static trim codes
* ======================================================================
* The including deck sets burst, dwell, code_up, code_dn and t_start.

* ---------------------------------------------------------------- start
Vstart start_src 0 PWL(0 0 {t_start} 0 {t_start+0.2n} {vdd*vddd_on})
Rstart start_src START 50

* ---------------------------------------------------------------- burst and dwell codes
Vb0 b0_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,0)})
Vb1 b1_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,1)})
Vb2 b2_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,2)})
Vb3 b3_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,3)})
Vd0 d0_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(dwell,0)})
Vd1 d1_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(dwell,1)})
Rb0 b0_src BURST0 1k
Rb1 b1_src BURST1 1k
Rb2 b2_src BURST2 1k
Rb3 b3_src BURST3 1k
Rd0 d0_src DWELL0 1k
Rd1 d1_src DWELL1 1k

* ---------------------------------------------------------------- trim pins
* Static pins, driven from the VDDL domain, so they follow its ramp.
Vu0 u0_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_up,0)})
Vu1 u1_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_up,1)})
Vu2 u2_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_up,2)})
Vu3 u3_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_up,3)})
Vn0 n0_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_dn,0)})
Vn1 n1_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_dn,1)})
Vn2 n2_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_dn,2)})
Vn3 n3_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*bit(code_dn,3)})
Ru0 u0_src TRIM_UP0 1k
Ru1 u1_src TRIM_UP1 1k
Ru2 u2_src TRIM_UP2 1k
Ru3 u3_src TRIM_UP3 1k
Rn0 n0_src TRIM_DN0 1k
Rn1 n1_src TRIM_DN1 1k
Rn2 n2_src TRIM_DN2 1k
Rn3 n3_src TRIM_DN3 1k
