* ref_core: rail filter, three corner-sized replicas, their switches and the vref filter
* the including deck also includes the leaf netlists rail_filter, replica_ss, replica_tt,
* replica_ff, tgate and precharge from spice/

.subckt ref_core vdd vss vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en

xfilter vdd vddf vss rail_filter

* replicas
xss vdd vddf en_ss out_ss stack_ss vss replica_ss
xtt vdd vddf en_tt out_tt stack_tt vss replica_tt
xff vdd vddf en_ff out_ff stack_ff vss replica_ff

* switches
xgate_ss out_ss vref sel_ss vdd vss tgate
xgate_tt out_tt vref sel_tt vdd vss tgate
xgate_ff out_ff vref sel_ff vdd vss tgate

* start-up precharge
xprecharge vdd vss pre_en en_ss en_tt en_ff sel_tt sel_ff vref stack_ss stack_tt stack_ff precharge

* vref filter, about 1 pF
xcfilter vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1

* wire estimates until extraction, at about 0.1 fF/um of metal 1 and 2:
* vref runs about 60 um to the three switches and the filter, vddf about 40 um
* to the three headers, each replica out about 20 um to its switch and each stack
* node about 20 um to the precharge
cw_vref vref vss 6f
cw_vddf vddf vss 4f
cw_out_ss out_ss vss 2f
cw_out_tt out_tt vss 2f
cw_out_ff out_ff vss 2f
cw_stack_ss stack_ss vss 2f
cw_stack_tt stack_tt vss 2f
cw_stack_ff stack_ff vss 2f

.ends ref_core
