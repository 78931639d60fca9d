* ======================================================================
* sequencer.spice  anctri_seq co-simulated with kit output buffers
* ======================================================================
* The including bench loads the sg13g2_stdcell SPICE library.

* ---------------------------------------------------------------- models
.model seq_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+                         rise_delay=10p fall_delay=10p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                         t_rise=100p t_fall=100p)
.model seq_rtl d_cosim(simulation="ivlng" delay=10p
+                      sim_args=["$ROOT/build/rtl/anctri_seq_cosim.vvp"])

* ---------------------------------------------------------------- sequencer
* d_cosim maps each node list onto its vector in concatenation order,
* so the first node is the most significant bit.
Aseq_in  [CLK RST_N START EN BURST3 BURST2 BURST1 BURST0 DWELL1 DWELL0]
+        [seq_clk seq_rst_n seq_start seq_en seq_burst3 seq_burst2 seq_burst1
+         seq_burst0 seq_dwell1 seq_dwell0] seq_adc

Aseq     [seq_clk seq_rst_n seq_start seq_en seq_burst3 seq_burst2 seq_burst1
+         seq_burst0 seq_dwell1 seq_dwell0]
+        [seq_pu seq_swn seq_swp seq_pd_n seq_busy] seq_rtl

Aseq_out [seq_pu seq_swn seq_swp seq_pd_n seq_busy]
+        [seq_pu_a seq_swn_a seq_swp_a seq_pd_n_a seq_busy_a] seq_dac

* ---------------------------------------------------------------- output buffers
* The 1 kohm and 10 fF stand for the output resistance of the
* sequencer's last stage and its wire to the buffer. With the bridge's
* edge straight into the buffer gate, or through 200 ohm alone, runs
* stopped now and then with 'timestep too small' on that node.
Rseq_pu   seq_pu_a   seq_pu_b   1k
Rseq_swn  seq_swn_a  seq_swn_b  1k
Rseq_swp  seq_swp_a  seq_swp_b  1k
Rseq_pd   seq_pd_n_a seq_pd_n_b 1k
Rseq_busy seq_busy_a seq_busy_b 1k
Xwseq_pu   seq_pu_b   0 cparasitic C=10f
Xwseq_swn  seq_swn_b  0 cparasitic C=10f
Xwseq_swp  seq_swp_b  0 cparasitic C=10f
Xwseq_pd   seq_pd_n_b 0 cparasitic C=10f
Xwseq_busy seq_busy_b 0 cparasitic C=10f
Xseq_pu   PU_CMD   seq_pu_b   VDDD 0 sg13g2_buf_2
Xseq_swn  SWN_CMD  seq_swn_b  VDDD 0 sg13g2_buf_2
Xseq_swp  SWP_CMD  seq_swp_b  VDDD 0 sg13g2_buf_2
Xseq_pd   PD_CMD_N seq_pd_n_b VDDD 0 sg13g2_buf_2
Xseq_busy BUSY     seq_busy_b VDDD 0 sg13g2_buf_2
