*------------------------------------------------------------------------------
* clockgen.spice  Non-overlapping phase and strobe generator
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* RC delay with fast reset
*------------------------------------------------------------------------------
* X follows a rising A after about 0.64 RC and falls with A. The tri-state
* inverter empties the capacitor while A is low, so every period starts from
* zero. R and C are kit poly and MIM, whose corners move the delay by about
* +35 % and -30 %.
.subckt clockgen_rc A X VDD VSS rlength=134 cside=10
XR   A    node VSS sky130_fd_pr__res_high_po w=0.35 l={rlength}
XC   node VSS     sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}
XRST VDD  A    VSS VSS VDD VDD node sky130_fd_sc_hd__einvn_1
XI1  node VSS  VSS VDD VDD node_b sky130_fd_sc_hd__inv_1
XI2  node_b VSS VSS VDD VDD X sky130_fd_sc_hd__inv_1
.ends clockgen_rc

*------------------------------------------------------------------------------
* Complementary output driver
*------------------------------------------------------------------------------
.subckt clockgen_driver A P B VDD VSS
X1 A  VSS VSS VDD VDD an sky130_fd_sc_hd__inv_1
X2 A  VSS VSS VDD VDD P  sky130_fd_sc_hd__clkbuf_4
X3 an VSS VSS VDD VDD B  sky130_fd_sc_hd__clkbuf_4
.ends clockgen_driver

*------------------------------------------------------------------------------
* Clock generator
*------------------------------------------------------------------------------
.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH1S PH1SB PH2 PH2B CLKD2
+ CLKD2B STROBE STROBEB

* input buffer
XIN   CLK VSS VSS VDD VDD clk_buf sky130_fd_sc_hd__buf_2

* late clock
* The phases run from a copy of CLK delayed by about 2 ns, so PH1E falls
* before PH1 and CLKD2 falls before PH2.
XL1   clk_buf  VSS VSS VDD VDD clk_l1     sky130_fd_sc_hd__clkdlybuf4s50_1
XL2   clk_l1   VSS VSS VDD VDD clk_l2     sky130_fd_sc_hd__clkdlybuf4s50_1
XL3   clk_l2   VSS VSS VDD VDD clk_l3     sky130_fd_sc_hd__clkdlybuf4s50_1
XL4   clk_l3   VSS VSS VDD VDD clk_late   sky130_fd_sc_hd__clkdlybuf4s50_1
XLN   clk_late VSS VSS VDD VDD clk_late_n sky130_fd_sc_hd__inv_1

* non-overlap core
XN1   clk_late   ph2_fb VSS VSS VDD VDD ph1_int  sky130_fd_sc_hd__nor2_2
XN2   clk_late_n ph1_fb VSS VSS VDD VDD ph2_int  sky130_fd_sc_hd__nor2_2
XNE   clk_buf    ph2_fb VSS VSS VDD VDD ph1e_int sky130_fd_sc_hd__nor2_2
XD1A  ph1_int VSS VSS VDD VDD ph1_fb1 sky130_fd_sc_hd__clkdlybuf4s50_1
XD1B  ph1_fb1 VSS VSS VDD VDD ph1_fb  sky130_fd_sc_hd__clkdlybuf4s50_1
XD2A  ph2_int VSS VSS VDD VDD ph2_fb1 sky130_fd_sc_hd__clkdlybuf4s50_1
XD2B  ph2_fb1 VSS VSS VDD VDD ph2_fb  sky130_fd_sc_hd__clkdlybuf4s50_1

* first 8 ns of PH1
XS1   ph1_int ph1_late VDD VSS clockgen_rc rlength=64 cside=10
XSN   ph1_int VSS VSS VDD VDD ph1_n sky130_fd_sc_hd__inv_1
XSG   ph1_n ph1_late VSS VSS VDD VDD ph1s_int sky130_fd_sc_hd__nor2_1

* CLKd2, 16 ns after PH2, falling with the early clock
XC1   ph2_int ph2_late VDD VSS clockgen_rc rlength=118 cside=10
XCG   clk_buf ph2_late VSS VSS VDD VDD clkd2_int sky130_fd_sc_hd__and2_1

* strobe pulse at the falling CLKd2
XTN   clkd2_int VSS VSS VDD VDD clkd2_n sky130_fd_sc_hd__inv_1
XT1   clkd2_n clkd2_n_late VDD VSS clockgen_rc rlength=20 cside=10
XTG   clkd2_int clkd2_n_late VSS VSS VDD VDD strobe_int sky130_fd_sc_hd__nor2_1

* output drivers
XO1   ph1_int    PH1    PH1B    VDD VSS clockgen_driver
XO2   ph1e_int   PH1E   PH1EB   VDD VSS clockgen_driver
XO3   ph1s_int   PH1S   PH1SB   VDD VSS clockgen_driver
XO4   ph2_int    PH2    PH2B    VDD VSS clockgen_driver
XO5   clkd2_int  CLKD2  CLKD2B  VDD VSS clockgen_driver
XO6   strobe_int STROBE STROBEB VDD VSS clockgen_driver

* wire loads, estimated
* 0.1 fF/um of met2 from the kit's extraction rules (17.5 aF/um2 and
* 38 aF/um an edge at 0.5 um), plus neighbours
CW1   PH1     VSS 30f  $ 300 um, both halves' switch rows
CW1B  PH1B    VSS 30f
CW2   PH2     VSS 30f
CW2B  PH2B    VSS 30f
CW3   PH1E    VSS 5f   $ 50 um to the top-plate switches
CW3B  PH1EB   VSS 5f
CW4   PH1S    VSS 5f   $ 50 um to the top-plate short
CW4B  PH1SB   VSS 5f
CW5   CLKD2   VSS 5f   $ 50 um to the buffer
CW5B  CLKD2B  VSS 5f
CW6   STROBE  VSS 5f   $ 50 um to the comparator
CW6B  STROBEB VSS 5f

.ends clockgen
