ANCTRI power-down bench, VDDH falls while VMID sits on its 10 nF
* ======================================================================
* power_down.sp  switch PMOS junction bias at power-down
* ======================================================================
* The channel powers up as in the other benches and idles with the
* pull-down on. At 1.5 us the board's VMID supply lets go, so VMID
* stays on its 10 nF, and VDDH falls to 0 in 1 us; VDDL stays up.

.param t_down = 1.5u
.param t_fall = 1u

Vvddh  VDDH     0 PWL(0 0 20n {vddh} {t_down} {vddh} {t_down+t_fall} 0)
Vvmid  vmid_src 0 PWL(0 0 20n {vddh/2})
Svmid  vmid_src vmid_r board 0 board_switch
Vboard board    0 PWL(0 1 {t_down} 1 {t_down+1n} 0)
.model board_switch sw(vt=0.5 ron=1m roff=1e12)
Rvmid  vmid_r   VMID 20
Cvmid  VMID     0 10n
Vsense VMID     VMID_PIN 0
Vvddl  VDDL     0 PWL(0 0 20n 0 220n {vdd})

.include $ROOT/benches/include/element.spice
.include $ROOT/spice/anctri_channel.spice

Xchan 0 0 0 0 0 0 0 0 0 0 0 0 OUT VDDH VMID_PIN VDDL 0 anctri_channel

.options method=gear
.save v(OUT) v(VDDH) v(VMID) i(Vsense)
.tran 1n 3.5u

.control
run
let bias_mid = v(vmid) - v(vddh)
let bias_out = v(out) - v(vddh)
meas tran mid_bias_max max bias_mid from=1.5u to=3.5u
meas tran out_bias_max max bias_out from=1.5u to=3.5u
meas tran pin_current_max max i(vsense) from=1.5u to=3.5u
meas tran vmid_end find v(vmid) at=3.5u
let forward_bias_max_v = max(mid_bias_max, out_bias_max)
let vmid_current_max_ma = pin_current_max*1e3
echo "forward_bias_max_v = $&forward_bias_max_v"
echo "vmid_current_max_ma = $&vmid_current_max_ma"
echo "vmid_end_v = $&vmid_end"
set wr_singlescale
set wr_vecnames
wrdata power_down.txt v(OUT) v(VDDH) v(VMID) i(Vsense)
.endc
.end
