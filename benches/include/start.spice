* ======================================================================
* start.spice  one START edge, burst length and dwell
* ======================================================================
* The including deck sets burst, dwell and t_start.

* ---------------------------------------------------------------- start
Vstart start_src 0 PWL(0 0 {t_start} 0 {t_start+0.2n} {vdd*vddd_on})
Rstart start_src START 50

* ---------------------------------------------------------------- burst and dwell codes
Vb0 b0_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,0)})
Vb1 b1_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,1)})
Vb2 b2_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,2)})
Vb3 b3_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(burst,3)})
Vd0 d0_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(dwell,0)})
Vd1 d1_src 0 PWL(0 0 {t_rst} 0 {t_rst+0.2n} {vdd*vddd_on*bit(dwell,1)})
Rb0 b0_src BURST0 1k
Rb1 b1_src BURST1 1k
Rb2 b2_src BURST2 1k
Rb3 b3_src BURST3 1k
Rd0 d0_src DWELL0 1k
Rd1 d1_src DWELL1 1k
