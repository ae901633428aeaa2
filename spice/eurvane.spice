* Eurvane top level
.include eurvane_cal.spice

.subckt eurvane VDD VSS VREF PGOOD CLK CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS VREF PGOOD CLK CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ pg_ptat pg_ptat pg_ctat pg_ctat xs xs eurvane_core
.ends eurvane

* The three loops close through these port pairs, so that the stability bench can break each one
.subckt eurvane_core VDD VSS VREF PGOOD CLK CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ drive pg_ptat ctat_out pg_ctat g8 xs

* CONTROLLER
xcal VDD VSS CLK PGOOD sign cal calb latch zero zerob t5 t4 t3 t2 t1 t0 CAL_DONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 eurvane_cal_io

* PTAT GENERATOR
xstart VDD VSS pg_ptat sense kick eurvane_startup
* The junction cells' two sides (JD, JS) both go to A, where they balance the leakage of B and s3
xptat VDD VSS pg_ptat pcas a b s3 sense a a da db eurvane_ptat
xamp VDD VSS a b drive pg_ptat pcas cal calb zero zerob sign trim_p trim_n eurvane_ptat_amp
xtrim VDD VSS t5 t4 t3 t2 t1 t0 cal latch kick iref trim_p trim_n pg_ptat pcas rs eurvane_trim
xres VSS s3 xs r2top VREF eurvane_res

* CTAT AND NONLINEAR GENERATORS
xctat VDD VSS pg_ptat pcas ctat_out r2top q1s drives eurvane_ctat
xnl VDD VSS pcas g8 xs pg_nl m8s nls eurvane_nl

* WEIGHT MIRROR ARRAY
xmirror VDD pg_ctat pg_nl pg_ptat da db drives m8s nls q1s repnl reptop rs sumnl sumtop eurvane_mirror

* SUMMING CASCODES
xsum VDD VSS pcas VREF iref sumtop sumnl reptop repnl eurvane_sum
.ends eurvane_core
