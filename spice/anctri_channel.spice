* ======================================================================
* anctri_channel.spice  one transmit channel above the leaf cells
* ======================================================================
* Needs the leaf cells (build/xschem) and sg13g2_inv_1 of the kit's
* standard cells at transistor level.

* ---------------------------------------------------------------- macro
.subckt anctri_channel PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VMID VDDL VSS
Xcore PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VDDH VDDH VMID VDDL VSS anctri_core
.ends anctri_channel

* ---------------------------------------------------------------- core
* VDDH_PN feeds the PU and PD level shifters and drivers, VDDH_SW those
* of SWN and SWP. The macro ties both to VDDH; the energy bench feeds
* them apart to read each path's share.
.subckt anctri_core PU_CMD SWN_CMD SWP_CMD PD_CMD_N
+ TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3
+ OUT VDDH VDDH_PN VDDH_SW VMID VDDL VSS

* ---------------------------------------------------------------- command inputs
* The pull-down command is active low, so an unpowered sequencer
* (all commands at 0) turns the pull-down on. It is inverted here so
* that every path turns its device on with a rising, trimmed edge.
Xpd_inv    pd_on PD_CMD_N VDDL VSS sg13g2_inv_1
Xw_pu_cmd  PU_CMD   VSS cparasitic C=15f
Xw_sn_cmd  SWN_CMD  VSS cparasitic C=15f
Xw_sp_cmd  SWP_CMD  VSS cparasitic C=15f
Xw_pd_cmd  PD_CMD_N VSS cparasitic C=15f

* ---------------------------------------------------------------- trim delay
Xtd_pu  PU_CMD  pu_d pu_db TRIM_UP0 TRIM_UP1 TRIM_UP2 TRIM_UP3 VDDL VSS trim_delay
Xtd_sn  SWN_CMD sn_d sn_db VSS VSS VSS VDDL                     VDDL VSS trim_delay
Xtd_sp  SWP_CMD sp_d sp_db VSS VSS VSS VDDL                     VDDL VSS trim_delay
Xtd_pd  pd_on   pd_d pd_db TRIM_DN0 TRIM_DN1 TRIM_DN2 TRIM_DN3 VDDL VSS trim_delay

* ---------------------------------------------------------------- level shifters
* Each device turns on when its stack pulls the taken node low: OUTB
* for PU, SWN and SWP, OUT (inputs swapped) for the pull-down, which
* HOLD therefore requests on while it requests the others off.
Xls_pu  pu_d  pu_db pu_h pu_hb hold hold_n VMID VDDH_PN VSS ls_dyn
Xls_sn  sn_d  sn_db sn_h sn_hb hold hold_n VMID VDDH_SW VSS ls_dyn
Xls_sp  sp_d  sp_db sp_h sp_hb hold hold_n VMID VDDH_SW VSS ls_dyn
Xls_pd  pd_db pd_d  pd_h pd_hb hold hold_n VMID VDDH_PN VSS ls_dyn

* ---------------------------------------------------------------- gate drivers
* Each driver turns its device on only while the active flags of the
* devices it would short are low: PU and PD wait for the three others,
* SWN and SWP for PU and PD.
Xdrv_pu pu_hb pu_g hold                VDDH_PN VSS pu_active pd_active sn_active sp_active drv_pgate
Xdrv_sp sp_hb sp_g hold                VDDH_SW VSS sp_active pu_active pd_active VSS       drv_pgate
Xdrv_sn sn_hb sn_g hold   VDDH_SW      VDDH_SW VSS sn_active pu_active pd_active VSS       drv_ngate
Xdrv_pd pd_h  pd_g VSS    hold_n       VDDH_PN VSS pd_active pu_active sn_active sp_active drv_ngate

* ---------------------------------------------------------------- output stage
Xout    pu_g sn_g sp_g pd_g OUT VMID VDDH VSS out_stage

* ---------------------------------------------------------------- power-on clamp
Xpor    VDDL hold hold_n VDDH VSS por_clamp

* ---------------------------------------------------------------- estimated wire loads
* Gate nets run from the driver row to the output devices, the hold
* pair along all four paths, VMID and OUT across the output stage, and
* the trim pins from the macro's edge to the two banks.
Xw_pu_g   pu_g   VSS cparasitic C=8f
Xw_sn_g   sn_g   VSS cparasitic C=8f
Xw_sp_g   sp_g   VSS cparasitic C=8f
Xw_pd_g   pd_g   VSS cparasitic C=8f
Xw_hold   hold   VSS cparasitic C=20f
Xw_hold_n hold_n VSS cparasitic C=20f
Xw_out    OUT    VSS cparasitic C=30f
Xw_vmid   VMID   VSS cparasitic C=30f
Xw_pu_hb  pu_hb  VSS cparasitic C=2f
Xw_sn_hb  sn_hb  VSS cparasitic C=2f
Xw_sp_hb  sp_hb  VSS cparasitic C=2f
Xw_pd_h   pd_h   VSS cparasitic C=2f
Xw_trim_up0 TRIM_UP0 VSS cparasitic C=10f
Xw_trim_up1 TRIM_UP1 VSS cparasitic C=10f
Xw_trim_up2 TRIM_UP2 VSS cparasitic C=10f
Xw_trim_up3 TRIM_UP3 VSS cparasitic C=10f
Xw_trim_dn0 TRIM_DN0 VSS cparasitic C=10f
Xw_trim_dn1 TRIM_DN1 VSS cparasitic C=10f
Xw_trim_dn2 TRIM_DN2 VSS cparasitic C=10f
Xw_trim_dn3 TRIM_DN3 VSS cparasitic C=10f
.ends anctri_core
