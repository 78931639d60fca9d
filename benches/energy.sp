ANCTRI energy bench, continuous 3-level then 2-level pulsing
* ======================================================================
* energy.sp  net energy per cycle, 3-level against 2-level
* ======================================================================
* BURST = 0 pulses while START is high. The first stretch runs DWELL 1
* (4-2-4-2), the second DWELL 0 (2-level), and each is read over 4
* whole cycles from its middle.

.param vddd_on = 1
.param period  = 120n
.param t_on1   = {t_start}
.param t_off1  = {t_on1 + 7*period}
.param t_on2   = {t_off1 + 3*period}
.param t_off2  = {t_on2 + 7*period}

.include $ROOT/benches/include/rails.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/element.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/anctri_channel.spice

* ---------------------------------------------------------------- mode
* DWELL is sampled at START, so it changes while START is low.
Vstart start_src 0 PWL(0 0 {t_on1} 0 {t_on1+0.2n} {vdd} {t_off1} {vdd} {t_off1+0.2n} 0
+                      {t_on2} 0 {t_on2+0.2n} {vdd} {t_off2} {vdd} {t_off2+0.2n} 0)
Rstart start_src START 50
Vdw0   dw0_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd} {t_off1+period} {vdd}
+                      {t_off1+period+0.2n} 0)
Rdw0   dw0_src DWELL0 1k
Rdw1   DWELL1 0 1k
Rb0    BURST0 0 1k
Rb1    BURST1 0 1k
Rb2    BURST2 0 1k
Rb3    BURST3 0 1k

* ---------------------------------------------------------------- trim pins at mid code
Vtrim  trim_src 0 PWL(0 0 {t_ldo} 0 {t_ldo+t_lramp} {vdd})
Rtrim  trim_src trim_hi 1k

* ---------------------------------------------------------------- VMID sense
Vsense VMID VMID_PIN 0

Xchan PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ 0 0 0 trim_hi 0 0 0 trim_hi
+ OUT VDDH VMID_PIN VDDL 0 anctri_channel

.options method=gear
.save v(OUT) v(VMID) v(VDDH) v(VDDL) v(START) i(Vvddh) i(Vsense) i(Vvddl)
* time-step ceiling as in burst.sp (doc/failures.rst 5.16)
.tran 0.5n {t_off2 + 2*period} 0 0.25n

* ---------------------------------------------------------------- energy over 4 cycles
* The windows start two cycles after each START edge. Measures run in
* .control because a netlist .meas sets d_cosim up a second time.
* A supply's current reads negative while it delivers; Vsense reads the
* current into the VMID pin.
.control
run
let half = v(vddl)[length(v(vddl))-1]/2
meas tran t_on1 when v(start)=$&half rise=1
meas tran t_on2 when v(start)=$&half rise=2
let a3 = t_on1 + 2*120e-9
let b3 = a3 + 4*120e-9
let a2 = t_on2 + 2*120e-9
let b2 = a2 + 4*120e-9
let p_mid = v(vmid)*i(vsense)
meas tran q3_out integ i(vvddh)    from=$&a3 to=$&b3
meas tran e3_mid integ p_mid       from=$&a3 to=$&b3
meas tran q3_l   integ i(vvddl)    from=$&a3 to=$&b3
meas tran q2_out integ i(vvddh)    from=$&a2 to=$&b2
meas tran e2_mid integ p_mid       from=$&a2 to=$&b2
meas tran vh     find v(vddh) at=$&a3
meas tran vl     find v(vddl) at=$&a3

let cycles   = 4
let e3_h     = -vh*q3_out/cycles
let e2_h     = -vh*q2_out/cycles
let e3_pj    = (e3_h + e3_mid/cycles)*1e12
let e2_pj    = (e2_h + e2_mid/cycles)*1e12
let ratio    = e3_pj/e2_pj
let evddl_pj = -vl*q3_l/cycles*1e12
let power_uw = (e3_pj + evddl_pj)*1e-12/120e-9*1e6
print e3_pj e2_pj ratio evddl_pj power_uw
.endc
.end
