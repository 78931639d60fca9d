gate drivers into the output stage, two 3-level cycles into the element
* ======================================================================
* out_stage_step.sp  driver and output-stage steps, 4-2-4-2
* ======================================================================
* The four drivers take their inputs from VDDH-level sources with level-
* shifter-like edges and their interlock flags as in the channel, and
* drive the output stage into the element. Two cycles of the 4-2-4-2
* pattern follow a settling cycle; the second is measured.

.param t0 = 200n
.param ph = 10n
.param tr = 0.3n

* ----------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------
Vvddh  VDDH     0 {vddh}
Vvmid  vmid_src 0 {vddh/2}
Rvmid  vmid_src VMID 20
Cvmid  VMID 0 10n
Cwire  OUT 0 0.5p
Celem  OUT 0 2p

* ----------------------------------------------------------------------
* driver inputs, low turns a device on; 12 phases a cycle from t0
* ----------------------------------------------------------------------
* PD is on until t0. Each cycle: SWN phases 0-1, PU 2-5, SWP 6-7, PD 8-11,
* each turn-on half a phase after the last turn-off.
Vpu  pu_s  0 PULSE({vddh} 0 {t0+2.5*ph}  {tr} {tr} {3.5*ph-tr} {12*ph} 3)
Vsn  sn_s  0 PULSE({vddh} 0 {t0+0.5*ph}  {tr} {tr} {1.5*ph-tr} {12*ph} 3)
Vsp  sp_s  0 PULSE({vddh} 0 {t0+6.5*ph}  {tr} {tr} {1.5*ph-tr} {12*ph} 3)
Vpd  pd_s  0 PWL(0 0 {t0} 0 {t0+tr} {vddh}
+ {t0+8.5*ph} {vddh} {t0+8.5*ph+tr} 0 {t0+12*ph} 0 {t0+12*ph+tr} {vddh}
+ {t0+20.5*ph} {vddh} {t0+20.5*ph+tr} 0 {t0+24*ph} 0 {t0+24*ph+tr} {vddh}
+ {t0+32.5*ph} {vddh} {t0+32.5*ph+tr} 0)
Rpu  pu_s  pu_in 2k
Rsn  sn_s  sn_in 2k
Rsp  sp_s  sp_in 2k
Rpd  pd_s  pd_in 2k

* ----------------------------------------------------------------------
* drivers and output stage, wired as in the channel
* ----------------------------------------------------------------------
Xdrv_pu pu_in pu_g 0 VDDH 0 pu_active pd_g      sn_g sp_active drv_pgate
Xdrv_sp sp_in sp_g 0 VDDH 0 sp_active pu_active pd_g 0         drv_pgate
Xdrv_sn sn_in sn_g 0 VDDH VDDH 0 pu_active pd_g      0         drv_ngate
Xdrv_pd pd_in pd_g 0 VDDH VDDH 0 pu_active sn_g      sp_active drv_ngate
Xout    pu_g sn_g sp_g pd_g OUT VMID VDDH 0 out_stage

.options method=gear
.save v(OUT) v(VMID) v(VDDH) v(pu_g) v(sn_g) v(sp_g) v(pd_g)
.tran 0.1n {t0+36*ph}

.control
run
let vh = v(vddh)[length(v(vddh))-1]
let lo = 0.1*vh
let hi = 0.9*vh
let q1 = 0.25*vh
let q3 = 0.75*vh
let m1 = 0.05*vh
let m2 = 0.45*vh
let m3 = 0.55*vh
let m4 = 0.95*vh
* measured cycle starts at t0 + 12 phases
let tc = 320n
let sn_rise = -1
let pu_rise = -1
let sp_fall = -1
let pd_fall = -1
meas tran sn_rise trig v(out) val=$&m1 rise=1 td=$&tc targ v(out) val=$&m2 rise=1 td=$&tc > /dev/null
meas tran pu_rise trig v(out) val=$&m3 rise=1 td=$&tc targ v(out) val=$&m4 rise=1 td=$&tc > /dev/null
meas tran sp_fall trig v(out) val=$&m4 fall=1 td=$&tc targ v(out) val=$&m3 fall=1 td=$&tc > /dev/null
meas tran pd_fall trig v(out) val=$&m2 fall=1 td=$&tc targ v(out) val=$&m1 fall=1 td=$&tc > /dev/null
if sn_rise <= 0 | pu_rise <= 0 | sp_fall <= 0 | pd_fall <= 0
  echo "error: a step of the measured cycle is missing"
  quit 1
end
let t_sn = -1
let t_sp = -1
meas tran t_sn when v(out)=$&q1 rise=1 td=$&tc > /dev/null
meas tran t_sp when v(out)=$&q3 fall=1 td=$&tc > /dev/null
if t_sn <= 0 | t_sp <= 0
  echo "error: switch step crossings are missing"
  quit 1
end
let edge_max_ns = 1e9*max(max(sn_rise, pu_rise), max(sp_fall, pd_fall))
let sn_edge_ns = 1e9*sn_rise
let sp_edge_ns = 1e9*sp_fall
let pu_edge_ns = 1e9*pu_rise
let pd_edge_ns = 1e9*pd_fall
let dsw_ns = 1e9*(t_sp - t_sn - 60n)
echo "edge_max_ns = $&edge_max_ns"
echo "sn_edge_ns = $&sn_edge_ns"
echo "pu_edge_ns = $&pu_edge_ns"
echo "sp_edge_ns = $&sp_edge_ns"
echo "pd_edge_ns = $&pd_edge_ns"
echo "dsw_ns = $&dsw_ns"
quit 0
.endc
.end
