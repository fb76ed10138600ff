calibration logic through d_cosim: one search from power-up, then a second after an rst_n pulse

.param vdd=1.2

* the library path is relative to the project's root, where this deck is run
.model calibration d_cosim simulation="build/cosim/calibration_cosim.so" delay=1n

.model to_logic adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=1n t_fall=1n

vdd vdd 0 {vdd}

* power-on reset and reset released at 20 us, reset pulsed low again from 1 ms to 1.01 ms
vpor por_n 0 pwl(0 0 20u 0 20.002u {vdd})
vrst rst_n 0 pwl(0 0 20u 0 20.002u {vdd} 1m {vdd} 1.000002m 0 1.01m 0 1.010002m {vdd})

* ring stand-ins: 30 kHz slow, fast at 2.5 times that for the first search and
* 20 times for the second, so that the two searches latch different codes
vslow slow_free 0 pulse(0 {vdd} 0 1n 1n {16.6667u-1n} 33.3333u)
vfast1 fast_first 0 pulse(0 {vdd} 0 1n 1n {6.66667u-1n} 13.3333u)
vfast2 fast_second 0 pulse(0 {vdd} 0 1n 1n {0.83333u-1n} 1.66667u)

* a ring runs only while osc_en is high and is held low otherwise
bslow clk_slow 0 v = v(osc_en) * v(slow_free) / {vdd}
bfast clk_fast 0 v = v(osc_en) * (time < 1m ? v(fast_first) : v(fast_second)) / {vdd}

ain [por_n rst_n clk_slow clk_fast] [por_n_d rst_n_d clk_slow_d clk_fast_d] to_logic
alogic [por_n_d rst_n_d clk_slow_d clk_fast_d]
+ [osc_en_d en_ss_d en_tt_d en_ff_d sel_ss_d sel_tt_d sel_ff_d pre_en_d code1_d code0_d done_d] calibration
aout [osc_en_d en_ss_d en_tt_d en_ff_d sel_ss_d sel_tt_d sel_ff_d pre_en_d code1_d code0_d done_d]
+ [osc_en en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en code1 code0 done] to_analog

.control
set num_threads=1
save v(vdd) v(osc_en) v(clk_fast) v(clk_slow) v(done) v(code1) v(code0) v(en_ss) v(en_tt) v(en_ff) v(sel_ss) v(sel_tt) v(sel_ff) v(pre_en)
tran 20n 2m

meas tran rail find v(vdd) at=1u
let half = rail / 2

* held in reset with no clock
meas tran en_ss_r find v(en_ss) at=10u
meas tran en_tt_r find v(en_tt) at=10u
meas tran en_ff_r find v(en_ff) at=10u
meas tran sel_ss_r find v(sel_ss) at=10u
meas tran sel_tt_r find v(sel_tt) at=10u
meas tran sel_ff_r find v(sel_ff) at=10u
meas tran osc_en_r find v(osc_en) at=10u
meas tran done_r find v(done) at=10u
meas tran pre_en_r find v(pre_en) at=10u

* first search
meas tran done_first_us when v(done)=half rise=1
meas tran done_a find v(done) at=0.95m
meas tran code1_a find v(code1) at=0.95m
meas tran code0_a find v(code0) at=0.95m
meas tran osc_en_a find v(osc_en) at=0.95m
meas tran fast_max_a max v(clk_fast) from=0.9m to=0.99m
meas tran slow_max_a max v(clk_slow) from=0.9m to=0.99m
meas tran en_ss_a find v(en_ss) at=0.95m
meas tran en_tt_a find v(en_tt) at=0.95m
meas tran en_ff_a find v(en_ff) at=0.95m
meas tran sel_ss_a find v(sel_ss) at=0.95m
meas tran sel_tt_a find v(sel_tt) at=0.95m
meas tran sel_ff_a find v(sel_ff) at=0.95m
meas tran pre_en_search find v(pre_en) at=0.3m
meas tran pre_en_a find v(pre_en) at=0.95m

* last slow cycle before the first done, with the chosen replica alone on vref
let select_time = done_first_us - 16.6667u
meas tran pre_en_s find v(pre_en) at=$&select_time
meas tran en_ss_s1 find v(en_ss) at=$&select_time
meas tran en_tt_s1 find v(en_tt) at=$&select_time
meas tran en_ff_s1 find v(en_ff) at=$&select_time
meas tran sel_ss_s1 find v(sel_ss) at=$&select_time
meas tran sel_tt_s1 find v(sel_tt) at=$&select_time
meas tran sel_ff_s1 find v(sel_ff) at=$&select_time
meas tran pre_en_off when v(pre_en)=half fall=1

