ANCTRI idle bench, channel released with the pull-down commanded
* ======================================================================
* idle.sp  supply current of the released, idle channel
* ======================================================================
* Every command pin sits at 0, as from an unpowered sequencer, so the
* pull-down is on once the clamp has released. The supplies ramp as in
* the other benches and the current is read after the release.

Vvddh  VDDH     0 PWL(0 0 20n {vddh})
Vvmid  vmid_src 0 PWL(0 0 20n {vddh/2})
Rvmid  vmid_src VMID 20
Cvmid  VMID 0 10n
Vsense VMID VMID_PIN 0
Vvddl  VDDL     0 PWL(0 0 20n 0 220n {vdd})

.include $ROOT/benches/include/element.spice
.include $ROOT/spice/anctri_channel.spice

Xchan 0 0 0 0 0 0 0 0 0 0 0 0 OUT VDDH VMID_PIN VDDL 0 anctri_channel

.options method=gear
.save v(OUT) v(VDDH) v(xchan.hold_n) i(Vvddh) i(Vsense) i(Vvddl)
.tran 1n 2.5u

.control
run
let half = v(vddh)[length(v(vddh))-1]/2
let t_release = -1
meas tran t_release when v(xchan.hold_n)=$&half rise=1 > /dev/null
if t_release <= 0 | t_release > 1.5u
  echo "error: the clamp did not release by 1.5 us"
  quit 1
end
let supply = -(i(vvddh) + i(vvddl)) + i(vsense)
meas tran current avg supply from=2u to=2.5u
meas tran out_max max v(out) from=2u to=2.5u
let idle_ua = current*1e6
let release_ns = t_release*1e9
echo "idle_ua = $&idle_ua"
echo "release_ns = $&release_ns"
echo "out_max_v = $&out_max"
.endc
.end
