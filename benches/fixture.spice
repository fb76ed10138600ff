* next-stage loads and pin drivers shared by the benches

* 0.2 pF at vref: an nfet_01v8 gate with no dc path, about 1.1 fF/um2 in weak inversion
.subckt vref_load vref vss
xgate vss vref vss vss sky130_fd_pr__nfet_01v8 W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends

* clock pins of kit flops as the clock net sees them: the first two clock inverters
* of dfrtp_1 and dfstp_1 (the same devices in both), drawn from the kit's netlist. The
* rest of a flop does not load the clock net. The pins' nodes move together, so
* count pins are one stage of count fingers; 32 whole flops made every ring bench
* five times slower.
.subckt clock_pins clk vdd vss count=1
xn1 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w={0.42*count} l=0.15 nf={count}
xp1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.64*count} l=0.15 nf={count}
xn2 clk_d clk_b vss vss sky130_fd_pr__nfet_01v8 w={0.42*count} l=0.15 nf={count}
xp2 clk_d clk_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w={0.64*count} l=0.15 nf={count}
.ends

* clk_fast drives the synthesised search's 12 dfrtp_1 clock pins. One is a whole
* kit flop wired as a divider, so a bench can count one toggle an edge.
.subckt clock_load_fast clk div vdd vss
xdiv clk div_b vdd vss vss vdd vdd div sky130_fd_sc_hd__dfrtp_1
xdiv_inv div vss vss vdd vdd div_b sky130_fd_sc_hd__inv_1
xpins clk vdd vss clock_pins count=11
.ends

* clk_slow drives 12 dfrtp_1 and 8 dfstp_1 clock pins, with the same divider
.subckt clock_load_slow clk div vdd vss
xdiv clk div_b vdd vss vss vdd vdd div sky130_fd_sc_hd__dfrtp_1
xdiv_inv div vss vss vdd vdd div_b sky130_fd_sc_hd__inv_1
xpins clk vdd vss clock_pins count=19
.ends

* control pins come from kit cells on the ip's own vdd
.subckt pin_driver in out vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_1
.ends

* supply through its source impedance
.subckt supply_feed source vdd
rfeed source vdd 10
.ends

* en and sel of the replica that the corner's replica parameter names, precharge off
.subckt corner_pins vdd vss en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en
ecode_ss code_ss vss vdd vss {replica==0 ? 1 : 0}
ecode_tt code_tt vss vdd vss {replica==1 ? 1 : 0}
ecode_ff code_ff vss vdd vss {replica==2 ? 1 : 0}
xen_ss code_ss en_ss vdd vss pin_driver
xen_tt code_tt en_tt vdd vss pin_driver
xen_ff code_ff en_ff vdd vss pin_driver
xsel_ss code_ss sel_ss vdd vss pin_driver
xsel_tt code_tt sel_tt vdd vss pin_driver
xsel_ff code_ff sel_ff vdd vss pin_driver
xpre_en vss pre_en vdd vss pin_driver
.ends

* the tt-sized replica alone
.subckt tt_pins vdd vss en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en
xen_tt vdd en_tt vdd vss pin_driver
xsel_tt vdd sel_tt vdd vss pin_driver
xen_ss vss en_ss vdd vss pin_driver
xen_ff vss en_ff vdd vss pin_driver
xsel_ss vss sel_ss vdd vss pin_driver
xsel_ff vss sel_ff vdd vss pin_driver
xpre_en vss pre_en vdd vss pin_driver
.ends

* sensor held off
.subckt sensor_off vdd vss osc_en clk_fast clk_slow
xosc_en vss osc_en vdd vss pin_driver
xclk_fast clk_fast div_fast vdd vss clock_load_fast
xclk_slow clk_slow div_slow vdd vss clock_load_slow
.ends

* calibration search through d_cosim; the deck defines the models calibration, to_logic and to_analog
.subckt search_logic por_n rst_n clk_slow clk_fast osc_en en_ss en_tt en_ff sel_ss sel_tt sel_ff pre_en code1 code0 done vdd vss
ain [por_n rst_n clk_slow clk_fast] [por_n_d rst_n_d clk_slow_d clk_fast_d] to_logic
alogic [por_n_d rst_n_d clk_slow_d clk_fast_d]
+ [osc_en_d en_ss_d en_tt_d en_ff_d sel_ss_d sel_tt_d sel_ff_d pre_en_d code1_d code0_d done_d] calibration
aout [osc_en_d en_ss_d en_tt_d en_ff_d sel_ss_d sel_tt_d sel_ff_d pre_en_d code1_d code0_d done_d]
+ [osc_en_l en_ss_l en_tt_l en_ff_l sel_ss_l sel_tt_l sel_ff_l pre_en_l code1 code0 done] to_analog

* the logic's output cells drive the pins from the ip's supply
xd_osc_en osc_en_l osc_en vdd vss pin_driver
xd_en_ss en_ss_l en_ss vdd vss pin_driver
xd_en_tt en_tt_l en_tt vdd vss pin_driver
xd_en_ff en_ff_l en_ff vdd vss pin_driver
xd_sel_ss sel_ss_l sel_ss vdd vss pin_driver
xd_sel_tt sel_tt_l sel_tt vdd vss pin_driver
xd_sel_ff sel_ff_l sel_ff vdd vss pin_driver
xd_pre_en pre_en_l pre_en vdd vss pin_driver
.ends
