trim delay cell, first turn-on edge after a long idle
* ======================================================================
* trim_delay_idle.sp  first edge after 10 us of idle, mid code
* ======================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.csparam vdd={vdd}

* ----------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------
VL    VDDL_S  0      {vdd}
RL    VDDL_S  VDDL   10
VD    VDDD    0      {vddd}
VH    VDDH_S  0      {vddh}
RH    VDDH_S  VDDH   10

* ----------------------------------------------------------------------
* input: idle low for 10 us, then 8 commands of 40 ns every 120 ns
* ----------------------------------------------------------------------
.param t_idle = 10u
VP    SRC     0      PULSE(0 {vdd} {t_idle} 100p 100p 39.9n 120n 8)
RP    SRC     BUF_A  100
XBUF  IN      BUF_A  VDDD  0  sg13g2_buf_2

* mid code 8
VB3   B3      0      {vdd}

XDUT  IN OUT OUTB 0 0 0 B3 VDDL 0  trim_delay

* ----------------------------------------------------------------------
* next stage: the level shifter, released, and its input wires
* ----------------------------------------------------------------------
VM    VMID    0      {vddh/2}
XLS   OUT OUTB LS_H LS_HB 0 VDDH VMID VDDH 0  ls_dyn
XWP   OUT   0  cparasitic C=3f
XWN   OUTB  0  cparasitic C=3f

.option method=gear reltol=1e-4

.control
save v(in) v(out)
tran 20p 10.98u 9.9u
let half = vdd/2
let delay = vector(8)
let k = 0
while k < 8
  let number = k + 1
  let found = -1
  meas tran found trig v(in) val=$&half rise=$&number targ v(out) val=$&half rise=$&number > /dev/null
  if found <= 0
    echo "error: turn-on edge $&number not found"
    quit 1
  end
  let delay[k] = found
  let k = k + 1
end
let middle = (delay[2] + delay[3] + delay[4] + delay[5])/4
let first_ns = delay[0]*1e9
let middle_ns = middle*1e9
let first_late_ns = (delay[0] - middle)*1e9
let second_late_ns = (delay[1] - middle)*1e9
echo "first_ns = $&first_ns"
echo "middle_ns = $&middle_ns"
echo "first_late_ns = $&first_late_ns"
echo "second_late_ns = $&second_late_ns"
quit 0
.endc
.end
