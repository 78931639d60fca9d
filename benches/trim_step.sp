ANCTRI trim step bench, both banks over all 16 codes
* ======================================================================
* trim_step.sp  50% crossing of each trimmed step against its code
* ======================================================================
* Sixteen 2-cycle bursts of 4-2-4-2, one per code. Both banks step
* together: TRIM_UP moves the VMID to VDDH step and TRIM_DN the VMID to
* 0 step, which the two banks do not share. The trim pins count up
* like a binary counter, each bit a pulse source, and change while
* the output idles at 0.

.param vddd_on = 1
.param t_first = {t_start}
.param slot    = 400n

.include $ROOT/benches/include/rails.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/element.spice
.include $ROOT/benches/include/trim_route.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/anctri_channel.spice

* ---------------------------------------------------------------- burst of 2, DWELL 1
Vstart start_src 0 PULSE(0 {vdd} {t_first} 0.2n 0.2n 100n {slot})
Rstart start_src START 50
Vone   one_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd})
Rb1    one_src BURST1 1k
Rd0    one_src DWELL0 1k
Rb0    BURST0 0 1k
Rb2    BURST2 0 1k
Rb3    BURST3 0 1k
Rd1    DWELL1 0 1k

* ---------------------------------------------------------------- code counter
Vc0 c0_src 0 PULSE(0 {vdd} {t_first-50n+1*slot} 0.2n 0.2n {1*slot} {2*slot})
Vc1 c1_src 0 PULSE(0 {vdd} {t_first-50n+2*slot} 0.2n 0.2n {2*slot} {4*slot})
Vc2 c2_src 0 PULSE(0 {vdd} {t_first-50n+4*slot} 0.2n 0.2n {4*slot} {8*slot})
Vc3 c3_src 0 PULSE(0 {vdd} {t_first-50n+8*slot} 0.2n 0.2n {8*slot} {16*slot})
Ru0 c0_src TRIM_UP0 1k
Ru1 c1_src TRIM_UP1 1k
Ru2 c2_src TRIM_UP2 1k
Ru3 c3_src TRIM_UP3 1k
Rn0 c0_src TRIM_DN0 1k
Rn1 c1_src TRIM_DN1 1k
Rn2 c2_src TRIM_DN2 1k
Rn3 c3_src TRIM_DN3 1k

Xchan PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VMID VDDL 0 anctri_channel

.options method=gear
.save v(OUT) v(VDDH) v(VDDD) v(START)
.tran 0.5n 7.6u

* ---------------------------------------------------------------- steps
* Cycle 2 of each burst: the second rise through 3/4 VDDH is its
* VMID to VDDH step, the second fall through 1/4 VDDH its VMID to 0.
.control
run
let vh    = v(vddh)[length(v(vddh))-1]
let half  = v(vddd)[length(v(vddd))-1]/2
let hi    = 0.75*vh
let lo    = 0.25*vh
let k     = 0
let maxup = 0
let maxdn = 0
let minup = 1e3
let mindn = 1e3
while k < 16
  let edge = k + 1
  unlet tk
  meas tran tk when v(start)=$&half rise=$&edge > /dev/null
  unlet tu
  unlet td
  meas tran tu when v(out)=$&hi rise=2 td=$&tk > /dev/null
  meas tran td when v(out)=$&lo fall=2 td=$&tk > /dev/null
  let du = (tu - tk)*1e9
  let dd = (td - tk)*1e9
  echo "up_delay_$&k = $&du"
  echo "dn_delay_$&k = $&dd"
  if k > 0
    let su = du - prevu
    let sd = dd - prevd
    echo "up_step_$&k = $&su"
    echo "dn_step_$&k = $&sd"
    if abs(su) > maxup
      let maxup = abs(su)
    end
    if abs(sd) > maxdn
      let maxdn = abs(sd)
    end
    if su < minup
      let minup = su
    end
    if sd < mindn
      let mindn = sd
    end
  end
  if k = 0
    let up0 = du
    let dn0 = dd
  end
  if k = 8
    let up8 = du
    let dn8 = dd
  end
  if k = 15
    let up15 = du
    let dn15 = dd
  end
  let prevu = du
  let prevd = dd
  let k = k + 1
end
let range_up_ns = min(abs(up8 - up0), abs(up15 - up8))
let range_dn_ns = min(abs(dn8 - dn0), abs(dn15 - dn8))
let step_up_ns  = maxup
let step_dn_ns  = maxdn
let step_up_min_ns = minup
let step_dn_min_ns = mindn
print step_up_ns step_dn_ns range_up_ns range_dn_ns step_up_min_ns step_dn_min_ns
.endc
.end
