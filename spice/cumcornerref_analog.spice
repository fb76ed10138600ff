* cumcornerref analog top: reference core and process sensor
* the control pins are vdd-level logic inputs; with no logic in the run they choose the replica

.subckt cumcornerref_analog vdd vss vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en osc_en clk_fast clk_slow
xcore vdd vss vref en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en ref_core
xsensor vdd vss osc_en clk_fast clk_slow sensor
.ends
