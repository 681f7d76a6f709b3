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
* L = 0.35 keeps DIBL low for a gain near 0.98, and the width keeps the
* follower in moderate inversion, so the low output of ss_cold stays high
* enough for the sinks.
XFP  VDD  GP     OUTP OUTP sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XFM  VDD  GM     OUTM OUTM sky130_fd_pr__nfet_01v8_lvt W=120 L=0.35 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* Well junctions, 14 um by 16 um p-wells in one 30 um by 30 um deep n-well.
* The kit's junction cards carry a spurious current in a transient here, so
* each junction is its capacitance from the kit's pw2dn and ps2dn cards at
* the operating bias (p-well 1.3 V and deep n-well 1.8 V reverse), taken at
* ss, the largest. tt gives 75 fF and 107 fF, ff 57 fF and 85 fF.
CJP  OUTP VDD  90f
CJM  OUTM VDD  90f
CJN  VDD  VSS  125f

*------------------------------------------------------------------------------
* Sink bias
*------------------------------------------------------------------------------
* One VBN unit is mirrored into a diode of 8 um fingers, so the sinks run at
* an eighth of the current density of the VBN reference (10 uA in 16 um
* against 10 uA in 2 um). Their saturation voltage falls from 0.16 V to
* 0.07 V at ss_cold.
XBN  BIASP VBN    VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP  BIASP BIASP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBM  BIASN BIASP  VDD  VDD  sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBD  BIASN BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=16 L=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

*------------------------------------------------------------------------------
* Current sinks
*------------------------------------------------------------------------------
* 12.5 times the bias diode, about 120 uA a side
XSP  OUTP  BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=200 L=1 nf=25 ad=30.16 as=30.16 pd=215.54 ps=215.54
XSM  OUTM  BIASN  VSS  VSS  sky130_fd_pr__nfet_01v8 W=200 L=1 nf=25 ad=30.16 as=30.16 pd=215.54 ps=215.54

* Gate wire load, estimated
CWP  GP   VSS  10f
CWM  GM   VSS  10f

.ends buffer
