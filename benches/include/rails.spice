* ======================================================================
* rails.spice  VDDH and VMID up, then a VDDL ramp
* ======================================================================
* VDDH and VMID stand at their values at the operating point, with
* VDDL and VDDD at 0, so the clamp holds. The including deck sets
* t_ldo (VDDL ramp start), t_lramp and vddd_on (0 keeps VDDD at 0).

Vvddh  VDDH     0 {vddh}
Vvmid  vmid_src 0 {vddh/2}
Rvmid  vmid_src VMID 20
Cvmid  VMID 0 10n
Vvddl  VDDL     0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd})
Vvddd  VDDD     0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*vddd_on})
