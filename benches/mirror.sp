Eurvane weight mirror array: each copy's current against its weight's reference

.param vdd=1.8 vsd=0.5
.include mirror_units.inc

* BENCH
* Every drain is held 0.5 V under VDD. One gate at a time is driven 0.8 V under VDD,
* about 1 uA a unit at tt, so that the drains that two gates share (sumtop, reptop)
* carry one weight's copy at a time. The idle gates sit 0.3 V above VDD, because on VDD
* their units leak 0.04% of a unit into the shared drains at ff_hot.
Vsupply vdd 0 dc {vdd}
Vptat vdd pg_ptat dc -0.3
Vctat vdd pg_ctat dc -0.3
Vnl vdd pg_nl dc -0.3
Vda da 0 dc {vdd - vsd}
Vdb db 0 dc {vdd - vsd}
Vdrives drives 0 dc {vdd - vsd}
Vm8s m8s 0 dc {vdd - vsd}
Vnls nls 0 dc {vdd - vsd}
Vq1s q1s 0 dc {vdd - vsd}
Vrepnl repnl 0 dc {vdd - vsd}
Vreptop reptop 0 dc {vdd - vsd}
Vrs rs 0 dc {vdd - vsd}
Vsumnl sumnl 0 dc {vdd - vsd}
Vsumtop sumtop 0 dc {vdd - vsd}
Xdut vdd pg_ctat pg_nl pg_ptat da db drives m8s nls q1s repnl reptop rs sumnl sumtop eurvane_mirror

.control
set num_threads=1
let vsg_on = 0.8
let vsg_off = -0.3

* PTAT WEIGHTS
alter vptat dc = vsg_on
op
let ref = i(vdb) / units_pg_ptat_db
let ptat_unit_na = ref * 1e9
let da_ratio = i(vda) / units_pg_ptat_da / ref
let sumtop_ptat_ratio = i(vsumtop) / units_pg_ptat_sumtop / ref
let reptop_ptat_ratio = i(vreptop) / units_pg_ptat_reptop / ref
let rs_ratio = i(vrs) / units_pg_ptat_rs / ref
let q1s_ratio = i(vq1s) / units_pg_ptat_q1s / ref
let m8s_ratio = i(vm8s) / units_pg_ptat_m8s / ref
print ptat_unit_na da_ratio sumtop_ptat_ratio reptop_ptat_ratio rs_ratio q1s_ratio m8s_ratio
compose errors values da_ratio sumtop_ptat_ratio reptop_ptat_ratio rs_ratio q1s_ratio m8s_ratio
let ptat_worst = vecmax(abs(errors - 1))
set ptat_worst = "$&ptat_worst"

* CTAT WEIGHTS
alter vptat dc = vsg_off
alter vctat dc = vsg_on
op
let ref = i(vdrives) / units_pg_ctat_drives
let ctat_unit_na = ref * 1e9
let sumtop_ctat_ratio = i(vsumtop) / units_pg_ctat_sumtop / ref
let reptop_ctat_ratio = i(vreptop) / units_pg_ctat_reptop / ref
print ctat_unit_na sumtop_ctat_ratio reptop_ctat_ratio
compose errors values sumtop_ctat_ratio reptop_ctat_ratio
let ctat_worst = vecmax(abs(errors - 1))
set ctat_worst = "$&ctat_worst"

* NONLINEAR WEIGHTS
alter vctat dc = vsg_off
alter vnl dc = vsg_on
op
let ref = i(vnls) / units_pg_nl_nls
let nl_unit_na = ref * 1e9
let sumnl_ratio = i(vsumnl) / units_pg_nl_sumnl / ref
let repnl_ratio = i(vrepnl) / units_pg_nl_repnl / ref
print nl_unit_na sumnl_ratio repnl_ratio
compose errors values sumnl_ratio repnl_ratio
let nl_worst = vecmax(abs(errors - 1))
set nl_worst = "$&nl_worst"

* Each op is a plot of its own, so the groups' worst errors are carried in variables.
compose worsts values $ptat_worst $ctat_worst $nl_worst
let worst_error_pct = 100 * vecmax(worsts)
print worst_error_pct
.endc
.end
