*------------------------------------------------------------------------------
* buffer.spice  Return-to-zero source-follower output buffer
*------------------------------------------------------------------------------

.subckt buffer VDD VSS INP INM OUTP OUTM VCM VBN CLKD2 CLKD2B

*------------------------------------------------------------------------------
* CLKd2 switches
*------------------------------------------------------------------------------
* lvt pair passes 0.8 to 1.3 V at 1.7 V, small so the OTA sees little kick
XTP1 INP  CLKD2  GP   VSS sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 INP  CLKD2B GP   VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTM1 INM  CLKD2  GM   VSS sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTM2 INM  CLKD2B GM   VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Return to common mode
*------------------------------------------------------------------------------
XRP1 VCM  CLKD2B GP   VSS sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 VCM  CLKD2  GP   VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRM1 VCM  CLKD2B GM   VSS sky130_fd_pr__nfet_01v8_lvt W=1   L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRM2 VCM  CLKD2  GM   VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Followers
*------------------------------------------------------------------------------
* Source tied to its own p-well in deep n-well, so VGS has no body effect.
* Wide for moderate inversion, which holds VGS near 0.55 V at tt and leaves
* the sinks their headroom down to an output of 0.27 V.
XFP  VDD  GP     OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=6 ad=8.7 as=11.6 pd=23.7 ps=31.6
XFM  VDD  GM     OUTM OUTM sky130_fd_pr__nfet_01v8_lvt W=60 L=0.15 nf=6 ad=8.7 as=11.6 pd=23.7 ps=31.6

* p-well to deep n-well and deep n-well to substrate, 14 um by 16 um wells
* The kit's pw2dn and ps2dn parasitic models stopped transient runs with a
* time step too small at ff_hot and with mismatch, so the p-to-n-well junction
* model stands in for both. It still stops six of eight mismatch seeds.
XWP  OUTP VDD  sky130_fd_pr__diode_pw2nd_05v5 area=225 perim=68
XWM  OUTM VDD  sky130_fd_pr__diode_pw2nd_05v5 area=225 perim=68
XDN  VSS  VDD  sky130_fd_pr__diode_pw2nd_05v5 area=900 perim=130

*------------------------------------------------------------------------------
* Current sinks
*------------------------------------------------------------------------------
* 12.5 times the W=2 L=1 reference, 125 uA a side, long for output resistance
XSP  OUTP VBN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=25 L=1 nf=5 ad=3.6 as=4.35 pd=17.4 ps=21.7
XSM  OUTM VBN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=25 L=1 nf=5 ad=3.6 as=4.35 pd=17.4 ps=21.7

* Gate wire load, estimated
CWP  GP   VSS  10f
CWM  GM   VSS  10f

.ends buffer
