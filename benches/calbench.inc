* PIN RECEIVERS
* PGOOD and CLK arrive through 1 kOhm onto the input of a buf_1 receiver with its wire.
Rclock clock_source clock 1k
Cclock clock 0 5f
Rpgood pgood_source pgood 1k
Cpgood pgood 0 5f
Csign sign 0 2f $ sense buffer input
Areceivers [clock pgood sign kick] [clock_d pgood_d sign_d kick_d] receiver
.model receiver adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-10 fall_delay=1e-10

* CONTROLLER
Acontroller [clock_d pgood_d sign_d]
+ [cal_d latch_d zero_d t5_d t4_d t3_d t2_d t1_d t0_d cal_done_d] controller

* TRIM LATCHES
* The MSB latch stores the inverse of T5, so the clear by the kick gives code 100000.
Ainvert_t5 t5_d t5b_d inverter
Alatch5 t5b_d latch_d NULL kick_d q5_d l5_d latch
Alatch4 t4_d latch_d NULL kick_d l4_d q4b_d latch
Alatch3 t3_d latch_d NULL kick_d l3_d q3b_d latch
Alatch2 t2_d latch_d NULL kick_d l2_d q2b_d latch
Alatch1 t1_d latch_d NULL kick_d l1_d q1b_d latch
Alatch0 t0_d latch_d NULL kick_d l0_d q0b_d latch

* CODE SELECT
* TRIM while CAL is high, the latches otherwise.
Ainvert_cal cal_d calb_d inverter
Asearch5 [cal_d t5_d] s5_d and
Asearch4 [cal_d t4_d] s4_d and
Asearch3 [cal_d t3_d] s3_d and
Asearch2 [cal_d t2_d] s2_d and
Asearch1 [cal_d t1_d] s1_d and
Asearch0 [cal_d t0_d] s0_d and
Ahold5 [calb_d l5_d] h5_d and
Ahold4 [calb_d l4_d] h4_d and
Ahold3 [calb_d l3_d] h3_d and
Ahold2 [calb_d l2_d] h2_d and
Ahold1 [calb_d l1_d] h1_d and
Ahold0 [calb_d l0_d] h0_d and
Aselect5 [s5_d h5_d] d5_d or
Aselect4 [s4_d h4_d] d4_d or
Aselect3 [s3_d h3_d] d3_d or
Aselect2 [s2_d h2_d] d2_d or
Aselect1 [s1_d h1_d] d1_d or
Aselect0 [s0_d h0_d] d0_d or

.model inverter d_inverter rise_delay=1e-10 fall_delay=1e-10
.model and d_and rise_delay=1e-10 fall_delay=1e-10
.model or d_or rise_delay=1e-10 fall_delay=1e-10
.model latch d_dlatch data_delay=3e-10 enable_delay=3e-10 reset_delay=3e-10 ic=0
+ rise_delay=1e-10 fall_delay=1e-10

* DAC CODE AND CONTROL INTO THE MODEL
Acode [cal_d d5_d d4_d d3_d d2_d d1_d d0_d] [cal d5 d4 d3 d2 d1 d0] driver
.model driver dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1e-15 t_rise=3e-10 t_fall=3e-10

* REFERENCE
N1 vdd 0 vref sign cal d5 d4 d3 d2 d1 d0 bgmodel
Cload vref 0 2p

* OBSERVED LOGIC
Aobserve [latch_d zero_d t5_d t4_d t3_d t2_d t1_d t0_d cal_done_d l5_d l4_d l3_d l2_d l1_d l0_d]
+ [latch zero trim5 trim4 trim3 trim2 trim1 trim0 cal_done latched5 latched4 latched3 latched2 latched1 latched0]
+ driver
