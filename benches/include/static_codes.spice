* ======================================================================
* static_codes.spice  static trim codes
* ======================================================================
* The including deck sets code_up and code_dn.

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
