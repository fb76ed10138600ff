* next-stage loads and pin drivers shared by the benches

* 0.2 pF at vref: an nfet_01v8 gate with no dc path, about 1.1 fF/um2 in weak inversion
.subckt vref_load vref vss
xgate vss vref vss vss sky130_fd_pr__nfet_01v8 W=14 L=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends

* clk_fast drives the synthesised search's 12 dfrtp_1 clock pins; one flop toggles
* as a divider, so a bench can count one toggle an edge
.subckt clock_load_fast clk div vdd vss
xdiv clk div_b vdd vss vss vdd vdd div sky130_fd_sc_hd__dfrtp_1
xdiv_inv div vss vss vdd vdd div_b sky130_fd_sc_hd__inv_1
xflop1 clk vss vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk vss vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xflop3 clk vss vdd vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xflop4 clk vss vdd vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xflop5 clk vss vdd vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
xflop6 clk vss vdd vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
xflop7 clk vss vdd vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
xflop8 clk vss vdd vss vss vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
xflop9 clk vss vdd vss vss vdd vdd q9 sky130_fd_sc_hd__dfrtp_1
xflop10 clk vss vdd vss vss vdd vdd q10 sky130_fd_sc_hd__dfrtp_1
xflop11 clk vss vdd vss vss vdd vdd q11 sky130_fd_sc_hd__dfrtp_1
.ends

* clk_slow drives 12 dfrtp_1 and 8 dfstp_1 clock pins, with the same divider
.subckt clock_load_slow clk div vdd vss
xdiv clk div_b vdd vss vss vdd vdd div sky130_fd_sc_hd__dfrtp_1
xdiv_inv div vss vss vdd vdd div_b sky130_fd_sc_hd__inv_1
xflop1 clk vss vdd vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clk vss vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xflop3 clk vss vdd vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
xflop4 clk vss vdd vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
xflop5 clk vss vdd vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
xflop6 clk vss vdd vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
xflop7 clk vss vdd vss vss vdd vdd q7 sky130_fd_sc_hd__dfrtp_1
xflop8 clk vss vdd vss vss vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
xflop9 clk vss vdd vss vss vdd vdd q9 sky130_fd_sc_hd__dfrtp_1
xflop10 clk vss vdd vss vss vdd vdd q10 sky130_fd_sc_hd__dfrtp_1
xflop11 clk vss vdd vss vss vdd vdd q11 sky130_fd_sc_hd__dfrtp_1
xset1 clk vdd vdd vss vss vdd vdd s1 sky130_fd_sc_hd__dfstp_1
xset2 clk vdd vdd vss vss vdd vdd s2 sky130_fd_sc_hd__dfstp_1
xset3 clk vdd vdd vss vss vdd vdd s3 sky130_fd_sc_hd__dfstp_1
xset4 clk vdd vdd vss vss vdd vdd s4 sky130_fd_sc_hd__dfstp_1
xset5 clk vdd vdd vss vss vdd vdd s5 sky130_fd_sc_hd__dfstp_1
xset6 clk vdd vdd vss vss vdd vdd s6 sky130_fd_sc_hd__dfstp_1
xset7 clk vdd vdd vss vss vdd vdd s7 sky130_fd_sc_hd__dfstp_1
xset8 clk vdd vdd vss vss vdd vdd s8 sky130_fd_sc_hd__dfstp_1
.ends

* control pins come from kit cells on the ip's own vdd
.subckt pin_driver in out vdd vss
xbuf in vss vss vdd vdd out sky130_fd_sc_hd__buf_1
.ends

* supply through its source impedance
.subckt supply_feed source vdd
rfeed source vdd 10
.ends

* en and sel of the replica that the corner's replica parameter names
.subckt corner_pins vdd vss en_ss en_tt en_ff sel_ss sel_tt sel_ff
ecode_ss code_ss vss vdd vss {replica==0 ? 1 : 0}
ecode_tt code_tt vss vdd vss {replica==1 ? 1 : 0}
ecode_ff code_ff vss vdd vss {replica==2 ? 1 : 0}
xen_ss code_ss en_ss vdd vss pin_driver
xen_tt code_tt en_tt vdd vss pin_driver
xen_ff code_ff en_ff vdd vss pin_driver
xsel_ss code_ss sel_ss vdd vss pin_driver
xsel_tt code_tt sel_tt vdd vss pin_driver
xsel_ff code_ff sel_ff vdd vss pin_driver
.ends

* the tt-sized replica alone
.subckt tt_pins vdd vss en_ss en_tt en_ff sel_ss sel_tt sel_ff
xen_tt vdd en_tt vdd vss pin_driver
xsel_tt vdd sel_tt vdd vss pin_driver
xen_ss vss en_ss vdd vss pin_driver
xen_ff vss en_ff vdd vss pin_driver
xsel_ss vss sel_ss vdd vss pin_driver
xsel_ff vss sel_ff vdd vss pin_driver
.ends

* sensor held off
.subckt sensor_off vdd vss osc_en clk_fast clk_slow
xosc_en vss osc_en vdd vss pin_driver
xclk_fast clk_fast div_fast vdd vss clock_load_fast
xclk_slow clk_slow div_slow vdd vss clock_load_slow
.ends

* calibration search through d_cosim; the deck defines the models calibration, to_logic and to_analog
.subckt search_logic rst_n clk_slow clk_fast osc_en en_ss en_tt en_ff sel_ss sel_tt sel_ff code1 code0 done vdd vss
ain [rst_n clk_slow clk_fast] [rst_n_d clk_slow_d clk_fast_d] to_logic
alogic [rst_n_d clk_slow_d clk_fast_d]
+ [osc_en_d en_ss_d en_tt_d en_ff_d sel_ss_d sel_tt_d sel_ff_d code1_d code0_d done_d] calibration
aout [osc_en_d en_ss_d en_tt_d en_ff_d sel_ss_d sel_tt_d sel_ff_d code1_d code0_d done_d]
+ [osc_en_l en_ss_l en_tt_l en_ff_l sel_ss_l sel_tt_l sel_ff_l code1 code0 done] to_analog

* the logic's output cells drive the pins from the ip's supply
xd_osc_en osc_en_l osc_en vdd vss pin_driver
xd_en_ss en_ss_l en_ss vdd vss pin_driver
xd_en_tt en_tt_l en_tt vdd vss pin_driver
xd_en_ff en_ff_l en_ff vdd vss pin_driver
xd_sel_ss sel_ss_l sel_ss vdd vss pin_driver
xd_sel_tt sel_tt_l sel_tt vdd vss pin_driver
xd_sel_ff sel_ff_l sel_ff vdd vss pin_driver
.ends
