ANCTRI overlap bench, command pins driven directly
* ======================================================================
* overlap.sp  break-before-make of the output devices
* ======================================================================
* The commands come from kit buffers on VDDD, driven by sources, with no
* sequencer. The clamp first releases with PU commanded. Two tours then
* pass through every ordered pair of devices on different rails, the
* first with zero dead time at the pins (as a reset from any level
* makes it) and the second with the next command asserted 5 ns before
* the last is withdrawn. Two VDDL dips trip the clamp with PU and then
* SWP commanded, and each recovery releases it with SWN and then SWP
* commanded. scripts/overlap_post.py reads the gates against the
* threshold of the replica devices below.

.param code_up = 8
.param code_dn = 8

* ---------------------------------------------------------------- supplies
Vvddh  VDDH     0 PWL(0 0 20n {vddh})
Vvmid  vmid_src 0 PWL(0 0 20n {vddh/2})
Rvmid  vmid_src VMID 20
Cvmid  VMID 0 10n
Vvddl  VDDL     0 PWL(0 0 20n 0 220n {vdd} 2000n {vdd} 2020n 0.6 2800n 0.6
+                     2820n {vdd} 4000n {vdd} 4020n 0.6 4800n 0.6 4820n {vdd})
Vvddd  VDDD     0 PWL(0 0 20n 0 220n {vdd})

.include $ROOT/benches/include/element.spice
.include $ROOT/spice/anctri_channel.spice

* ---------------------------------------------------------------- command schedule
Vpu_src pu_src 0 PWL(0 {vdd} 1200n {vdd} 1200.1n 0 1280n 0 1280.1n {vdd}
+ 1320n {vdd} 1320.1n 0 1400n 0 1400.1n {vdd} 1440n {vdd} 1440.1n 0
+ 1560n 0 1560.1n {vdd} 1600n {vdd} 1600.1n 0 1675n 0 1675.1n {vdd}
+ 1720n {vdd} 1720.1n 0 1795n 0 1795.1n {vdd} 1840n {vdd} 1840.1n 0
+ 1955n 0 1955.1n {vdd} 2400n {vdd} 2400.1n 0)
Vswn_src swn_src 0 PWL(0 0 1240n 0 1240.1n {vdd} 1280n {vdd} 1280.1n 0
+ 1440n 0 1440.1n {vdd} 1480n {vdd} 1480.1n 0 1635n 0 1635.1n {vdd}
+ 1680n {vdd} 1680.1n 0 1835n 0 1835.1n {vdd} 1880n {vdd} 1880.1n 0
+ 2400n 0 2400.1n {vdd} 3900n {vdd} 3900.1n 0)
Vswp_src swp_src 0 PWL(0 0 1320n 0 1320.1n {vdd} 1360n {vdd} 1360.1n 0
+ 1520n 0 1520.1n {vdd} 1560n {vdd} 1560.1n 0 1715n 0 1715.1n {vdd}
+ 1760n {vdd} 1760.1n 0 1915n 0 1915.1n {vdd} 1960n {vdd} 1960.1n 0
+ 3900n 0 3900.1n {vdd})
Vpd_src pd_src 0 PWL(0 {vdd} 1200n {vdd} 1200.1n 0 1240n 0 1240.1n {vdd}
+ 1360n {vdd} 1360.1n 0 1400n 0 1400.1n {vdd} 1480n {vdd} 1480.1n 0
+ 1520n 0 1520.1n {vdd} 1595n {vdd} 1595.1n 0 1640n 0 1640.1n {vdd}
+ 1755n {vdd} 1755.1n 0 1800n 0 1800.1n {vdd} 1875n {vdd} 1875.1n 0
+ 1920n 0 1920.1n {vdd})

* ---------------------------------------------------------------- command buffers
Rpu   pu_src  pu_b  1k
Rswn  swn_src swn_b 1k
Rswp  swp_src swp_b 1k
Rpd   pd_src  pd_b  1k
Xwpu  pu_b  0 cparasitic C=10f
Xwswn swn_b 0 cparasitic C=10f
Xwswp swp_b 0 cparasitic C=10f
Xwpd  pd_b  0 cparasitic C=10f
Xbpu  PU_CMD   pu_b  VDDD 0 sg13g2_buf_2
Xbswn SWN_CMD  swn_b VDDD 0 sg13g2_buf_2
Xbswp SWP_CMD  swp_b VDDD 0 sg13g2_buf_2
Xbpd  PD_CMD_N pd_b  VDDD 0 sg13g2_buf_2

* ---------------------------------------------------------------- trim pins, mid codes
Vup TRIM_UP3 0 PWL(0 0 20n 0 220n {vdd})
Vdn TRIM_DN3 0 PWL(0 0 20n 0 220n {vdd})

* ---------------------------------------------------------------- channel
Xchan PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ 0 0 0 TRIM_UP3 0 0 0 TRIM_DN3
+ OUT VDDH VMID VDDL 0 anctri_channel

* ---------------------------------------------------------------- threshold replicas
* Constant-current threshold, 100 nA x W/L, of the output devices' kinds
Ivtn   VDDH vtn {100n/0.6}
XMvtn  vtn  vtn 0    0    sg13_hv_nmos w=1u l=0.6u ng=1 m=1
Ivtp   vtp  0   {100n/0.5}
XMvtp  vtp  vtp VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1 m=1

.options method=gear
.save v(OUT) v(VMID) v(VDDH) v(vtn) v(vtp) v(xchan.hold_n)
.save v(xchan.pu_g) v(xchan.sn_g) v(xchan.sp_g) v(xchan.pd_g)
.save v(PU_CMD) v(SWN_CMD) v(SWP_CMD) v(PD_CMD_N)
.tran 0.2n 6u

.control
run
set wr_singlescale
set wr_vecnames
wrdata overlap.txt v(OUT) v(VMID) v(VDDH) v(vtn) v(vtp) v(xchan.hold_n)
+ v(xchan.pu_g) v(xchan.sn_g) v(xchan.sp_g) v(xchan.pd_g)
+ v(PU_CMD) v(SWN_CMD) v(SWP_CMD) v(PD_CMD_N)
rusage all
.endc
.end
