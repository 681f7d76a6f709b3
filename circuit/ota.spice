*------------------------------------------------------------------------------
* ota.spice Folded-cascode OTA with common-mode feedback
*------------------------------------------------------------------------------
.subckt ota VDD VSS INP INM OUTP OUTM VCM VBN VBP VCASN VCASP
XCORE VDD VSS INP INM OUTP OUTM VBN VBP VCASN VCASP CMFB ota_core
XCMFB VDD VSS OUTP OUTM VCM VBN CMFB cmfb
.ends ota

* The CMFB amplifier is its own subcircuit so that the loop testbench can
* break the common-mode loop at CMFB.
.subckt ota_core VDD VSS INP INM OUTP OUTM VBN VBP VCASN VCASP CMFB

*------------------------------------------------------------------------------
* Input pair
*------------------------------------------------------------------------------
XM1  FOLDM INP TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9  $ gm 1.6 mS at 84 uA, Cgs small beside 9.5 pF
XM2  FOLDP INM TAIL VSS sky130_fd_pr__nfet_01v8 W=40 L=0.3 nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9  $ gm 1.6 mS at 84 uA, Cgs small beside 9.5 pF
XM3  TAIL  VBN VSS  VSS sky130_fd_pr__nfet_01v8 W=36 L=1   nf=18 ad=5.22 as=5.8  pd=41.22 ps=45.8  $ 18 reference units, 168 uA

*------------------------------------------------------------------------------
* Folded cascode
*------------------------------------------------------------------------------
* The PMOS sources are split so that the CMFB controls only part of the
* current. This keeps the gate load on CMFB small and the CM loop fast.
XM4  FOLDP VBP   VDD   VDD sky130_fd_pr__pfet_01v8 W=90 L=0.5  nf=18 ad=13.05 as=14.5  pd=95.22 ps=105.8  $ fixed part, 80 uA
XM5  FOLDM VBP   VDD   VDD sky130_fd_pr__pfet_01v8 W=90 L=0.5  nf=18 ad=13.05 as=14.5  pd=95.22 ps=105.8  $ fixed part, 80 uA
XM6  FOLDP CMFB  VDD   VDD sky130_fd_pr__pfet_01v8 W=60 L=0.5  nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06  $ CMFB part, 51 uA
XM7  FOLDM CMFB  VDD   VDD sky130_fd_pr__pfet_01v8 W=60 L=0.5  nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06  $ CMFB part, 51 uA
XM8  OUTP  VCASP FOLDP VDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ short L keeps the fold pole near 1 GHz
XM9  OUTM  VCASP FOLDM VDD sky130_fd_pr__pfet_01v8 W=40 L=0.25 nf=8  ad=5.8   as=7.25  pd=42.32 ps=52.9   $ short L keeps the fold pole near 1 GHz
XM10 OUTP  VCASN SINKP VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ Vdsat 0.12 V, output down to 0.5 V
XM11 OUTM  VCASN SINKM VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5  nf=2  ad=1.45  as=2.9   pd=10.58 ps=21.16  $ Vdsat 0.12 V, output down to 0.5 V
XM12 SINKP VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=10 L=1    nf=5  ad=1.74  as=1.74  pd=13.74 ps=13.74  $ 5 reference units, 47 uA
XM13 SINKM VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=10 L=1    nf=5  ad=1.74  as=1.74  pd=13.74 ps=13.74  $ 5 reference units, 47 uA

.ends ota_core

.subckt cmfb VDD VSS OUTP OUTM VCM VBN CMFB

*------------------------------------------------------------------------------
* Common-mode sense
*------------------------------------------------------------------------------
XR1  OUTP CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=538  $ 500 kOhm, sets the DC gain floor
XR2  OUTM CMSENSE VSS sky130_fd_pr__res_high_po w=0.35 l=538  $ 500 kOhm, sets the DC gain floor
XC1  OUTP CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF feed-forward
XC2  OUTM CMSENSE sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF feed-forward

*------------------------------------------------------------------------------
* CMFB amplifier
*------------------------------------------------------------------------------
XM14 CMDUMP CMSENSE CMTAIL VSS sky130_fd_pr__nfet_01v8 W=8  L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74  $ 27 uA each side
XM15 CMFB   VCM     CMTAIL VSS sky130_fd_pr__nfet_01v8 W=8  L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74  $ 27 uA each side
XM16 CMTAIL VBN     VSS    VSS sky130_fd_pr__nfet_01v8 W=12 L=1   nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32  $ 6 reference units, 55 uA
XM17 CMDUMP CMDUMP  VDD    VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32  $ matches the XM18 load
XM18 CMFB   CMFB    VDD    VDD sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=6 ad=4.35 as=5.8  pd=31.74 ps=42.32  $ mirrors 1:2 into XM6 and XM7

.ends cmfb
