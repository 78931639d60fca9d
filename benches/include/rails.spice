* ======================================================================
* rails.spice  VDDH and VMID up, then a VDDL ramp
* ======================================================================
* Every supply starts at 0, so the operating point is trivial. VDDH and
* VMID ramp in 20 ns while VDDL and VDDD stay at 0, so the clamp holds.
* VMID's 10 nF then settles through its 20 ohm (200 ns), to under 2 mV
* by the middle cycles of the burst. VDDL then ramps, and the clamp's
* starved stages release up to 0.7 us after the ramp, so the first START
* comes at 1.15 us. The sequencer holds the pull-down on in reset without
* a clock, so the clock starts only at 1 us: its edges set most of the
* time points of a run. The including deck sets vddd_on (0 keeps VDDD
* at 0).

* ---------------------------------------------------------------- power-up sequence
.param t_hv    = 20n
.param t_ldo   = 20n
.param t_lramp = 0.2u
.param t_clk   = 1u
.param t_rst   = 1.1u
.param t_start = 1.15u

Vvddh  VDDH     0 PWL(0 0 {t_hv} {vddh})
Vvmid  vmid_src 0 PWL(0 0 {t_hv} {vddh/2})
Rvmid  vmid_src VMID 20
Cvmid  VMID 0 10n
Vvddl  VDDL     0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd})
Vvddd  VDDD     0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd*vddd_on})
