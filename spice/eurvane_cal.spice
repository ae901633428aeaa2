.subckt eurvane_cal_io VDD VSS CLK PGOOD SIGN CAL CALB LATCH ZERO ZEROB T5 T4 T3 T2 T1 T0 CAL_DONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* INPUT RECEIVERS
xclk_rx CLK VSS VSS VDD VDD clk_rx sky130_fd_sc_hd__buf_1 $ smallest load on the bench source
xpgood_rx PGOOD VSS VSS VDD VDD pgood_rx sky130_fd_sc_hd__buf_1
xsign_rx SIGN VSS VSS VDD VDD sign_rx sky130_fd_sc_hd__buf_1

* The threshold is fixed at half the final supply. Every receiver output is low
* until VDD is up, so the ramp never reads a false high.
ainputs [clk_rx pgood_rx sign_rx] [clk_d pgood_d sign_d] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-10 fall_delay=1e-10

* CONTROLLER
* Vector element 0 is the MSB of the Verilog vector (CLK and CAL).
acontroller [clk_d pgood_d sign_d]
+ [cal_d latch_d zero_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d] controller
.model controller d_cosim simulation="$ROOT/build/cosim/eurvane_cal.so" delay=1e-9

* OUTPUT BRIDGES
aoutputs [cal_d latch_d zero_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d]
+ [cal_a latch_a zero_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_done_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=3e-10 t_fall=3e-10

* SWITCH DRIVERS
xcal_drv cal_a VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2 $ x2 for the amplifier, trim and sense switches
xcalb_drv cal_a VSS VSS VDD VDD CALB sky130_fd_sc_hd__inv_2 $ x2 to match the CAL load
xlatch_drv latch_a VSS VSS VDD VDD LATCH sky130_fd_sc_hd__buf_1 $ six latch enables
xzero_drv zero_a VSS VSS VDD VDD ZERO sky130_fd_sc_hd__buf_1 $ one sense reset gate
xzerob_drv zero_a VSS VSS VDD VDD ZEROB sky130_fd_sc_hd__inv_1 $ its complement
xt5_drv trim5_a VSS VSS VDD VDD T5 sky130_fd_sc_hd__buf_1 $ x1 for one latch and one select
xt4_drv trim4_a VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xt3_drv trim3_a VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xt2_drv trim2_a VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xt1_drv trim1_a VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xt0_drv trim0_a VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1

* READ-BACK DRIVERS
xdone_drv cal_done_a VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_1 $ x1 for a pin of the IP
xtrim5_drv trim5_a VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_1
xtrim4_drv trim4_a VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_1
xtrim3_drv trim3_a VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_1
xtrim2_drv trim2_a VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_1
xtrim1_drv trim1_a VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_1
xtrim0_drv trim0_a VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_1

* ROUTING
Cwcal CAL VSS 30f $ wire load estimate
Cwcalb CALB VSS 30f $ wire load estimate
Cwlatch LATCH VSS 20f $ wire load estimate
Cwzero ZERO VSS 10f $ wire load estimate
Cwzerob ZEROB VSS 10f $ wire load estimate
Cwt5 T5 VSS 20f $ wire load estimate
Cwt4 T4 VSS 20f $ wire load estimate
Cwt3 T3 VSS 20f $ wire load estimate
Cwt2 T2 VSS 20f $ wire load estimate
Cwt1 T1 VSS 20f $ wire load estimate
Cwt0 T0 VSS 20f $ wire load estimate
Cwsign SIGN VSS 10f $ wire load estimate

.ends eurvane_cal_io
