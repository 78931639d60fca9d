ANCTRI model bench, 8-cycle burst with both trim codes stepped per cycle
* ======================================================================
* model_steps.sp  step delays and shapes against trim code
* ======================================================================
* Same power-up and burst as burst.sp. The trim codes change between
* cycles (stepped_codes.spice), so one run gives each trimmed path's
* delay at eight codes and the two switch steps eight times.

.param burst   = 8
.param dwell   = 1
.param vddd_on = 1

* Interleaved, so that a drift along the burst does not read as a code
* step; each bank sees codes 0, 2, 4, 6, 8, 10, 12 and 15.
.param step_up0 = 4
.param step_up1 = 12
.param step_up2 = 0
.param step_up3 = 15
.param step_up4 = 8
.param step_up5 = 2
.param step_up6 = 10
.param step_up7 = 6
.param step_up8 = 8

.param step_dn0 = 8
.param step_dn1 = 4
.param step_dn2 = 12
.param step_dn3 = 0
.param step_dn4 = 15
.param step_dn5 = 8
.param step_dn6 = 2
.param step_dn7 = 10
.param step_dn8 = 6

.include $ROOT/benches/include/rails.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/element.spice
.include $ROOT/benches/include/start.spice
.include $ROOT/benches/include/stepped_codes.spice
.include $ROOT/benches/include/trim_route.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/anctri_channel.spice

Xchan PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VMID VDDL 0 anctri_channel

.options method=gear
.save v(OUT) v(VMID) v(VDDH) v(CLK) v(PU_CMD) v(SWN_CMD) v(SWP_CMD) v(PD_CMD_N)
* time-step ceiling as in burst.sp
.tran 0.5n {t_start + 1.15u} 0 0.25n

.control
run
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(OUT) v(VMID) v(VDDH)
wrdata commands.txt v(CLK) v(PU_CMD) v(SWN_CMD) v(SWP_CMD) v(PD_CMD_N)
rusage all
.endc
.end
