ANCTRI burst bench, 8 cycles of 4-2-4-2 at mid trim codes
* ======================================================================
* burst.sp  8-cycle burst after a VDDL ramp, mid codes
* ======================================================================
* VDDH is up and VDDL at 0 when the run starts. VDDL then ramps to its
* corner value, so the burst also shows that the clamp releases
* (power-up sequence in rails.spice).

.param code_up = 8
.param code_dn = 8
.param burst   = 8
.param dwell   = 1
.param vddd_on = 1

.include $ROOT/benches/include/rails.spice
.include $ROOT/benches/include/fixture.spice
.include $ROOT/benches/include/element.spice
.include $ROOT/benches/include/start.spice
.include $ROOT/benches/include/static_codes.spice
.include $ROOT/benches/include/trim_route.spice
.include $ROOT/benches/include/sequencer.spice
.include $ROOT/spice/anctri_channel.spice

Xchan PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VMID VDDL 0 anctri_channel

.options method=gear
.save v(OUT) v(VMID) v(VDDH) v(xchan.hold_n)
* A 0.25 ns ceiling on the time step: at the print step's 0.5 ns the
* drawn channel's runs stopped with 'timestep too small' at a turn-on
* edge at ff_hot and tt with VDDH 3.0 V (doc/failures.rst 5.16).
.tran 0.5n {t_start + 1.15u} 0 0.25n

.control
* terminal nets of every HV device
* signoff and the trim bench both write the deck as run.sp in the run
* folder, and the script reads the netlist that it includes. A netlist
* it cannot read leaves one empty word, and the run stops there.
* ngspice lowers the case of a set line, so the script's path is held
* by setcs, which keeps it, for a project whose path has capitals.
setcs stress_script = "$ROOT/scripts/stress_nets.py"
set stress_nets = ( `python3 $stress_script run.sp` )
if $#stress_nets < 2
  echo "Error: no HV device nets from scripts/stress_nets.py"
  quit 1
end
save $stress_nets
run
* A run that starts powered (benches/include/powered.spice) has no
* release to time.
let half = v(vddh)[length(v(vddh))-1]/2
let held = v(xchan.hold_n)[0]
if held < half
  meas tran t_release when v(xchan.hold_n)=$&half rise=1 > /dev/null
  let release_ns = t_release*1e9
  echo "release_ns = $&release_ns"
end
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(OUT) v(VMID) v(VDDH)
wrdata stress.txt $stress_nets
rusage all
.endc
.end