* restart
meas tran done_pulse find v(done) at=1.005m
meas tran en_ss_b find v(en_ss) at=1.2m
meas tran en_tt_b find v(en_tt) at=1.2m
meas tran en_ff_b find v(en_ff) at=1.2m
meas tran done_second_us when v(done)=half rise=2
meas tran sel_ss_s find v(sel_ss) at=1.3m
meas tran sel_tt_s find v(sel_tt) at=1.3m
meas tran sel_ff_s find v(sel_ff) at=1.3m
meas tran pre_en_max_b max v(pre_en) from=1m to=2m

* second search
meas tran done_b find v(done) at=1.95m
meas tran code1_b find v(code1) at=1.95m
meas tran code0_b find v(code0) at=1.95m
meas tran osc_en_b find v(osc_en) at=1.95m
meas tran fast_max_b max v(clk_fast) from=1.9m to=2m
meas tran en_ss_c find v(en_ss) at=1.95m
meas tran en_tt_c find v(en_tt) at=1.95m
meas tran en_ff_c find v(en_ff) at=1.95m
meas tran sel_ss_c find v(sel_ss) at=1.95m
meas tran sel_tt_c find v(sel_tt) at=1.95m
meas tran sel_ff_c find v(sel_ff) at=1.95m

let enables_reset = 4 * (en_ss_r gt half) + 2 * (en_tt_r gt half) + (en_ff_r gt half)
let selects_reset = 4 * (sel_ss_r gt half) + 2 * (sel_tt_r gt half) + (sel_ff_r gt half)
let osc_on_reset = osc_en_r gt half
let done_reset = done_r gt half
let precharge_reset = pre_en_r gt half
let precharge_search = pre_en_search gt half
let precharge_done = pre_en_a gt half
let precharge_select = pre_en_s gt half
let enables_select = 4 * (en_ss_s1 gt half) + 2 * (en_tt_s1 gt half) + (en_ff_s1 gt half)
let selects_select = 4 * (sel_ss_s1 gt half) + 2 * (sel_tt_s1 gt half) + (sel_ff_s1 gt half)
let precharge_off_after_done_ns = (pre_en_off - done_first_us) * 1e9
let done_flag = done_a gt half
let code_value = 2 * (code1_a gt half) + (code0_a gt half)
let osc_off = osc_en_a lt half
let clocks_stopped = (fast_max_a lt 0.1 * half) and (slow_max_a lt 0.1 * half)
let enables = 4 * (en_ss_a gt half) + 2 * (en_tt_a gt half) + (en_ff_a gt half)
let selects = 4 * (sel_ss_a gt half) + 2 * (sel_tt_a gt half) + (sel_ff_a gt half)
let done_cleared = done_pulse lt half
let enables_restart = 4 * (en_ss_b gt half) + 2 * (en_tt_b gt half) + (en_ff_b gt half)
let done_restart = done_b gt half
let code_restart = 2 * (code1_b gt half) + (code0_b gt half)
let osc_off_restart = osc_en_b lt half
let clocks_stopped_restart = fast_max_b lt 0.1 * half
let selects_restart_search = 4 * (sel_ss_s gt half) + 2 * (sel_tt_s gt half) + (sel_ff_s gt half)
let precharge_restart = pre_en_max_b gt half
let enables_restart_done = 4 * (en_ss_c gt half) + 2 * (en_tt_c gt half) + (en_ff_c gt half)
let selects_restart_done = 4 * (sel_ss_c gt half) + 2 * (sel_tt_c gt half) + (sel_ff_c gt half)

echo "enables_reset = $&enables_reset"
echo "selects_reset = $&selects_reset"
echo "osc_on_reset = $&osc_on_reset"
echo "done_reset = $&done_reset"
echo "precharge_reset = $&precharge_reset"
echo "precharge_search = $&precharge_search"
echo "precharge_done = $&precharge_done"
echo "precharge_select = $&precharge_select"
echo "enables_select = $&enables_select"
echo "selects_select = $&selects_select"
echo "precharge_off_after_done_ns = $&precharge_off_after_done_ns"
echo "done = $&done_flag"
echo "code = $&code_value"
echo "osc_off = $&osc_off"
echo "clocks_stopped = $&clocks_stopped"
echo "enables = $&enables"
echo "selects = $&selects"
let first_us = done_first_us * 1e6
echo "done_first_us = $&first_us"
echo "done_cleared = $&done_cleared"
echo "enables_restart = $&enables_restart"
echo "done_restart = $&done_restart"
echo "code_restart = $&code_restart"
echo "osc_off_restart = $&osc_off_restart"
echo "clocks_stopped_restart = $&clocks_stopped_restart"
echo "selects_restart_search = $&selects_restart_search"
echo "precharge_restart = $&precharge_restart"
echo "enables_restart_done = $&enables_restart_done"
echo "selects_restart_done = $&selects_restart_done"
let second_us = done_second_us * 1e6
echo "done_second_us = $&second_us"
.endc

.end
