ANCTRI power-on bench, VDDL ramps after VDDH
* ======================================================================
* por.sp  output and supply current while VDDL ramps up
* ======================================================================
* VDDH and VMID settle first. VDDL then ramps from 0 over 100 us four
* times: VDDD following with trim codes 0 and 15, and VDDD held at 0
* with codes 0 and 15. RST_N stays low throughout. The trim pins come
* from the VDDL domain, so at code 15 they follow VDDL up.

.param s0      = 2u
.param seg     = 120u
.param ramp    = 100u

.include $ROOT/benches/include/element.spice
.include $ROOT/benches/include/trim_route.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/anctri_channel.spice

* ---------------------------------------------------------------- rails
Vvddh  VDDH 0     PWL(0 0 0.1u 0 0.3u {vddh})
Vvmid  vmid_src 0 PWL(0 0 0.1u 0 0.3u {vddh/2})
Rvmid  vmid_src VMID 20
Cvmid  VMID 0 10n
Vsense VMID VMID_PIN 0
Vvddl  VDDL 0 PWL(0 0
+ {s0+0*seg} 0 {s0+0*seg+ramp} {vdd} {s0+0*seg+ramp+5u} {vdd} {s0+0*seg+ramp+10u} 0
+ {s0+1*seg} 0 {s0+1*seg+ramp} {vdd} {s0+1*seg+ramp+5u} {vdd} {s0+1*seg+ramp+10u} 0
+ {s0+2*seg} 0 {s0+2*seg+ramp} {vdd} {s0+2*seg+ramp+5u} {vdd} {s0+2*seg+ramp+10u} 0
+ {s0+3*seg} 0 {s0+3*seg+ramp} {vdd} {s0+3*seg+ramp+5u} {vdd} {s0+3*seg+ramp+10u} 0)
Vvddd  VDDD 0 PWL(0 0
+ {s0+0*seg} 0 {s0+0*seg+ramp} {vdd} {s0+0*seg+ramp+5u} {vdd} {s0+0*seg+ramp+10u} 0
+ {s0+1*seg} 0 {s0+1*seg+ramp} {vdd} {s0+1*seg+ramp+5u} {vdd} {s0+1*seg+ramp+10u} 0)

* ---------------------------------------------------------------- codes 0 and 15
Vtrim  trim_src 0 PWL(0 0
+ {s0+1*seg} 0 {s0+1*seg+ramp} {vdd} {s0+1*seg+ramp+5u} {vdd} {s0+1*seg+ramp+10u} 0
+ {s0+3*seg} 0 {s0+3*seg+ramp} {vdd} {s0+3*seg+ramp+5u} {vdd} {s0+3*seg+ramp+10u} 0)
Ru0 trim_src TRIM_UP0 1k
Ru1 trim_src TRIM_UP1 1k
Ru2 trim_src TRIM_UP2 1k
Ru3 trim_src TRIM_UP3 1k
Rn0 trim_src TRIM_DN0 1k
Rn1 trim_src TRIM_DN1 1k
Rn2 trim_src TRIM_DN2 1k
Rn3 trim_src TRIM_DN3 1k

* ---------------------------------------------------------------- sequencer inputs, idle
* The sequencer stays in reset throughout. Its pull-down command must not
* depend on a clock, so the clock stays stopped until VDDD is up in the
* first segment and then gives ten cycles.
Vclk   clk_src 0 PULSE(0 {vdd} {s0+ramp+1u} 100p 100p 4.9n 10n 10)
Rclk   clk_src CLK 50
Cclk   CLK 0 5f
Rrst   RST_N 0 1k
Ren    EN 0 1k
Rstart START 0 1k
Rb0    BURST0 0 1k
Rb1    BURST1 0 1k
Rb2    BURST2 0 1k
Rb3    BURST3 0 1k
Rd0    DWELL0 0 1k
Rd1    DWELL1 0 1k

Xchan PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VMID_PIN VDDL 0 anctri_channel

* The long steps of this run need the tighter tolerance and a 200 ns
* ceiling on the time step: with the default tolerance ss_cold stopped
* with 'timestep too small' as the clamp released, and without the
* ceiling it stopped so at 228 us, on the falling VDDL of the third
* segment, on the drawn channel. With the ceiling all four corners run.
.options method=gear reltol=1e-4
.save v(OUT) i(Vvddh) i(Vsense) i(Vvddl)
.tran 100n {s0+4*seg} 0 200n

* ---------------------------------------------------------------- figures
* Through-current is the sum of the three supply currents, each taken
* as a magnitude, averaged over 1 us windows stepped by 0.5 us across
* every VDDL ramp.
.control
run
let itot = abs(i(vvddh)) + abs(i(vsense)) + abs(i(vvddl))
let out_max_v = 0
let through = 0
let n = 0
while n < 4
  let ts = 2e-6 + n*120e-6
  let te = ts + 100e-6
  meas tran vmax max v(out) from=$&ts to=$&te > /dev/null
  if vmax > out_max_v
    let out_max_v = vmax
  end
  let tw = ts
  while tw < te - 0.99e-6
    let tw2 = tw + 1e-6
    meas tran qw integ itot from=$&tw to=$&tw2 > /dev/null
    if qw/1e-6 > through
      let through = qw/1e-6
    end
    let tw = tw + 0.5e-6
  end
  let n = n + 1
end
let through_ua = through*1e6
print out_max_v through_ua
.endc
.end
