* ======================================================================
* op_start.spice  operating-point start for a channel with VDDH up
* ======================================================================
* With VDDH up and VDDL at 0 the clamp holds, so the pull-down is on and
* the other three devices are off. The interlocked drivers and latches
* left the operating point to luck in gmin stepping without this start.
.nodeset v(xchan.hold)={vddh} v(xchan.hold_n)=0 v(xchan.pd_g)={vddh}
+        v(xchan.pu_g)={vddh} v(xchan.sp_g)={vddh} v(xchan.sn_g)=0
