*------------------------------------------------------------------------------
* clockgen.spice  Non-overlapping phase and strobe generator
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Delay unit, about 1.3 ns at tt
*------------------------------------------------------------------------------
.subckt clockgen_delay A X VDD VSS
X1 A  VSS VSS VDD VDD n1 sky130_fd_sc_hd__clkdlybuf4s50_1
X2 n1 VSS VSS VDD VDD n2 sky130_fd_sc_hd__clkdlybuf4s50_1
X3 n2 VSS VSS VDD VDD n3 sky130_fd_sc_hd__clkdlybuf4s50_1
X4 n3 VSS VSS VDD VDD X  sky130_fd_sc_hd__clkdlybuf4s50_1
.ends clockgen_delay

*------------------------------------------------------------------------------
* Complementary output driver
*------------------------------------------------------------------------------
.subckt clockgen_driver A P B VDD VSS
X1 A  VSS VSS VDD VDD an sky130_fd_sc_hd__inv_1
X2 A  VSS VSS VDD VDD P  sky130_fd_sc_hd__clkbuf_8
X3 an VSS VSS VDD VDD B  sky130_fd_sc_hd__clkbuf_8
.ends clockgen_driver

*------------------------------------------------------------------------------
* Clock generator
*------------------------------------------------------------------------------
.subckt clockgen VDD VSS CLK PH1 PH1B PH1E PH1EB PH1S PH1SB PH2 PH2B CLKD2
+ CLKD2B STROBE STROBEB

* input buffer
XIN   CLK        VSS VSS VDD VDD clk_buf        sky130_fd_sc_hd__buf_2      $ small input load on the 50 ohm line

* late clock
* The phases run from a copy of CLK delayed by one unit. PH1E then falls
* well before PH1, and PH2 falls well after CLKD2 and STROBE rise.
XLATE clk_buf        clk_late0   VDD VSS             clockgen_delay
XLATE2 clk_late0 VSS VSS VDD VDD clk_late sky130_fd_sc_hd__clkdlybuf4s50_1
XLATN clk_late   VSS VSS VDD VDD clk_late_n sky130_fd_sc_hd__inv_1

* non-overlap core
XN1   clk_late   ph2_fb     VSS VSS VDD VDD ph1_int sky130_fd_sc_hd__nor2_2 $ drives driver, delay and gates
XN2   clk_late_n ph1_fb     VSS VSS VDD VDD ph2_int sky130_fd_sc_hd__nor2_2 $ drives driver, delay and gates
XNE   clk_buf        ph2_fb     VSS VSS VDD VDD ph1e_int sky130_fd_sc_hd__nor2_2 $ same size as XN1 to match PH1 rise
XD1A  ph1_int        VSS VSS VDD VDD ph1_fb1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ two cells set the 1 ns gap
XD1B  ph1_fb1    VSS VSS VDD VDD ph1_fb  sky130_fd_sc_hd__clkdlybuf4s50_1
XD2A  ph2_int        VSS VSS VDD VDD ph2_fb1 sky130_fd_sc_hd__clkdlybuf4s50_1
XD2B  ph2_fb1    VSS VSS VDD VDD ph2_fb  sky130_fd_sc_hd__clkdlybuf4s50_1

* short first part of PH1
XS1   ph1_int        ph1_d1     VDD VSS             clockgen_delay
XS2   ph1_d1     ph1_d2     VDD VSS             clockgen_delay
XS3   ph1_d2     ph1_d3     VDD VSS             clockgen_delay
XS4   ph1_d3     ph1_d4     VDD VSS             clockgen_delay
XS5   ph1_d4     ph1_d5     VDD VSS             clockgen_delay
XS6   ph1_d5 VSS VSS VDD VDD ph1_d6a sky130_fd_sc_hd__clkdlybuf4s50_1
XS7   ph1_d6a VSS VSS VDD VDD ph1_d6 sky130_fd_sc_hd__clkdlybuf4s50_1
XSN   ph1_int        VSS VSS VDD VDD ph1_n     sky130_fd_sc_hd__inv_1
XSG   ph1_n      ph1_d6     VSS VSS VDD VDD ph1s_int sky130_fd_sc_hd__nor2_1

* delayed PH2
* CLKD2 rises a chain delay after PH2 and falls with the early clock, so
* it always drops before PH2 does.
XC1   ph2_int        ph2_d1     VDD VSS             clockgen_delay
XC2   ph2_d1     ph2_d2     VDD VSS             clockgen_delay
XC3   ph2_d2     ph2_d3     VDD VSS             clockgen_delay
XC4   ph2_d3     ph2_d4     VDD VSS             clockgen_delay
XC5   ph2_d4     ph2_d5     VDD VSS             clockgen_delay
XC6   ph2_d5     ph2_d6     VDD VSS             clockgen_delay
XC7   ph2_d6     ph2_d7     VDD VSS             clockgen_delay
XC8   ph2_d7     ph2_d8     VDD VSS             clockgen_delay
XC9   ph2_d8     ph2_d9     VDD VSS             clockgen_delay
XC10  ph2_d9     ph2_d10    VDD VSS             clockgen_delay
XC11  ph2_d10 VSS VSS VDD VDD ph2_d11 sky130_fd_sc_hd__clkdlybuf4s50_1
XC12  ph2_d11 VSS VSS VDD VDD ph2_d12 sky130_fd_sc_hd__clkdlybuf4s50_1
XCG   clk_buf        ph2_d12    VSS VSS VDD VDD clkd2_int sky130_fd_sc_hd__and2_1

* strobe pulse
XT1   clkd2_int      clkd2_d1   VDD VSS             clockgen_delay
XT2   clkd2_d1   clkd2_d2   VDD VSS             clockgen_delay
XTN   clkd2_d2   VSS VSS VDD VDD clkd2_dn  sky130_fd_sc_hd__inv_1
XTG   clkd2_int      clkd2_dn   VSS VSS VDD VDD strobe_int sky130_fd_sc_hd__nor2_1

* output drivers
XO1   ph1_int        PH1    PH1B    VDD VSS         clockgen_driver
XO2   ph1e_int       PH1E   PH1EB   VDD VSS         clockgen_driver
XO3   ph1s_int       PH1S   PH1SB   VDD VSS         clockgen_driver
XO4   ph2_int        PH2    PH2B    VDD VSS         clockgen_driver
XO5   clkd2_int      CLKD2  CLKD2B  VDD VSS         clockgen_driver
XO6   strobe_int     STROBE STROBEB VDD VSS         clockgen_driver

.ends clockgen
